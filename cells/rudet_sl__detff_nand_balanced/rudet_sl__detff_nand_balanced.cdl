* rudet_sl__detff_nand_balanced: written by hand from the circuit (src/cells/detff.cpp comment, notes.md).
* As detff_nand, with the clocked gates on CKD (balancing TG) instead of CLK.  34 transistors.
.subckt rudet_sl__detff_nand_balanced D CLK Q VPWR VGND
* clock inverter
XCKN CKB CLK VGND VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XCKP CKB CLK VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
* tie pair: TH high, TL low (each gate is the other's output)
XTIELO TL TH VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTIEHI TH TL VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* balancing TG, always on: CKD = CLK delayed by about one inverter, in step with CKB
XTGDN CKD TH CLK VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XTGDP CKD TL CLK VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
* latch A: open while CLK = 0 (input TG n=CKB), holds while CLK = 1 (feedback TG n=CKD)
XTGIAN A1 CKB D VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XTGIAP A1 CKD D VPWR sky130_fd_pr__pfet_01v8 w=0.66 l=0.15
XI1AN AB A1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI1AP AB A1 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XI2AN AF AB VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI2AP AF AB VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XTGFAN A1 CKD AF VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTGFAP A1 CKB AF VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* latch B: open while CLK = 1, holds while CLK = 0
XTGIBN B1 CKD D VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XTGIBP B1 CKB D VPWR sky130_fd_pr__pfet_01v8 w=0.66 l=0.15
XI1BN BB B1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI1BP BB B1 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XI2BN BF BB VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI2BP BF BB VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XTGFBN B1 CKB BF VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTGFBP B1 CKD BF VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* X = !(A1 & CKD): latch A while CLK = 1
XNXNA X A1 NXM VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XNXNB NXM CKD VGND VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XNXPA X A1 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.66 l=0.15
XNXPB X CKD VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.66 l=0.15
* Y = !(B1 & CKB): latch B while CLK = 0
XNYNA Y B1 NYM VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XNYNB NYM CKB VGND VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XNYPA Y B1 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.66 l=0.15
XNYPB Y CKB VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.66 l=0.15
* Q = !(X & Y)
XNQNA Q X NQM VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XNQNB NQM Y VGND VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XNQPA Q X VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XNQPB Q Y VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
