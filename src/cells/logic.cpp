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

// mux2: N1 = !(SI & SE), N2 = !(DATA & SEB), Y = !(N1 & N2), SEB = !SE.  Two chains per row,
// gate columns aligned (SE SE SI | DATA SEB N2 N1), so every gate is one poly line.
MatrixSpec mux2_spec() {
  const Coord wn = um(0.66), wp = um(1.00);
  MatrixSpec s;
  s.devices = {// SE inverter and the SI nand
               {"i_n", false, wn, "SEB", "SE", "VGND"}, {"i_p", true, wp, "SEB", "SE", "VPWR"},
               {"na_se", false, wn, "MA", "SE", "VGND"}, {"na_si", false, wn, "N1", "SI", "MA"},
               {"pa_se", true, wp, "N1", "SE", "VPWR"},  {"pa_si", true, wp, "N1", "SI", "VPWR"},
               // the DATA nand and the output nand
               {"nb_d", false, wn, "N2", "DATA", "MB"},  {"nb_seb", false, wn, "MB", "SEB", "VGND"},
               {"nc_n2", false, wn, "MC", "N2", "VGND"}, {"nc_n1", false, wn, "Y", "N1", "MC"},
               {"pb_d", true, wp, "N2", "DATA", "VPWR"}, {"pb_seb", true, wp, "N2", "SEB", "VPWR"},
               {"pc_n2", true, wp, "Y", "N2", "VPWR"},   {"pc_n1", true, wp, "Y", "N1", "VPWR"}};
  s.chains = {{false, 0, {"i_n", "na_se", "na_si"}}, {true, 0, {"i_p", "pa_se", "pa_si"}},
              {false, 8, {"nb_d", "nb_seb", "nc_n2", "nc_n1"}}, {true, 8, {"pb_d", "pb_seb", "pc_n2", "pc_n1"}}};
  s.pins = {{"SI", true, 4, "INPUT"}, {"DATA", true, 6, "INPUT"}, {"SE", true, 2, "INPUT"}, {"Y", false, 4, "OUTPUT"}};
  return s;
}

// clkgate: NB = !(EN & CLK) in two fingers, GCLK = !NB in eight fingers (drive 8: a row of
// eight DETFF clock pins and the channel bus need sharp edges, or the scan chain's hold fails at
// ss).  Chain 1 (both rows): EN CLK CLK EN; chain 2 after a gap column: NB x 8.
MatrixSpec clkgate_spec() {
  const Coord wn = um(0.66), wp = um(1.00);
  MatrixSpec s;
  s.devices = {{"ne0", false, wn, "NB", "EN", "M0"}, {"nc0", false, wn, "M0", "CLK", "VGND"},
               {"nc1", false, wn, "VGND", "CLK", "M1"}, {"ne1", false, wn, "M1", "EN", "NB"},
               {"pe0", true, wp, "VPWR", "EN", "NB"}, {"pc0", true, wp, "NB", "CLK", "VPWR"},
               {"pc1", true, wp, "VPWR", "CLK", "NB"}, {"pe1", true, wp, "NB", "EN", "VPWR"}};
  std::vector<std::string> n, p;
  for (int k = 0; k < 8; ++k) {
    bool even = k % 2 == 0;  // fingers alternate their source side: VGND/VPWR, GCLK, VGND/VPWR, ...
    std::string nn = "gn" + std::to_string(k), pn = "gp" + std::to_string(k);
    s.devices.push_back({nn, false, wn, even ? "GCLK" : "VGND", "NB", even ? "VGND" : "GCLK"});
    s.devices.push_back({pn, true, wp, even ? "GCLK" : "VPWR", "NB", even ? "VPWR" : "GCLK"});
    n.push_back(nn);
    p.push_back(pn);
  }
  s.chains = {{false, 0, {"ne0", "nc0", "nc1", "ne1"}}, {true, 0, {"pe0", "pc0", "pc1", "pe1"}},
              {false, 10, n}, {true, 10, p}};
  s.pins = {{"EN", true, 4, "INPUT"}, {"CLK", true, 2, "INPUT"}, {"GCLK", false, 4, "OUTPUT"}};
  return s;
}

}  // namespace rudet::cells
