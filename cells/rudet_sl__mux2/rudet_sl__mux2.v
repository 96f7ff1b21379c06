// rudet_sl__mux2: gate-level model of the slice 2:1 mux (the array's scan mux).
// Function: Y = SE ? SI : DATA, built as the transistor circuit is: SEB = !SE,
// N1 = !(SI & SE), N2 = !(DATA & SEB), Y = !(N1 & N2).
// Transistor-level circuit: cells/rudet_sl__mux2/rudet_sl__mux2.cdl.
`timescale 1ns/1ps
`celldefine
module rudet_sl__mux2 (
`ifdef USE_POWER_PINS
    inout  VPWR,
    inout  VGND,
`endif
    input  SI,
    input  DATA,
    input  SE,
    output Y
);
    wire seb, n1, n2;
    not  (seb, SE);
    nand (n1, SI, SE);
    nand (n2, DATA, seb);
    nand (Y, n1, n2);
endmodule
`endcelldefine
