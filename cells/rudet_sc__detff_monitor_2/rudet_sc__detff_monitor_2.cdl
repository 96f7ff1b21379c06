* rudet_sc__detff_monitor_2: the timing monitor with drive 2 as a double-height row cell (unithddbl site), written
* by hand from the circuit (the same circuit as rudet_sl__detff_monitor; see that cell's CDL and notes).
* Row-form widths: n devices at most 0.56 um, p devices at most 0.91 um (the unithd rows); as in the
* proposed row cells the n halves of I1 and I3 (after the NMOS pass switches) are two fingers each.
* Main DETFF: D, CLK -> Q (X = !Q, CKB = !CLK).  Window: CKD = CKB after five inverters, CKDB = !CKD;
* P = CLK xor CKD (TG mux) is high for Td after every edge; PB = !P, PP = !PB.  Shadow latch open while
* PP = 1: SB = !D(edge + Td).  EN = aoi22(Q, S1, QB, SB) = !(Q xor SB); ERR = PB and EN.
* 68 transistors.  The cell has well and substrate taps of its own (a p-tap on each VGND
* rail, n-taps on VPWR), so the bodies are VPWR and VGND and, like the kit's tap cell, it has no VPB / VNB pins.
.subckt rudet_sc__detff_monitor_2 D CLK Q ERR VPWR VGND
* --- main DETFF (proposed) ---
XCKN CKB CLK VGND VGND sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
XCKP CKB CLK VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.91 l=0.15
XMN1 A1 CKB D VGND sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
XI1N B1 A1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
XI1NB B1 A1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
XI1P B1 A1 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XF1N C1 B1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XF1P C1 B1 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP1 A1 CKB C1 VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XTG1N X CLK B1 VGND sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
XTG1P X CKB B1 VPWR sky130_fd_pr__pfet_01v8 w=0.66 l=0.15
XMN2 A2 CLK D VGND sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
XI3N B2 A2 VGND VGND sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
XI3NB B2 A2 VGND VGND sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
XI3P B2 A2 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XF2N C2 B2 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XF2P C2 B2 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2 A2 CLK C2 VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XTG2N X CKB B2 VGND sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
XTG2P X CLK B2 VPWR sky130_fd_pr__pfet_01v8 w=0.66 l=0.15
XI5N Q X VGND VGND sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
* drive 2: a second output-inverter finger in parallel
XI5NB Q X VGND VGND sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
XI5P Q X VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.91 l=0.15
* drive 2: a second output-inverter finger in parallel
XI5PB Q X VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.91 l=0.15
* --- delay line: CKD = CLK after six inverters, CKDB = !CKD ---
XD1N N1 CKB VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XD1P N1 CKB VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XD2N N2 N1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XD2P N2 N1 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XD3N N3 N2 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XD3P N3 N2 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XD4N N4 N3 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XD4P N4 N3 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XD5N CKD N4 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XD5P CKD N4 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XD6N CKDB CKD VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XD6P CKDB CKD VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* --- window P = CLK xor CKD (mux), PB = !P, PP = !PB ---
XP0N P CKB CKD VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0P P CLK CKD VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP1N P CLK CKDB VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1P P CKB CKDB VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPBN PB P VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPBP PB P VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPPN PP PB VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPPP PP PB VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* --- shadow latch ---
XSN S1 PP D VGND sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
XSP S1 PB D VPWR sky130_fd_pr__pfet_01v8 w=0.66 l=0.15
XSIN SB S1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
XSIP SB S1 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.91 l=0.15
XSFN SF SB VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSFP SF SB VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XSTN S1 PB SF VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSTP S1 PP SF VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* --- compare with static gates: QB = !Q; EN = aoi22(Q, S1, QB, SB) = !(Q xor SB) ---
XQBN QB Q VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XQBP QB Q VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XA1N EN Q M1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XA2N M1 S1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XA3N M2 SB VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XA4N EN QB M2 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XA1P M3 Q VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XA2P M3 S1 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XA3P EN SB M3 VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XA4P EN QB M3 VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* --- ERR = PB and EN: nand2 then inverter ---
XNAN ERRB PB M4 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNBN M4 EN VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNAP ERRB PB VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNBP ERRB EN VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XEIN ERR ERRB VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XEIP ERR ERRB VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
