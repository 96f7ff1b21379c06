#include "devices/mos.hpp"
#include <stdexcept>

namespace rudet::devices {

constexpr Coord kGateLength = geom::um(0.15);  // the brief's device: L = 0.15 um

Coord mos_sd_length(const tech::Rules& r) {
  // A shared source/drain column: licon-to-gate clearance on both sides of one cut,
  // and at least the relaxed diffusion extension beyond a gate.
  Coord between = 2 * r.licon_spacing_gate.relaxed + r.licon_size.relaxed;
  return std::max(between, r.diff_extension_gate.relaxed);
}

MosGeom draw_mos_row(Cell& c, const tech::Rules& r, const MosRow& m) {
  MosGeom g;
  Coord ext = r.diff_extension_gate.relaxed;  // outer source/drain length
  Coord mid = mos_sd_length(r);
  Coord len = 2 * ext + m.gates * kGateLength + (m.gates - 1) * mid;
  g.diff = {m.x0, m.y0, m.x0 + len, m.y0 + m.w};
  c.add_rect(Layer::diff, g.diff);
  if (m.poly_y0 > m.y0 - r.poly_endcap.relaxed || m.poly_y1 < m.y0 + m.w + r.poly_endcap.relaxed)
    throw std::runtime_error(c.name + ": gate endcap below " + r.poly_endcap.id + " relaxed");
  Coord x = m.x0 + ext;
  for (int i = 0; i < m.gates; ++i) {
    Rect gate{x, m.poly_y0, x + kGateLength, m.poly_y1};
    if (m.draw_poly) c.add_rect(Layer::poly, gate);
    g.gates.push_back(gate);
    x += kGateLength + mid;
  }
  // Cut columns: each sits licon.11 (relaxed) off its neighbouring gate(s).
  Coord ey = r.diff_enclosure_licon.relaxed;
  for (int i = 0; i <= m.gates; ++i) {
    Coord cx0 = i == 0 ? g.gates[0].x0 - r.licon_spacing_gate.relaxed - r.licon_size.relaxed
                       : g.gates[i - 1].x1 + r.licon_spacing_gate.relaxed;
    Rect room{cx0, m.y0 + ey, cx0 + r.licon_size.relaxed, m.y0 + m.w - ey};
    // The cut's outer enclosure by diffusion must meet licon.5c relaxed on the ends.
    if (i == 0 && cx0 - g.diff.x0 < r.diff_enclosure_licon_end.relaxed)
      throw std::runtime_error(c.name + ": " + r.diff_enclosure_licon_end.id + " relaxed not met at source end");
    Rect cuts = bbox(draw_cuts(c, Layer::licon, room, r.licon_size, r.licon_spacing));
    g.sd_cuts.push_back(cuts);
    Rect li = cuts.grown(r.li1_enclosure_mcon.relaxed, r.li1_enclosure_licon_end.relaxed);
    g.sd_li.push_back(li);
  }
  return g;
}

}  // namespace rudet::devices
