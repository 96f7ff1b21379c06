// rudet_sc__detff_monitor_1: behavioural model of the timing-monitor DETFF.
// Double-height row cell (unithddbl site) of the same circuit as rudet_sl__detff_monitor.
// Main flip-flop: the proposed DETFF. Q takes the value D had just before each rising AND each
// falling edge of CLK (x until the first edge).
// Window: the cell delays CLK by Td (three inverters) and forms P = CLK xor CKD, high for Td
// after every edge. A shadow latch is transparent while P is high, so it holds D(edge + Td).
// ERR = (Q != shadow) while P is low, forced 0 while P is high. D that changes within Td after
// an edge (a late arrival the main flop missed) raises ERR from edge + Td to the next edge.
// TD is the window length; flow/specify.py sets its default to the characterised window (the
// larger hold of the two edges at tt, char_tt_025C_1v80.csv).
// Transistor-level circuit: cells/rudet_sc__detff_monitor_1/rudet_sc__detff_monitor_1.cdl.
`timescale 1ns/1ps
`celldefine
module rudet_sc__detff_monitor_1 #(
    parameter real TD = 0.5795         // window length (ns): max(th_r, th_f) at tt, flow/specify.py
) (
`ifdef USE_POWER_PINS
    inout  VPWR,
    inout  VGND,
`endif
    input  D,
    input  CLK,
    output reg Q,
    output ERR
);
    // main double-edge flop
    always @(posedge CLK or negedge CLK)
        Q <= D;

    // delayed clock and window (inertial delay, as the inverter chain)
    wire ckd;
    assign #(TD) ckd = CLK;
    wire p = CLK ^ ckd;

    // shadow latch: transparent while the window is open, holds D(edge + TD) after it
    reg shadow;
    always @(p or D)
        if (p === 1'b1)
            shadow = D;

    assign ERR = (p === 1'b0) ? (Q !== shadow) : 1'b0;

    specify
        // Values (ns) written by flow/specify.py from char_tt_025C_1v80.csv: tt, 1.8 V, 25 C,
        // CLK slew 53.1 ps, Q load 3.43 fF (tables: the .lib files).
        specparam tcq_rise = 0.2609;   // CLK (either edge) -> Q rising
        specparam tcq_fall = 0.3005;   // CLK (either edge) -> Q falling
        specparam tsu_r    = 0.5865;   // D setup to rising CLK
        specparam th_r     = 0.5795;   // D hold after rising CLK (the shadow window: later D raises ERR)
        specparam tsu_f    = 0.3114;   // D setup to falling CLK
        specparam th_f     = 0.5162;   // D hold after falling CLK (the shadow window: later D raises ERR)
        specparam tce      = 0.9022;   // CLK -> ERR rising (late data flagged after the window)
        (posedge CLK => (Q +: D)) = (tcq_rise, tcq_fall);
        (negedge CLK => (Q +: D)) = (tcq_rise, tcq_fall);
        (CLK => ERR) = (tce, tce);
        $setup(D, posedge CLK, tsu_r);
        $hold(posedge CLK, D, th_r);
        $setup(D, negedge CLK, tsu_f);
        $hold(negedge CLK, D, th_f);
    endspecify
endmodule
`endcelldefine
