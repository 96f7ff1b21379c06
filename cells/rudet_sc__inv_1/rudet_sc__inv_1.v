// rudet_sc__inv_1: behavioural model of the row-cell inverter, Y = !A.
// Transistor-level circuit: cells/rudet_sc__inv_1/rudet_sc__inv_1.cdl.  Timing: the Liberty views
// (cells/rudet_sc__inv_1/rudet_sc__inv_1__<corner>.lib, from spice/charinv.py).
`timescale 1ns/1ps
`celldefine
module rudet_sc__inv_1 (
`ifdef USE_POWER_PINS
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB,
`endif
    input  A,
    output Y
);
    assign Y = ~A;
endmodule
`endcelldefine
