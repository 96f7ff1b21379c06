// rudet_sl__clkgate: gate-level model of the slice clock gate (the array's per-row write clock).
// Function: GCLK = EN & CLK, as the transistor circuit is: NB = !(EN & CLK), GCLK = !NB.
// EN may change only while CLK is low (otherwise GCLK gets an edge of its own).
// Transistor-level circuit: cells/rudet_sl__clkgate/rudet_sl__clkgate.cdl.
`timescale 1ns/1ps
`celldefine
module rudet_sl__clkgate (
`ifdef USE_POWER_PINS
    inout  VPWR,
    inout  VGND,
`endif
    input  EN,
    input  CLK,
    output GCLK
);
    wire nb;
    nand (nb, EN, CLK);
    not  (GCLK, nb);
endmodule
`endcelldefine
