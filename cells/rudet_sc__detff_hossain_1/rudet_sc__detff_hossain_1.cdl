* rudet_sc__detff_hossain_1: Hossain's DETFF as a row cell (unithd site), written by hand from the circuit (the
* same circuit as rudet_sl__detff_hossain).  Row-form widths: n devices at most 0.56 um, p devices at
* most 0.91 um (the unithd rows).  pmos bulk on VPB, nmos bulk on VNB.
.subckt rudet_sc__detff_hossain_1 D CLK Q VPWR VGND VPB VNB
XCKN CKB CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
XCKP CKB CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.91 l=0.15
XMN1 A1 CKB D VNB sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
XI2N B1 A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
XI2P B1 A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XF1N C1 B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XF1P C1 B1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP1 A1 CKB C1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN3 X CLK B1 VNB sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
XMN2 A2 CLK D VNB sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
XI3N B2 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
XI3P B2 A2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XF2N C2 B2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XF2P C2 B2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP2 A2 CLK C2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN4 X CKB B2 VNB sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
XI5N Q X VGND VNB sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
XI5P Q X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
