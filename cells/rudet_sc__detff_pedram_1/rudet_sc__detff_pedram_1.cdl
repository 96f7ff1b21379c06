* rudet_sc__detff_pedram_1: Pedram's DETFF as a row cell (unithd site), written by hand from the
* circuit (the circuit of rudet_sl__detff_pedram, paper Fig. 5).  Row-form widths: n devices at most
* 0.56 um, p devices at most 0.91 um.  pmos bulk on VPB, nmos bulk on VNB.  20 transistors.
* Upper latch open while CLK=1: TG1 writes D on X1, INV1 gives Y1, the keeper pair gated by Y1 ties
* X1 to CLK (nmos) or CKB (pmos).  Lower latch the same on the other phase.  Output: a TG mux picks
* the holding latch onto X, then INV5.
.subckt rudet_sc__detff_pedram_1 D CLK Q VPWR VGND VPB VNB
XCKN CKB CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
XCKP CKB CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.91 l=0.15
XT1N X1 CLK D VNB sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
XT1P X1 CKB D VPB sky130_fd_pr__pfet_01v8 w=0.66 l=0.15
XI1N Y1 X1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
XI1P Y1 X1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.91 l=0.15
XMN1 X1 Y1 CLK VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 X1 Y1 CKB VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XT2N X2 CKB D VNB sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
XT2P X2 CLK D VPB sky130_fd_pr__pfet_01v8 w=0.66 l=0.15
XI2N Y2 X2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
XI2P Y2 X2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.91 l=0.15
XMN2 X2 Y2 CKB VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 X2 Y2 CLK VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* output mux: Y1 while CLK=0, Y2 while CLK=1
XO1N X CKB Y1 VNB sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
XO1P X CLK Y1 VPB sky130_fd_pr__pfet_01v8 w=0.66 l=0.15
XO2N X CLK Y2 VNB sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
XO2P X CKB Y2 VPB sky130_fd_pr__pfet_01v8 w=0.66 l=0.15
XI5N Q X VGND VNB sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
XI5P Q X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.91 l=0.15
.ends
