#include "devices/tap.hpp"

namespace rudet::devices {

Coord tap_half_height(const tech::Rules& r) { return r.licon_size.relaxed / 2 + r.diff_enclosure_licon.relaxed; }
Coord tap_implant_half_height(const tech::Rules& r) { return tap_half_height(r) + r.implant_enclosure_diff.relaxed; }

void draw_tap_rail(Cell& c, const tech::Rules& r, const Rail& rail, Coord width, Coord met1_half, Coord tap_inset) {
  Coord th = tap_half_height(r);
  Rect tap{tap_inset, rail.y - th, width - tap_inset, rail.y + th};
  c.add_rect(Layer::tap, tap);
  Coord ih = tap_implant_half_height(r);
  c.add_rect(rail.ntap ? Layer::nsdm : Layer::psdm, {0, rail.y - ih, width, rail.y + ih});
  // li1 rail over the tap, full width so that abutting slices join.
  c.add_rect(Layer::li1, {0, rail.y - th, width, rail.y + th});
  c.add_rect(Layer::met1, {0, rail.y - met1_half, width, rail.y + met1_half});
  Coord end = r.tap_enclosure_licon_end.relaxed;
  Rect room{tap.x0 + end, rail.y - r.licon_size.relaxed / 2, tap.x1 - end, rail.y + r.licon_size.relaxed / 2};
  draw_cuts(c, Layer::licon, room, r.licon_size, r.licon_spacing);
  Rect mroom{tap.x0 + end, rail.y - r.mcon_size.relaxed / 2, tap.x1 - end, rail.y + r.mcon_size.relaxed / 2};
  draw_cuts(c, Layer::mcon, mroom, r.mcon_size, r.mcon_spacing);
}

}  // namespace rudet::devices
