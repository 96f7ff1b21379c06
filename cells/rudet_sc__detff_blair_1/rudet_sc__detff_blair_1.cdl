* rudet_sc__detff_blair_1: Blair's DETFF as a row cell (unithd site), written by hand from the circuit
* (the circuit of rudet_sl__detff_blair, paper Fig. 3).  Row-form widths: n devices at most 0.56 um,
* p devices at most 0.91 um.  pmos bulk on VPB, nmos bulk on VNB.  24 transistors.
* Upper path samples D while CLK=1 (TG1), drives X through TG3 while CLK=0; lower path the opposite.
.subckt rudet_sc__detff_blair_1 D CLK Q VPWR VGND VPB VNB
XCKN CKB CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
XCKP CKB CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.91 l=0.15
* TG1: D - A1, on while CLK=1
XT1N A1 CLK D VNB sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
XT1P A1 CKB D VPB sky130_fd_pr__pfet_01v8 w=0.66 l=0.15
XI2N B1 A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
XI2P B1 A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.91 l=0.15
XF1N C1 B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XF1P C1 B1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* feedback TG: C1 - A1, on while CLK=0
XTF1N A1 CKB C1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTF1P A1 CLK C1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* TG3: B1 - X, on while CLK=0
XT3N X CKB B1 VNB sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
XT3P X CLK B1 VPB sky130_fd_pr__pfet_01v8 w=0.66 l=0.15
* TG2: D - A2, on while CLK=0
XT2N A2 CKB D VNB sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
XT2P A2 CLK D VPB sky130_fd_pr__pfet_01v8 w=0.66 l=0.15
XI4N B2 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
XI4P B2 A2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.91 l=0.15
XF2N C2 B2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XF2P C2 B2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* feedback TG: C2 - A2, on while CLK=1
XTF2N A2 CLK C2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTF2P A2 CKB C2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* TG4: B2 - X, on while CLK=1
XT4N X CLK B2 VNB sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
XT4P X CKB B2 VPB sky130_fd_pr__pfet_01v8 w=0.66 l=0.15
XI5N Q X VGND VNB sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
XI5P Q X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.91 l=0.15
.ends
