#include "audit/damage.hpp"
#include <cstdio>
#include <limits>
#include <stdexcept>
#include "geom/region.hpp"

namespace rudet::audit {

using geom::Coord;
using geom::Layer;
using geom::Rect;
using geom::Region;

const char* damage_kinds() { return "met1_spacing, li1_spacing, poly_contact, one_cut, swap_pins:A:B, cut_net:NET"; }

static std::string um(Coord v) {
  char b[32];
  std::snprintf(b, sizeof b, "%.3f", v / 1000.0);
  return b;
}

static geom::Cell flat_copy(const geom::Cell& c) {
  geom::Cell d;
  d.name = c.name;
  d.shapes = c.flat_shapes();
  d.pins = c.pins;
  d.boundary = c.boundary;
  return d;
}

// Finds the two rectangles of different pieces of `l` facing each other across the smallest
// horizontal gap and bridges most of it, leaving `gap` between them.
static std::string narrow_gap(geom::Cell& d, Layer l, Coord gap) {
  Region reg = Region::of(d.shapes, l);
  auto pieces = reg.components();
  Coord best = std::numeric_limits<Coord>::max();
  Rect from, to;
  for (size_t i = 0; i < pieces.size(); ++i)
    for (size_t j = 0; j < pieces.size(); ++j) {
      if (i == j) continue;
      for (auto& a : pieces[i].rects())
        for (auto& b : pieces[j].rects()) {
          Coord y0 = std::max(a.y0, b.y0), y1 = std::min(a.y1, b.y1);
          Coord g = b.x0 - a.x1;
          if (y1 - y0 < geom::um(0.2) || g <= gap || g >= best) continue;
          best = g;
          from = a;
          to = b;
        }
    }
  if (best == std::numeric_limits<Coord>::max()) throw std::runtime_error(d.name + ": no " + tech::info(l).name + " gap to narrow");
  Coord y0 = std::max(from.y0, to.y0), y1 = std::min(from.y1, to.y1);
  Rect bridge{from.x1, y0, to.x0 - gap, y1};
  d.add_rect(l, bridge);
  return std::string(tech::info(l).name) + " gap at x=" + um(to.x0 - gap) + ".." + um(to.x0) + " y=" + um(y0) + ".." +
         um(y1) + " um narrowed from " + um(best) + " to " + um(gap) + " um";
}

Damage make_damage(const geom::Cell& c, const tech::Rules& r, const std::string& kind) {
  Damage dmg{flat_copy(c), ""};
  geom::Cell& d = dmg.cell;
  if (kind == "met1_spacing") {
    dmg.detail = narrow_gap(d, Layer::met1, r.met1_spacing.minimum - geom::um(0.03));
  } else if (kind == "li1_spacing") {
    dmg.detail = narrow_gap(d, Layer::li1, r.li1_spacing.minimum - geom::um(0.03));
  } else if (kind == "poly_contact" || kind == "one_cut") {
    Region diff = Region::of(d.shapes, Layer::diff) | Region::of(d.shapes, Layer::tap);
    Region poly = Region::of(d.shapes, Layer::poly);
    std::vector<geom::Shape> kept;
    int removed = 0;
    for (auto& s : d.shapes) {
      Region q;
      q.add(s);
      bool hit = false;
      if (kind == "poly_contact") hit = s.layer == Layer::licon && !(q & poly).empty() && (q & diff).empty();
      // The first mcon whose neighbour one pitch above is also an mcon (a two-cut pair).
      if (kind == "one_cut" && removed == 0 && s.layer == Layer::mcon) {
        Rect b = s.bbox();
        Rect above{b.x0, b.y1 + r.mcon_spacing.relaxed, b.x1, b.y1 + r.mcon_spacing.relaxed + b.height()};
        for (auto& t : d.shapes) hit |= t.layer == Layer::mcon && t.bbox() == above;
        if (hit) dmg.detail = "mcon removed at " + um(b.x0) + "," + um(b.y0) + " um";
      }
      if (hit) ++removed;
      else kept.push_back(s);
    }
    if (removed == 0) throw std::runtime_error(d.name + ": nothing to remove for damage " + kind);
    if (kind == "poly_contact") dmg.detail = std::to_string(removed) + " poly licons removed";
    d.shapes = kept;
  } else if (kind.rfind("swap_pins:", 0) == 0) {
    auto a = kind.substr(10, kind.find(':', 10) - 10), b = kind.substr(kind.find(':', 10) + 1);
    int found = 0;
    for (auto& p : d.pins) {
      if (p.net == a) { p.net = b; ++found; }
      else if (p.net == b) { p.net = a; ++found; }
    }
    if (found != 2) throw std::runtime_error(d.name + ": pins " + a + " and " + b + " not both found");
    dmg.detail = "pins " + a + " and " + b + " swapped";
  } else {
    throw std::runtime_error("unknown damage '" + kind + "' (one of: " + damage_kinds() + ")");
  }
  return dmg;
}

}  // namespace rudet::audit
