* rudet_sc__detff_celement_balanced_1: the circuit of rudet_sl__detff_celement_balanced as a row cell (unithd site), written by hand from the circuit.
* Row-form widths: n devices at most 0.56 um, p devices at most 0.91 um; pmos bulk on VPB, nmos
* bulk on VNB.  34 transistors, as the slice.
* As detff_celement, with the clocked gates on CKD (balancing TG) instead of CLK.  34 transistors.
.subckt rudet_sc__detff_celement_balanced_1 D CLK Q VPWR VGND VPB VNB
* clock inverter
XCKN CKB CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
XCKP CKB CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.91 l=0.15
* tie pair: TH high, TL low (each gate is the other's output)
XTIELO TL TH VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTIEHI TH TL VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* balancing TG, always on: CKD = CLK delayed by about one inverter, in step with CKB
XTGDN CKD TH CLK VNB sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
XTGDP CKD TL CLK VPB sky130_fd_pr__pfet_01v8 w=0.91 l=0.15
* latch A: open while CLK = 0 (input TG n=CKB), holds while CLK = 1 (feedback TG n=CKD)
XTGIAN A1 CKB D VNB sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
XTGIAP A1 CKD D VPB sky130_fd_pr__pfet_01v8 w=0.66 l=0.15
XI1AN AB A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI1AP AB A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XI2AN AF AB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI2AP AF AB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XTGFAN A1 CKD AF VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTGFAP A1 CKB AF VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* latch B: open while CLK = 1, holds while CLK = 0
XTGIBN B1 CKD D VNB sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
XTGIBP B1 CKB D VPB sky130_fd_pr__pfet_01v8 w=0.66 l=0.15
XI1BN BB B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI1BP BB B1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XI2BN BF BB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI2BP BF BB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XTGFBN B1 CKB BF VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTGFBP B1 CKD BF VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* C-element: N = !C(A1, B1)
XCNA N A1 MN VNB sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
XCNB MN B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
XCPA N A1 MP VPB sky130_fd_pr__pfet_01v8 w=0.91 l=0.15
XCPB MP B1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.91 l=0.15
* conditional keeper: N pulled low by Q & (A1 | B1), high by !Q & (!A1 | !B1)
XKNQ N Q KN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XKNA KN A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XKNB KN B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XKPQ N Q KP VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XKPA KP A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XKPB KP B1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* output inverter
XON Q N VGND VNB sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
XOP Q N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.91 l=0.15
.ends
