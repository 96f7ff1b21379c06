#include "geom/mag_writer.hpp"
#include <sstream>
#include <stdexcept>
#include "geom/output.hpp"
#include "geom/region.hpp"

namespace rudet::geom {

namespace {
constexpr Coord kMagUnit = 5;  // magscale 1 2: one Magic unit is 0.005 um

Coord m(Coord nm) {
  if (nm % kMagUnit) throw std::logic_error("coordinate off the Magic grid");
  return nm / kMagUnit;
}

const char* mag_layer_of_pin(Layer l) {
  switch (l) {
    case Layer::li1: return "locali";
    case Layer::met1: return "metal1";
    case Layer::met2: return "metal2";
    case Layer::met3: return "metal3";
    case Layer::nwell: return "nwell";
    case Layer::pwell: return "pwell";
    default: throw std::logic_error("pins are drawn on li1, met1-3, nwell or pwell");
  }
}
}  // namespace

std::string mag_text(const Cell& c) {
  std::ostringstream o;
  o << "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n";
  for (auto& i : c.instances)
    for (int r = 0; r < i.rows; ++r)
      for (int k = 0; k < i.cols; ++k) {
        int a, b, d, e;
        i.xform.matrix(a, b, d, e);
        Coord ox = i.xform.offset.x + k * i.col_pitch, oy = i.xform.offset.y + r * i.row_pitch;
        std::string name = i.name;
        if (i.cols > 1 || i.rows > 1) name += "_" + std::to_string(r) + "_" + std::to_string(k);
        Rect bb = i.cell->boundary;
        o << "use " << i.cell->name << "  " << name << "\ntimestamp 0\n"
          << "transform " << a << " " << b << " " << m(ox) << " " << d << " " << e << " " << m(oy) << "\n"
          << "box " << m(bb.x0) << " " << m(bb.y0) << " " << m(bb.x1) << " " << m(bb.y1) << "\n";
      }

  auto R = [&](Layer l) { return Region::of(c.shapes, l); };
  Region nwell = R(Layer::nwell), diff = R(Layer::diff), tap = R(Layer::tap), poly = R(Layer::poly),
         licon = R(Layer::licon), li = R(Layer::li1), mcon = R(Layer::mcon), met1 = R(Layer::met1),
         via = R(Layer::via), met2 = R(Layer::met2), via2 = R(Layer::via2), met3 = R(Layer::met3),
         nsdm = R(Layer::nsdm), psdm = R(Layer::psdm);
  Region gate = poly & diff;
  // Contacts are Magic types of their own that stand for both layers they join.
  std::vector<std::pair<const char*, Region>> types = {
      {"nwell", nwell},
      {"ndiff", ((diff & nsdm) - gate) - licon},
      {"pdiff", ((diff & psdm) - gate) - licon},
      {"nmos", gate & nsdm},
      {"pmos", gate & psdm},
      {"psubdiff", (tap & psdm) - licon},
      {"nsubdiff", (tap & nsdm) - licon},
      {"ndiffc", licon & diff & nsdm},
      {"pdiffc", licon & diff & psdm},
      {"psubdiffcont", licon & tap & psdm},
      {"nsubdiffcont", licon & tap & nsdm},
      {"poly", (poly - gate) - licon},
      {"polycont", (licon & poly) - diff},
      {"locali", li - mcon},
      {"viali", mcon},
      {"metal1", (met1 - mcon) - via},
      {"via1", via},
      {"metal2", (met2 - via) - via2},
      {"via2", via2},
      {"metal3", met3 - via2},
  };
  // A VNB pin needs pwell under its label (Magic's GDS reader makes it from the SUBPIN shape).
  Region pwell_pins;
  for (auto& p : c.pins)
    if (p.layer == Layer::pwell) pwell_pins.add(p.rect);
  types.insert(types.begin() + 1, {"pwell", pwell_pins});
  for (auto& [name, reg] : types) {
    auto rs = reg.rects();
    if (rs.empty()) continue;
    o << "<< " << name << " >>\n";
    for (auto& r : rs) o << "rect " << m(r.x0) << " " << m(r.y0) << " " << m(r.x1) << " " << m(r.y1) << "\n";
  }
  if (!c.pins.empty()) {
    o << "<< labels >>\n";
    for (auto& p : c.pins) {
      std::string cls = p.use == "POWER" ? "power" : p.use == "GROUND" ? "ground" : "signal";
      std::string dir = p.direction == "INPUT" ? "input" : p.direction == "OUTPUT" ? "output" : "bidirectional";
      o << "rlabel " << mag_layer_of_pin(p.layer) << " s " << m(p.rect.x0) << " " << m(p.rect.y0) << " "
        << m(p.rect.x1) << " " << m(p.rect.y1) << " 0 " << p.net << "\n"
        << "port " << p.port_order << " nsew " << cls << " " << dir << "\n";
    }
  }
  if (!c.boundary.empty()) {
    o << "<< properties >>\nstring FIXED_BBOX " << m(c.boundary.x0) << " " << m(c.boundary.y0) << " "
      << m(c.boundary.x1) << " " << m(c.boundary.y1) << "\n";
  }
  o << "<< end >>\n";
  return o.str();
}

void write_mag_hierarchy(const Cell& top, const std::string& dir) {
  for (const Cell* c : top.hierarchy()) write_atomic(dir + "/" + c->name + ".mag", mag_text(*c));
}

}  // namespace rudet::geom
