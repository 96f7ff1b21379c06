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

MatrixSpec or2_spec() {
  const Coord wn = um(0.66), wp = um(1.00);
  MatrixSpec s;
  s.devices = {{"na", false, wn, "NX", "A", "VGND"}, {"nb", false, wn, "NX", "B", "VGND"},
               {"pa", true, wp, "M", "A", "VPWR"},   {"pb", true, wp, "NX", "B", "M"},
               {"xn", false, wn, "X", "NX", "VGND"}, {"xp", true, wp, "X", "NX", "VPWR"}};
  s.chains = {{false, 0, {"na", "nb"}}, {true, 0, {"pa", "pb"}}, {false, 6, {"xn"}}, {true, 6, {"xp"}}};
  s.pins = {{"A", true, 2, "INPUT"}, {"B", true, 4, "INPUT"}, {"X", false, 4, "OUTPUT"}};
  return s;
}

MatrixSpec tapsel_spec() {
  const Coord wn = um(0.66), wp = um(1.00);
  MatrixSpec s;
  s.devices = {// line inverter
               {"li_n", false, wn, "Y", "A", "VGND"}, {"li_p", true, wp, "Y", "A", "VPWR"},
               // N = !(S & A)
               {"nsb", false, wn, "M1", "A", "VGND"}, {"nsa", false, wn, "N", "S", "M1"},
               {"psb", true, wp, "N", "A", "VPWR"},   {"psa", true, wp, "N", "S", "VPWR"},
               // M = !(CI_B & N), CO_B = !M
               {"co_n", false, wn, "CO_B", "M", "VGND"}, {"co_p", true, wp, "CO_B", "M", "VPWR"},
               {"ncb", false, wn, "M2", "N", "VGND"},    {"nca", false, wn, "M", "CI_B", "M2"},
               {"pcb", true, wp, "M", "N", "VPWR"},      {"pca", true, wp, "M", "CI_B", "VPWR"}};
  s.chains = {{false, 0, {"li_n", "nsb", "nsa"}}, {true, 0, {"li_p", "psb", "psa"}},
              {false, 8, {"co_n", "ncb", "nca"}}, {true, 8, {"co_p", "pcb", "pca"}}};
  s.pins = {{"A", true, 4, "INPUT"},  {"S", true, 2, "INPUT"},    {"CI_B", true, 6, "INPUT"},
            {"Y", false, 4, "OUTPUT"}, {"CO_B", false, 6, "OUTPUT"}};
  return s;
}

}  // namespace rudet::cells
