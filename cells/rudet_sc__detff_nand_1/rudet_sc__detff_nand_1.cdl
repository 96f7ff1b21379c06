* rudet_sc__detff_nand_1: the circuit of rudet_sl__detff_nand as a row cell (unithd site), written by hand from the circuit.
* Row-form widths: n devices at most 0.56 um, p devices at most 0.91 um; pmos bulk on VPB, nmos
* bulk on VNB.  30 transistors, as the slice.
* Two static latches and a NAND multiplexer Q = !(!(A1&CLK) & !(B1&CKB)).  30 transistors.
.subckt rudet_sc__detff_nand_1 D CLK Q VPWR VGND VPB VNB
* clock inverter
XCKN CKB CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
XCKP CKB CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.91 l=0.15
* latch A: open while CLK = 0 (input TG n=CKB), holds while CLK = 1 (feedback TG n=CLK)
XTGIAN A1 CKB D VNB sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
XTGIAP A1 CLK D VPB sky130_fd_pr__pfet_01v8 w=0.66 l=0.15
XI1AN AB A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI1AP AB A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XI2AN AF AB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI2AP AF AB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XTGFAN A1 CLK AF VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTGFAP A1 CKB AF VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* latch B: open while CLK = 1, holds while CLK = 0
XTGIBN B1 CLK D VNB sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
XTGIBP B1 CKB D VPB sky130_fd_pr__pfet_01v8 w=0.66 l=0.15
XI1BN BB B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI1BP BB B1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XI2BN BF BB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI2BP BF BB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XTGFBN B1 CKB BF VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTGFBP B1 CLK BF VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* X = !(A1 & CLK): latch A while CLK = 1
XNXNA X A1 NXM VNB sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
XNXNB NXM CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
XNXPA X A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.66 l=0.15
XNXPB X CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.66 l=0.15
* Y = !(B1 & CKB): latch B while CLK = 0
XNYNA Y B1 NYM VNB sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
XNYNB NYM CKB VGND VNB sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
XNYPA Y B1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.66 l=0.15
XNYPB Y CKB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.66 l=0.15
* Q = !(X & Y)
XNQNA Q X NQM VNB sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
XNQNB NQM Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
XNQPA Q X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.91 l=0.15
XNQPB Q Y VPWR VPB sky130_fd_pr__pfet_01v8 w=0.91 l=0.15
.ends
