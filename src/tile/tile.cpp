#include "tile/tile.hpp"
#include <stdexcept>
#include "cells/registry.hpp"
#include "cells/slice.hpp"
#include "devices/contact.hpp"

namespace rudet::tile {
using geom::Cell;
using geom::Coord;
using geom::Layer;
using geom::Orient;
using geom::Rect;
using geom::Transform;
namespace slice = cells::slice;

namespace {

// A slice placed in a part.
struct Slot {
  const Cell* cell;
  Transform xf;
};

Rect pin_of(const Slot& s, const std::string& net) {
  for (auto& p : s.cell->pins)
    if (p.net == net) return s.xf.apply(p.rect);
  throw std::runtime_error(s.cell->name + " has no pin " + net);
}

class Part {
 public:
  Part(geom::Library& lib, const tech::Rules& r, const std::string& name) : lib_(lib), r_(r), c_(lib.add(name)) {}
  Cell& cell() { return c_; }
  const Cell& slice(const std::string& n) {
    if (auto* c = lib_.find(n)) return *c;
    return cells::build_cell(lib_, r_, n);
  }
  // A filler slice as wide as the named slice: rails and taps only, drawn by the same frame, so
  // that rows sharing a rail have identical tap rows column by column (a tap row shifted
  // against the one it overlaps would break the licon/mcon/diff spacings).
  std::string fill_like(const std::string& n) {
    Coord w = width(n);
    std::string name = "rudet_tile__fill_" + std::to_string(w / slice::track) + "t";
    if (!lib_.find(name)) cells::draw_slice_frame(lib_.add(name), r_, w);
    return name;
  }
  Coord width(const std::string& n) { return slice(n).boundary.width(); }

  // Places the named slices left to right from x in row `row`.  Even rows upright, odd rows
  // turned by 180 degrees (signal right to left, VPWR at the bottom: rails shared with the
  // rows above and below).  Returns the slots in the order given.
  std::vector<Slot> row(int row, Coord x, const std::vector<std::string>& names) {
    std::vector<Slot> out;
    const Coord H = slice::pitch;
    for (auto& n : names) {
      const Cell& s = slice(n);
      Coord w = s.boundary.width();
      Transform xf = row % 2 == 0 ? Transform{Orient::R0, {x, row * H}} : Transform{Orient::R180, {x + w, (row + 1) * H}};
      c_.place(s, "x" + std::to_string(count_++), xf.orient, xf.offset);
      out.push_back({&s, xf});
      x += w;
      right_ = std::max(right_, x);
      top_ = std::max(top_, (row + 1) * H);
    }
    return out;
  }

  // met2 wire of the pin-stub width from the pin rect p horizontally to x.
  void strap_to(const Rect& p, Coord x) {
    Coord h2 = wire() / 2;
    c_.add_rect(Layer::met2, {std::min(p.x0, x - h2), p.y0, std::max(p.x1, x + h2), p.y1});
  }
  void vertical(Coord x, Coord y0, Coord y1) {
    Coord h2 = wire() / 2;
    c_.add_rect(Layer::met2, {x - h2, std::min(y0, y1) - h2, x + h2, std::max(y0, y1) + h2});
  }
  // A met2 line down the column at x from the bottom edge, joined to the met1 rail at each of
  // the heights by two vias (the rails are horizontal: the cuts sit side by side).
  Rect power_strap(Coord x, const std::vector<Coord>& rails) {
    Coord top = 0;
    for (Coord y : rails) {
      Rect room = Rect::centered(x, y, 2 * r_.via_size.relaxed + r_.via_spacing.relaxed, r_.via_size.relaxed);
      Rect cuts = devices::bbox(devices::draw_cuts(c_, Layer::via, room, r_.via_size, r_.via_spacing));
      c_.add_rect(Layer::met2, cuts.grown(r_.met2_enclosure_via_end.relaxed, r_.met2_enclosure_via.relaxed));
      top = std::max(top, y);
    }
    Coord stub = slice::met1_rail_half + wire();  // the pin: the line's piece at the bottom edge
    Rect line{x - wire() / 2, 0, x + wire() / 2, std::max(top, stub)};
    c_.add_rect(Layer::met2, line);
    return {line.x0, 0, line.x1, stub};
  }
  Coord wire() const { return wire_; }
  void set_wire(Coord w) { wire_ = w; }
  Coord right() const { return right_; }
  Coord top() const { return top_; }
  void finish(Coord w) { c_.boundary = {0, 0, w, top_}; }

 private:
  geom::Library& lib_;
  const tech::Rules& r_;
  Cell& c_;
  int count_ = 0;
  Coord wire_ = 0, right_ = 0, top_ = 0;
};

const char* kTap = "rudet_sl__tap";
const char* kInv = "rudet_sl__inv";
const char* kNand = "rudet_sl__nand2";

std::vector<std::string> repeat(const std::string& n, int k) { return std::vector<std::string>(k, n); }
std::vector<std::string> operator+(std::vector<std::string> a, const std::vector<std::string>& b) {
  a.insert(a.end(), b.begin(), b.end());
  return a;
}

// The power column: two tap slices at the left of every row, VGND strap in the first and VPWR
// in the second, both met2 from the bottom edge (the tile's power pins).
constexpr int kPowerSlices = 2;
void power_column(Part& p, int rows) {
  const Coord H = slice::pitch, tw = p.width(kTap);
  std::vector<Coord> gnd, pwr;
  for (int k = 0; k <= rows; ++k) (k % 2 == 0 ? gnd : pwr).push_back(k * H);
  p.cell().add_pin("VGND", Layer::met2, p.power_strap(tw / 2, gnd), "INOUT", "GROUND");
  p.cell().add_pin("VPWR", Layer::met2, p.power_strap(tw + tw / 2, pwr), "INOUT", "POWER");
}

// Ring oscillator.  Rows that share a rail must be alike column by column (see fill_like), so
//   row 0: power | S | nand2 | inv x k                | T      (left to right)
//   row 1: power | S | fill  | inv x k                | T      (turned: right to left)
//   row 2: power | S | fill  | inv x ring_tap_buffers | taps   (the buffered tap to OUT)
// S and T are tap slices whose columns carry the vertical met2 of the two turns; the ring's
// last node feeds both the nand2 (B) and the buffer row, crossing the fillers on met2.
// EN (nand2 A) leaves down column S to the bottom edge.
void build_ring(Part& p) {
  int k = ring_inverters / 2;
  if (2 * k != ring_inverters || k < ring_tap_buffers)
    throw std::runtime_error("ring_inverters must be even (odd stage count) and >= ring_tap_buffers");
  using names = std::vector<std::string>;
  auto power = repeat(kTap, kPowerSlices);
  std::string fill = p.fill_like(kNand);
  auto r0 = p.row(0, 0, power + names{kTap, kNand} + repeat(kInv, k) + names{kTap});
  auto r1 = p.row(1, 0, power + names{kTap, fill} + repeat(kInv, k) + names{kTap});
  auto r2 = p.row(2, 0, power + names{kTap, fill} + repeat(kInv, ring_tap_buffers) + repeat(kTap, k - ring_tap_buffers + 1));
  Coord w = p.right();
  const size_t first = kPowerSlices + 2;  // first slice after S and the nand2/filler column
  const Slot& nand = r0[kPowerSlices + 1];
  p.set_wire(pin_of(nand, "B").height());
  auto centre = [](const Rect& q) { return (q.y0 + q.y1) / 2; };
  auto column = [](const Slot& s) { return (s.xf.apply(s.cell->boundary).x0 + s.xf.apply(s.cell->boundary).x1) / 2; };
  // Turn at the right, through column T.
  Coord xt = column(r0.back());
  Rect y0 = pin_of(r0[r0.size() - 2], "Y"), a1 = pin_of(r1[r1.size() - 2], "A");
  p.strap_to(y0, xt);
  p.strap_to(a1, xt);
  p.vertical(xt, centre(y0), centre(a1));
  // Turn at the left, through column S: row 1's last output to the nand2's B and to the buffers.
  Coord xs = column(r0[kPowerSlices]);
  Rect y1 = pin_of(r1[first], "Y"), b = pin_of(nand, "B"), a2 = pin_of(r2[first], "A");
  p.strap_to(y1, xs);
  p.strap_to(b, xs);
  p.strap_to(a2, xs);
  p.vertical(xs, centre(b), centre(a2));
  // EN: nand2 A, down column S to the bottom edge.
  Rect a = pin_of(nand, "A");
  p.strap_to(a, xs);
  Rect en{xs - p.wire() / 2, 0, xs + p.wire() / 2, a.y1};
  p.cell().add_rect(Layer::met2, en);
  p.cell().add_pin("EN", Layer::met2, en, "INPUT");
  // OUT: the last buffer's Y, along the data track over the taps to the right edge.
  Rect y = pin_of(r2[first + ring_tap_buffers - 1], "Y");
  Rect out{y.x0, y.y0, w, y.y1};
  p.cell().add_rect(Layer::met2, out);
  p.cell().add_pin("OUT", Layer::met2, out, "OUTPUT");
  power_column(p, 3);
  p.finish(w);
}

// Delay chain for the stage delay: power | S | inv x chain_inverters | T, IN and OUT on the
// data track at the left and right edges (over the tap slices).
void build_chain(Part& p) {
  auto r0 = p.row(0, 0, repeat(kTap, kPowerSlices) + std::vector<std::string>{kTap} + repeat(kInv, chain_inverters) +
                            std::vector<std::string>{kTap});
  Rect a = pin_of(r0[kPowerSlices + 1], "A"), y = pin_of(r0[r0.size() - 2], "Y");
  p.set_wire(a.height());
  Coord x0 = kPowerSlices * p.width(kTap);
  Rect in{x0, a.y0, a.x1, a.y1}, out{y.x0, y.y0, p.right(), y.y1};
  p.cell().add_rect(Layer::met2, in);
  p.cell().add_rect(Layer::met2, out);
  p.cell().add_pin("IN", Layer::met2, in, "INPUT");
  p.cell().add_pin("OUT", Layer::met2, out, "OUTPUT");
  power_column(p, 1);
  p.finish(p.right());
}

}  // namespace

const std::vector<PartEntry>& all_parts() {
  static const std::vector<PartEntry> parts = {
      {"rudet_tile__ring", "ring oscillator: nand2 enable + 40 slice inverters (41 stages), buffered tap"},
      {"rudet_tile__chain", "delay chain of 12 slice inverters (the ring's stage delay)"},
  };
  return parts;
}

bool is_part(const std::string& name) {
  for (auto& p : all_parts())
    if (p.name == name) return true;
  return false;
}

const geom::Cell& build_part(geom::Library& lib, const tech::Rules& r, const std::string& name) {
  if (auto* c = lib.find(name)) return *c;
  if (!is_part(name)) throw std::runtime_error("unknown tile part '" + name + "' (see 'rudet tile --list')");
  Part p(lib, r, name);
  if (name == "rudet_tile__ring") build_ring(p);
  else if (name == "rudet_tile__chain") build_chain(p);
  return p.cell();
}

}  // namespace rudet::tile
