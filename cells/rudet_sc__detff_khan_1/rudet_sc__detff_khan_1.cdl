* rudet_sc__detff_khan_1: Khan's DETFF as a row cell (unithd site), written by hand from the circuit
* (the circuit of rudet_sl__detff_khan, paper Fig. 4).  Row-form widths: n devices at most 0.56 um,
* p devices at most 0.91 um.  pmos bulk on VPB, nmos bulk on VNB.  22 transistors.
* Upper path samples D while CLK=0 (TG1), drives X through TG2 while CLK=1; PMOS P1 closes its loop
* while CLK=1.  Lower path the opposite (TG3, TG4, P2).
.subckt rudet_sc__detff_khan_1 D CLK Q VPWR VGND VPB VNB
XCKN CKB CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
XCKP CKB CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.91 l=0.15
XT1N A1 CKB D VNB sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
XT1P A1 CLK D VPB sky130_fd_pr__pfet_01v8 w=0.66 l=0.15
XI1N B1 A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
XI1P B1 A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.91 l=0.15
XF1N C1 B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XF1P C1 B1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP1 A1 CKB C1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XT2N X CLK B1 VNB sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
XT2P X CKB B1 VPB sky130_fd_pr__pfet_01v8 w=0.66 l=0.15
XT3N A2 CLK D VNB sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
XT3P A2 CKB D VPB sky130_fd_pr__pfet_01v8 w=0.66 l=0.15
XI3N B2 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
XI3P B2 A2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.91 l=0.15
XF2N C2 B2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XF2P C2 B2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2 A2 CLK C2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XT4N X CKB B2 VNB sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
XT4P X CLK B2 VPB sky130_fd_pr__pfet_01v8 w=0.66 l=0.15
XI5N Q X VGND VNB sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
XI5P Q X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.91 l=0.15
.ends
