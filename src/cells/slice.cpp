#include "cells/slice.hpp"
#include <algorithm>
#include <stdexcept>

namespace rudet::cells {

Coord slice::edge_inset(const tech::Rules& r) {
  return std::max({r.nwell_enclosure_pdiff.relaxed, r.nwell_enclosure_ntap.relaxed, r.diff_spacing.relaxed / 2});
}
Coord slice::ndiff_y0(const tech::Rules& r) { return devices::tap_half_height(r) + r.diff_spacing.relaxed; }
Coord slice::pdiff_y1(const tech::Rules& r) { return pitch - devices::tap_half_height(r) - r.diff_spacing.relaxed; }

Coord round_to_width_grid(Coord w) { return (w + slice::width_grid - 1) / slice::width_grid * slice::width_grid; }

void draw_slice_frame(Cell& c, const tech::Rules& r, Coord width) {
  const Coord H = slice::pitch;
  Coord ndiff_y1 = slice::ndiff_y0(r) + slice::n_row_w, pdiff_y0 = slice::pdiff_y1(r) - slice::p_row_w;
  Coord inset = slice::edge_inset(r);
  devices::draw_tap_rail(c, r, {0, false}, width, slice::met1_rail_half, inset);
  devices::draw_tap_rail(c, r, {H, true}, width, slice::met1_rail_half, inset);
  // Implants for the transistor rows abut the tap implants.
  Coord tap_imp = devices::tap_implant_half_height(r);
  Coord nsd_top = ndiff_y1 + r.implant_enclosure_diff.relaxed;
  Coord psd_bot = pdiff_y0 - r.implant_enclosure_diff.relaxed;
  if (nsd_top > psd_bot) throw std::runtime_error(c.name + ": n and p implants overlap (" + r.implant_enclosure_diff.id + ")");
  c.add_rect(Layer::nsdm, {0, tap_imp, width, nsd_top});
  c.add_rect(Layer::psdm, {0, psd_bot, width, H - tap_imp});
  Coord nw_bot = pdiff_y0 - r.nwell_enclosure_pdiff.relaxed;
  if (nw_bot - ndiff_y1 < r.nwell_spacing_ndiff.relaxed)
    throw std::runtime_error(c.name + ": " + r.nwell_spacing_ndiff.id + " relaxed not met at y=" + std::to_string(nw_bot) + " nm");
  Coord nw_top = H + devices::tap_half_height(r) + r.nwell_enclosure_ntap.relaxed;
  c.add_rect(Layer::nwell, {0, nw_bot, width, nw_top});
  c.add_pin("VGND", Layer::met1, {0, -slice::met1_rail_half, width, slice::met1_rail_half}, "INOUT", "GROUND");
  c.add_pin("VPWR", Layer::met1, {0, H - slice::met1_rail_half, width, H + slice::met1_rail_half}, "INOUT", "POWER");
  c.boundary = {0, 0, width, H};
}

}  // namespace rudet::cells
