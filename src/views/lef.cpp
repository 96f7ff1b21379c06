#include "views/lef.hpp"
#include <cstdio>
#include <sstream>
#include "geom/region.hpp"

namespace rudet::views {

static std::string um(geom::Coord nm) {
  char buf[32];
  std::snprintf(buf, sizeof buf, "%.3f", nm / 1000.0);
  return buf;
}

static std::string rect_line(const geom::Rect& r) {
  return "RECT " + um(r.x0) + " " + um(r.y0) + " " + um(r.x1) + " " + um(r.y1) + " ;";
}

std::string lef_text(const geom::Cell& c, const std::string& site) {
  std::ostringstream o;
  o << "VERSION 5.7 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n";
  o << "MACRO " << c.name << "\n  CLASS CORE ;\n  FOREIGN " << c.name << " ;\n  ORIGIN 0.000 0.000 ;\n";
  o << "  SIZE " << um(c.boundary.width()) << " BY " << um(c.boundary.height()) << " ;\n";
  o << "  SYMMETRY X Y ;\n";
  if (!site.empty()) o << "  SITE " << site << " ;\n";
  std::vector<std::string> done;
  for (auto& p : c.pins) {
    bool seen = false;
    for (auto& d : done) seen |= d == p.net;
    if (seen) continue;
    done.push_back(p.net);
    o << "  PIN " << p.net << "\n    DIRECTION " << p.direction << " ;\n    USE " << p.use << " ;\n    PORT\n";
    for (auto& q : c.pins)
      if (q.net == p.net) o << "      LAYER " << tech::info(q.layer).name << " ;\n        " << rect_line(q.rect) << "\n";
    o << "    END\n  END " << p.net << "\n";
  }
  // Obstructions: everything on li1/met1/met2 that is not a pin shape.
  auto flat = c.flat_shapes();
  o << "  OBS\n";
  for (geom::Layer l : {geom::Layer::li1, geom::Layer::met1, geom::Layer::met2}) {
    geom::Region reg = geom::Region::of(flat, l);
    geom::Region pins;
    for (auto& p : c.pins)
      if (p.layer == l) pins.add(p.rect);
    auto rs = (reg - pins).rects();
    if (rs.empty()) continue;
    o << "    LAYER " << tech::info(l).name << " ;\n";
    for (auto& r : rs) o << "      " << rect_line(r) << "\n";
  }
  o << "  END\nEND " << c.name << "\n\nEND LIBRARY\n";
  return o.str();
}

}  // namespace rudet::views
