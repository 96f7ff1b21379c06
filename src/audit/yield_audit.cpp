#include "audit/yield_audit.hpp"
#include <algorithm>
#include <cstdio>
#include <map>
#include <sstream>
#include "geom/region.hpp"

namespace rudet::audit {

using geom::Coord;
using geom::Layer;
using geom::Rect;
using geom::Region;

int AuditResult::avoidable() const {
  int n = 0;
  for (auto& s : single_cuts) n += s.avoidable;
  return n;
}
int AuditResult::misses() const {
  int n = 0;
  for (auto& f : findings) n += f.severity == "minimum_only";
  return n;
}
int AuditResult::errors() const {
  int n = 0;
  for (auto& f : findings) n += f.severity == "below_minimum";
  return n;
}

namespace {

std::string um(Coord v) {
  char b[32];
  std::snprintf(b, sizeof b, "%.3f", v / 1000.0);
  return b;
}
std::string box(const Rect& r) { return "[" + um(r.x0) + " " + um(r.y0) + " " + um(r.x1) + " " + um(r.y1) + "]"; }

struct Piece {
  Layer layer;
  Region region;
  Rect bbox;
  std::vector<Rect> rects;
};

bool touches(const Rect& a, const Rect& b) { return a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1; }

// The rects of a layout-wide region, bucketed along x, so that a question about a small window
// is answered from the few rects near it and not by a boolean operation on the whole layout
// (those made the audit quadratic in the number of cuts on a tile part).
class RectIndex {
 public:
  RectIndex() = default;
  void add(const Rect& r, int id) {
    rects_.push_back(r);
    ids_.push_back(id);
  }
  void build() {
    buckets_.clear();
    if (rects_.empty()) return;
    x0_ = rects_[0].x0;
    Coord x1 = rects_[0].x1;
    for (auto& r : rects_) x0_ = std::min(x0_, r.x0), x1 = std::max(x1, r.x1);
    buckets_.resize(static_cast<size_t>((x1 - x0_) / kBucket + 1));
    for (size_t i = 0; i < rects_.size(); ++i)
      for (size_t b = bucket(rects_[i].x0); b <= bucket(rects_[i].x1); ++b) buckets_[b].push_back(static_cast<int>(i));
  }
  // Indices of the rects touching w (closed), each once, in ascending order.
  std::vector<int> near(const Rect& w) const {
    std::vector<int> out;
    if (buckets_.empty()) return out;
    Coord lo = std::max(w.x0, x0_), hi = std::min(w.x1, x0_ + static_cast<Coord>(buckets_.size()) * kBucket - 1);
    if (lo > hi) return out;
    for (size_t b = bucket(lo); b <= bucket(hi); ++b)
      for (int i : buckets_[b])
        if (touches(rects_[i], w)) out.push_back(i);
    std::sort(out.begin(), out.end());
    out.erase(std::unique(out.begin(), out.end()), out.end());
    return out;
  }
  // The part of the region near w: every rect touching w (exact inside w).
  Region local(const Rect& w) const {
    Region q;
    for (int i : near(w)) q.add(rects_[i]);
    return q;
  }
  const Rect& rect(int i) const { return rects_[i]; }
  int id(int i) const { return ids_[i]; }

 private:
  static constexpr Coord kBucket = 5000;  // nm
  size_t bucket(Coord x) const { return static_cast<size_t>((x - x0_) / kBucket); }
  std::vector<Rect> rects_;
  std::vector<int> ids_;
  Coord x0_ = 0;
  std::vector<std::vector<int>> buckets_;
};

RectIndex index_of(const Region& reg) {
  RectIndex ix;
  for (auto& r : reg.rects()) ix.add(r, 0);
  ix.build();
  return ix;
}

struct Flat {
  std::map<Layer, Region> layers;
  std::map<Layer, std::vector<Piece>> pieces;
  std::map<Layer, RectIndex> piece_rects;
  std::vector<geom::Pin> pins;
  const Region& at(Layer l) { return layers[l]; }
  const std::vector<Piece>& comps(Layer l) {
    auto it = pieces.find(l);
    if (it != pieces.end()) return it->second;
    auto& v = pieces[l];
    auto& ix = piece_rects[l];
    for (auto& c : layers[l].components()) {
      v.push_back({l, c, c.bbox(), c.rects()});
      for (auto& r : v.back().rects) ix.add(r, static_cast<int>(v.size()) - 1);
    }
    ix.build();
    return v;
  }
  // Index of the piece of layer l that overlaps r (with some area), or -1; the lowest index
  // when several do.
  int piece_of(Layer l, const Rect& r) {
    comps(l);
    const RectIndex& ix = piece_rects[l];
    int best = -1;
    for (int i : ix.near(r))
      if (ix.rect(i).overlaps(r) && (best < 0 || ix.id(i) < best)) best = ix.id(i);
    return best;
  }
  std::string describe(Layer l, int i) {
    auto& p = comps(l)[i];
    std::string s = std::string(tech::info(l).name) + " " + box(p.bbox);
    for (auto& pin : pins) {
      if (pin.layer != l || !p.bbox.overlaps(pin.rect)) continue;
      s += " (net " + pin.net + ")";
      break;
    }
    return s;
  }
};

// All-round enclosure of a cut by a conductor (the relaxed value of the all-round rule).
struct CutRules {
  Layer cut;
  const tech::Rule* size;
  const tech::Rule* space;
};

void single_cuts(const geom::Cell& c, const tech::Rules& r, Flat& f, AuditResult& out) {
  std::vector<CutRules> cuts = {{Layer::licon, &r.licon_size, &r.licon_spacing},
                                {Layer::mcon, &r.mcon_size, &r.mcon_spacing},
                                {Layer::via, &r.via_size, &r.via_spacing}};
  // Keep-outs of the licon rooms, the same for every cut: computed once (whole-layout regions).
  RectIndex poly_keepout, diff_keepout;
  bool keepouts_done = false;
  for (auto& cr : cuts) {
    // Group cuts by (conductor below, conductor above).
    std::map<std::tuple<int, int, int>, std::vector<Rect>> groups;
    for (auto& cut : f.at(cr.cut).rects()) {
      Layer below = Layer::diff;
      int bi = -1;
      if (cr.cut == Layer::licon) {
        for (Layer l : {Layer::diff, Layer::tap, Layer::poly})
          if ((bi = f.piece_of(l, cut)) >= 0) { below = l; break; }
      } else {
        below = tech::cut_bottom(cr.cut);
        bi = f.piece_of(below, cut);
      }
      int ai = f.piece_of(tech::cut_top(cr.cut), cut);
      groups[{static_cast<int>(below), bi, ai}].push_back(cut);
    }
    for (auto& [key, rects] : groups) {
      ++out.connections;
      if (rects.size() != 1) continue;
      auto [below_i, bi, ai] = key;
      Layer below = static_cast<Layer>(below_i), above = tech::cut_top(cr.cut);
      SingleCut s{c.name, tech::info(cr.cut).name, rects[0], bi >= 0 ? f.describe(below, bi) : "nothing",
                  ai >= 0 ? f.describe(above, ai) : "nothing", false};
      if (bi >= 0 && ai >= 0) {
        // Where could cut squares go?  Inside both conductors with the relaxed enclosures: the
        // all-round value on every side and the end value on one pair of opposite sides (for
        // each conductor on its own), and (for licon) off gates / off diffusion.
        Coord all_b = 0, end_b = 0, all_a = 0, end_a = 0;
        const RectIndex* keepout = nullptr;
        switch (cr.cut) {
          case Layer::licon:
            if (!keepouts_done) {
              poly_keepout = index_of((f.at(Layer::diff) | f.at(Layer::tap)).grown(r.polylicon_spacing_diff.relaxed));
              diff_keepout = index_of((f.at(Layer::poly) & f.at(Layer::diff)).grown(r.licon_spacing_gate.relaxed));
              keepouts_done = true;
            }
            if (below == Layer::poly) {
              all_b = r.poly_enclosure_licon.relaxed;
              end_b = r.poly_enclosure_licon_end.relaxed;
              keepout = &poly_keepout;
            } else {
              all_b = r.diff_enclosure_licon.relaxed;
              end_b = below == Layer::tap ? r.tap_enclosure_licon_end.relaxed : r.diff_enclosure_licon_end.relaxed;
              keepout = &diff_keepout;
            }
            end_a = r.li1_enclosure_licon_end.relaxed;
            break;
          case Layer::mcon:
            all_b = end_b = r.li1_enclosure_mcon.relaxed;
            all_a = r.met1_enclosure_mcon.relaxed;
            end_a = r.met1_enclosure_mcon_end.relaxed;
            break;
          default:
            all_b = r.met1_enclosure_via.relaxed;
            end_b = r.met1_enclosure_via_end.relaxed;
            all_a = r.met2_enclosure_via.relaxed;
            end_a = r.met2_enclosure_via_end.relaxed;
        }
        const Region& pb = f.comps(below)[bi].region;
        const Region& pa = f.comps(above)[ai].region;
        Region room;
        for (int xb = 0; xb < 2; ++xb)
          for (int xa = 0; xa < 2; ++xa) {
            Region b = xb ? pb.shrunk(end_b, all_b) : pb.shrunk(all_b, end_b);
            Region a = xa ? pa.shrunk(end_a, all_a) : pa.shrunk(all_a, end_a);
            room = room | (b & a);
          }
        if (keepout && !room.empty()) room = room - keepout->local(room.bbox());
        // Centres a cut may take (shrunk 1 nm less than half a cut, so a room exactly one cut
        // wide keeps a 2 nm sliver); two cuts fit when those centres span one cut pitch.
        Region centres = room.shrunk(cr.size->relaxed / 2 - 1);
        Rect b = centres.bbox();
        Coord span = cr.size->relaxed + cr.space->relaxed + 2;
        s.avoidable = !centres.empty() && (b.width() >= span || b.height() >= span);
      }
      out.single_cuts.push_back(s);
    }
  }
}

void finding(AuditResult& out, const geom::Cell& c, const tech::Rule& rule, bool below_min, const Rect& where,
             const std::string& what) {
  std::string reason;
  for (auto& m : c.minimum_reasons)
    if (m.rule_id == rule.id && m.area.contains(where)) reason = m.reason;
  out.findings.push_back({c.name, rule.id, below_min ? "below_minimum" : "minimum_only", where, what, reason});
}

void check_width(const geom::Cell& c, Flat& f, Layer l, const tech::Rule& rule, AuditResult& out) {
  const Region& reg = f.at(l);
  auto narrow = [&](Coord w) { return reg - reg.shrunk((w - 1) / 2).grown((w - 1) / 2); };
  Region below = narrow(rule.minimum), relaxed = narrow(rule.relaxed);
  for (auto& p : below.components()) finding(out, c, rule, true, p.bbox(), std::string(tech::info(l).name) + " width");
  for (auto& p : (relaxed - below.grown(1)).components())
    finding(out, c, rule, false, p.bbox(), std::string(tech::info(l).name) + " width");
}

void check_spacing(const geom::Cell& c, Flat& f, Layer l, const tech::Rule& rule, AuditResult& out) {
  auto& comps = f.comps(l);
  for (size_t i = 0; i < comps.size(); ++i)
    for (size_t j = i + 1; j < comps.size(); ++j) {
      auto gap = [&](Coord s) {
        Coord d = s / 2;
        Rect bi = comps[i].bbox.grown(d), bj = comps[j].bbox.grown(d);
        if (!bi.overlaps(bj)) return Region();
        // Only the rects within d of the overlap of the grown boxes can meet there.
        Rect w = Rect{std::max(bi.x0, bj.x0), std::max(bi.y0, bj.y0), std::min(bi.x1, bj.x1), std::min(bi.y1, bj.y1)}.grown(d + 1);
        auto near = [&](const Piece& p) {
          Region q;
          for (auto& r : p.rects)
            if (touches(r, w)) q.add(r);
          return q;
        };
        return near(comps[i]).grown(d) & near(comps[j]).grown(d);
      };
      Region rel = gap(rule.relaxed);
      if (rel.empty()) continue;
      bool below = !gap(rule.minimum).empty();
      finding(out, c, rule, below, rel.bbox(), std::string(tech::info(l).name) + " spacing");
    }
}

// Cut enclosure: all-round rule `all`, and `end` on at least one pair of opposite sides.
void check_enclosure(const geom::Cell& c, Flat& f, Layer cut, std::vector<Layer> outers, const tech::Rule& all,
                     const tech::Rule* end, AuditResult& out) {
  Region all_outer;
  for (Layer l : outers) all_outer = all_outer | f.at(l);
  RectIndex ix = index_of(all_outer);
  const Coord reach = std::max({all.minimum, all.relaxed, end ? end->minimum : 0, end ? end->relaxed : 0}) + 2;
  for (auto& cr : f.at(cut).rects()) {
    Region q;
    q.add(cr);
    Region outer = ix.local(cr.grown(reach));  // exact within reach of the cut
    if (!(q - outer).empty()) continue;  // belongs to another conductor
    auto ok = [&](Coord a, Coord e) {
      if (!outer.shrunk(a).contains(q)) return false;
      return !end || outer.shrunk(e, a).contains(q) || outer.shrunk(a, e).contains(q);
    };
    std::string what = std::string(tech::info(cut).name) + " in " + tech::info(outers[0]).name;
    if (!ok(all.minimum, end ? end->minimum : 0)) finding(out, c, end ? *end : all, true, cr, what);
    else if (!ok(all.relaxed, end ? end->relaxed : 0)) finding(out, c, end ? *end : all, false, cr, what);
  }
}

void check_area(const geom::Cell& c, Flat& f, Layer l, const tech::Rule& rule, AuditResult& out) {
  for (auto& p : f.comps(l)) {
    long double a = p.region.area();
    if (a < rule.minimum) finding(out, c, rule, true, p.bbox, std::string(tech::info(l).name) + " area");
    else if (a < rule.relaxed) finding(out, c, rule, false, p.bbox, std::string(tech::info(l).name) + " area");
  }
}

}  // namespace

AuditResult run_audit(const geom::Cell& c, const tech::Rules& r) {
  Flat f;
  auto shapes = c.flat_shapes();
  for (int i = 0; i < tech::layer_count; ++i) f.layers[static_cast<Layer>(i)] = Region::of(shapes, static_cast<Layer>(i));
  f.pins = c.pins;
  AuditResult out;
  single_cuts(c, r, f, out);
  // Gate length is the device's L (0.15 um, fixed by the brief), so poly width is not audited.
  check_width(c, f, Layer::li1, r.li1_width, out);
  check_width(c, f, Layer::met1, r.met1_width, out);
  check_width(c, f, Layer::met2, r.met2_width, out);
  check_width(c, f, Layer::nwell, r.nwell_width, out);
  check_width(c, f, Layer::nsdm, r.implant_width, out);
  check_width(c, f, Layer::psdm, r.implant_width, out);
  check_spacing(c, f, Layer::diff, r.diff_spacing, out);
  check_spacing(c, f, Layer::poly, r.poly_spacing, out);
  check_spacing(c, f, Layer::licon, r.licon_spacing, out);
  check_spacing(c, f, Layer::li1, r.li1_spacing, out);
  check_spacing(c, f, Layer::mcon, r.mcon_spacing, out);
  check_spacing(c, f, Layer::met1, r.met1_spacing, out);
  check_spacing(c, f, Layer::via, r.via_spacing, out);
  check_spacing(c, f, Layer::met2, r.met2_spacing, out);
  check_spacing(c, f, Layer::nwell, r.nwell_spacing, out);
  check_enclosure(c, f, Layer::licon, {Layer::diff}, r.diff_enclosure_licon, &r.diff_enclosure_licon_end, out);
  check_enclosure(c, f, Layer::licon, {Layer::tap}, r.diff_enclosure_licon, &r.tap_enclosure_licon_end, out);
  check_enclosure(c, f, Layer::licon, {Layer::poly}, r.poly_enclosure_licon, &r.poly_enclosure_licon_end, out);
  check_enclosure(c, f, Layer::mcon, {Layer::li1}, r.li1_enclosure_mcon, nullptr, out);
  check_enclosure(c, f, Layer::mcon, {Layer::met1}, r.met1_enclosure_mcon, &r.met1_enclosure_mcon_end, out);
  check_enclosure(c, f, Layer::via, {Layer::met1}, r.met1_enclosure_via, &r.met1_enclosure_via_end, out);
  check_enclosure(c, f, Layer::via, {Layer::met2}, r.met2_enclosure_via, &r.met2_enclosure_via_end, out);
  check_area(c, f, Layer::li1, r.li1_area, out);
  check_area(c, f, Layer::met1, r.met1_area, out);
  check_area(c, f, Layer::met2, r.met2_area, out);
  return out;
}

std::string audit_csv(const AuditResult& a) {
  std::ostringstream o;
  o << "kind,cell,layer_or_rule,x0_um,y0_um,x1_um,y1_um,detail,verdict\n";
  for (auto& s : a.single_cuts)
    o << "single_cut," << s.cell << "," << s.layer << "," << um(s.cut.x0) << "," << um(s.cut.y0) << "," << um(s.cut.x1)
      << "," << um(s.cut.y1) << "," << s.below << " to " << s.above << ","
      << (s.avoidable ? "avoidable: room for two cuts" : "no room for a second cut") << "\n";
  for (auto& f : a.findings)
    o << "rule," << f.cell << "," << f.rule_id << "," << um(f.where.x0) << "," << um(f.where.y0) << ","
      << um(f.where.x1) << "," << um(f.where.y1) << "," << f.what << (f.reason.empty() ? "" : ": " + f.reason) << ","
      << f.severity << "\n";
  return o.str();
}

}  // namespace rudet::audit
