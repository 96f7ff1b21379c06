// Planted damage for the damage tests: a flattened copy of a cell (same name and pins) with one
// deliberate defect, so the tests can prove each check catches what it should.
#pragma once
#include <string>
#include "geom/geom.hpp"
#include "tech/rules.hpp"

namespace rudet::audit {

struct Damage {
  geom::Cell cell;       // the damaged flat copy
  std::string detail;    // what was done and where (for the test to assert on)
};

// kinds:
//   met1_spacing  two met1 pieces brought 0.03 um under the minimum met1 spacing (m1.2)
//   li1_spacing   the same on li1 (li.3)
//   poly_contact  every licon of the input poly contact removed (the gate's only contact)
//   one_cut       one cut of a two-cut mcon pair removed (LVS stays clean, the audit must object)
//   swap_pins:A:B the pin shapes of A and B trade names (inputs swapped)
//   cut_net:NET   (gate-matrix cells, see make_cut_net) the cell redrawn with NET left unrouted
Damage make_damage(const geom::Cell& c, const tech::Rules& r, const std::string& kind);
const char* damage_kinds();

}  // namespace rudet::audit
