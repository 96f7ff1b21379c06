// rudet_sl__detff_khan: behavioural model.
// DETFF after Khan (paper Fig. 4): TG-sampled latches with PMOS feedback switches, TG output mux; Q = !X.
// Function: a double-edge-triggered D flip-flop. Q takes the value D had just before each
// rising AND each falling edge of CLK. Q is unknown (x) until the first clock edge.
// Transistor-level circuit: cells/rudet_sl__detff_khan/rudet_sl__detff_khan.cdl.
`timescale 1ns/1ps
`celldefine
module rudet_sl__detff_khan (
`ifdef USE_POWER_PINS
    inout  VPWR,
    inout  VGND,
`endif
    input  D,
    input  CLK,
    output reg Q
);
    always @(posedge CLK or negedge CLK)
        Q <= D;

    specify
        // PLACEHOLDER values (ns), not measured: characterisation of the extracted cell will
        // replace every specparam below.
        specparam tcq_rise = 0.1;   // CLK (either edge) -> Q rising
        specparam tcq_fall = 0.1;   // CLK (either edge) -> Q falling
        specparam tsu_r    = 0.05;  // D setup to rising CLK
        specparam th_r     = 0.05;  // D hold after rising CLK
        specparam tsu_f    = 0.05;  // D setup to falling CLK
        specparam th_f     = 0.05;  // D hold after falling CLK
        (posedge CLK => (Q +: D)) = (tcq_rise, tcq_fall);
        (negedge CLK => (Q +: D)) = (tcq_rise, tcq_fall);
        $setup(D, posedge CLK, tsu_r);
        $hold(posedge CLK, D, th_r);
        $setup(D, negedge CLK, tsu_f);
        $hold(negedge CLK, D, th_f);
    endspecify
endmodule
`endcelldefine
