* rudet_sl__detff_pedram: DETFF after Pedram (paper Fig. 5), written by hand from the circuit.
* Upper latch open while CLK=1: TG1 writes D on X1; INV1 gives Y1; the keeper pair gated by Y1
* ties X1 to CLK (nmos, low while holding) or CKB (pmos, high while holding): the stored data
* steers the clock into the feedback.  Lower latch the same on the other phase.
* Output: TG mux selects the holding latch onto X, then INV5.  20 transistors.
.subckt rudet_sl__detff_pedram D CLK Q VPWR VGND
XCKN CKB CLK VGND VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XCKP CKB CLK VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XT1N X1 CLK D VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XT1P X1 CKB D VPWR sky130_fd_pr__pfet_01v8 w=0.66 l=0.15
XI1N Y1 X1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XI1P Y1 X1 VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMN1 X1 Y1 CLK VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 X1 Y1 CKB VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XT2N X2 CKB D VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XT2P X2 CLK D VPWR sky130_fd_pr__pfet_01v8 w=0.66 l=0.15
XI2N Y2 X2 VGND VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XI2P Y2 X2 VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMN2 X2 Y2 CKB VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 X2 Y2 CLK VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* output mux: Y1 while CLK=0, Y2 while CLK=1
XO1N X CKB Y1 VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XO1P X CLK Y1 VPWR sky130_fd_pr__pfet_01v8 w=0.66 l=0.15
XO2N X CLK Y2 VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XO2P X CKB Y2 VPWR sky130_fd_pr__pfet_01v8 w=0.66 l=0.15
XI5N Q X VGND VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XI5P Q X VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
