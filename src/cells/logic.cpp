// Small logic slices for the test tile.  Same row heights as the DETFFs: n 0.66, p 1.0 um,
// so every diffusion contact takes two cuts.
#include "cells/logic.hpp"

namespace rudet::cells {

// nand2: series n (Y - A - M - B - VGND), parallel p (VPWR - A - Y - B - VPWR); the gate
// columns of the two rows line up, so A and B each get one poly line and a two-cut contact.
MatrixSpec nand2_spec() {
  const Coord wn = um(0.66), wp = um(1.00);
  MatrixSpec s;
  s.devices = {{"na", false, wn, "Y", "A", "M"},
               {"nb", false, wn, "M", "B", "VGND"},
               {"pa", true, wp, "Y", "A", "VPWR"},
               {"pb", true, wp, "Y", "B", "VPWR"}};
  s.chains = {{false, 0, {"na", "nb"}}, {true, 0, {"pa", "pb"}}};
  s.pins = {{"A", true, 2, "INPUT"}, {"B", true, 4, "INPUT"}, {"Y", false, 4, "OUTPUT"}};
  return s;
}

}  // namespace rudet::cells
