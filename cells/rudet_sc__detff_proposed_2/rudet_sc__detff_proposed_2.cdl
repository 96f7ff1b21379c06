* rudet_sc__detff_proposed_2: the proposed DETFF with drive 2 as a row cell (unithd site), written by hand from the circuit (the
* same circuit as rudet_sl__detff_proposed).  Row-form widths: n devices at most 0.56 um, p devices at
* most 0.91 um (the unithd rows); the n halves
* of I1 and I3 (after the NMOS pass switches) are two fingers each (1.12 um against p 0.42), so the
* degraded high (VDD - Vtn) flips them within the 250 MHz double-edge bench at ss.  pmos bulk on VPB, nmos bulk on VNB.
.subckt rudet_sc__detff_proposed_2 D CLK Q VPWR VGND VPB VNB
XCKN CKB CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
XCKP CKB CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.91 l=0.15
XMN1 A1 CKB D VNB sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
XI1N B1 A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
XI1NB B1 A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
XI1P B1 A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XF1N C1 B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XF1P C1 B1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP1 A1 CKB C1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XTG1N X CLK B1 VNB sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
XTG1P X CKB B1 VPB sky130_fd_pr__pfet_01v8 w=0.66 l=0.15
XMN2 A2 CLK D VNB sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
XI3N B2 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
XI3NB B2 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
XI3P B2 A2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XF2N C2 B2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XF2P C2 B2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2 A2 CLK C2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XTG2N X CKB B2 VNB sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
XTG2P X CLK B2 VPB sky130_fd_pr__pfet_01v8 w=0.66 l=0.15
XI5N Q X VGND VNB sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
XI5P Q X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.91 l=0.15
* drive 2: a second output-inverter finger in parallel
XI5NB Q X VGND VNB sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
XI5PB Q X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.91 l=0.15
.ends
