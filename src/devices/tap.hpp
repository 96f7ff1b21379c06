// Well and substrate taps: a tap strip along a power rail, with a row of licons to li1
// and a row of mcons to the met1 rail above it.
#pragma once
#include "devices/contact.hpp"

namespace rudet::devices {

struct Rail {
  Coord y = 0;          // rail centre line (the slice edge)
  bool ntap = false;    // n-tap in nwell (VPWR) or p-tap in substrate (VGND)
};

// Half height of the tap strip, li1 rail and implant around it.
Coord tap_half_height(const tech::Rules& r);
Coord tap_implant_half_height(const tech::Rules& r);
// Draws tap, its implant, li1 rail, met1 rail (half width met1_half) across [0, width].
void draw_tap_rail(Cell& c, const tech::Rules& r, const Rail& rail, Coord width, Coord met1_half, Coord tap_inset);

}  // namespace rudet::devices
