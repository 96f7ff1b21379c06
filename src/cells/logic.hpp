// Small logic slices the test tile needs, as gate-matrix descriptions.
#pragma once
#include "cells/matrix.hpp"
namespace rudet::cells {
// rudet_sl__nand2: Y = !(A & B).  A (the enable) enters on row 2, B on the data track (row 4),
// so a chain of slices can run through B while A is brought in from below.
MatrixSpec nand2_spec();
// rudet_sl__or2: X = A | B (nor2 + inverter); A on row 2, B on the data track; collects ERR flags.
MatrixSpec or2_spec();
// rudet_sl__tapsel: one stage of a tapped delay line with its tap select.
//   line:   A (data track, left) -> inverter -> Y (data track, right): the next stage's A
//   select: CO_B = CI_B & !(S & A)  (row 6 in, row 6 out): an active-low OR chain, so the last
//           stage's CO_B is the selected tap (inverted when that tap's A is low: see tile notes)
// S enters on row 2.  A chain of stages abuts through A/Y and CI_B/CO_B.
MatrixSpec tapsel_spec();
// rudet_sl__mux2: Y = SE ? SI : DATA (nand-nand, SE inverted inside).  SI on the data track
// (left, the scan chain), DATA on row 6, SE on row 2, Y on the data track (right).
MatrixSpec mux2_spec();
// rudet_sl__clkgate: GCLK = EN & CLK, output inverter with four fingers.  EN on the data track,
// CLK on row 2 (left), GCLK on the data track (right).  EN may change only while CLK is low.
MatrixSpec clkgate_spec();
}
