* rudet_sl__detff_khan: DETFF after Imran A. Khan (paper Fig. 4), written by hand from the circuit.
* Upper path samples D while CLK=0 (TG1), drives X through TG2 while CLK=1; PMOS P1 closes its
* loop while CLK=1.  Lower path the opposite (TG3, TG4, P2).  22 transistors.
.subckt rudet_sl__detff_khan D CLK Q VPWR VGND
XCKN CKB CLK VGND VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XCKP CKB CLK VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XT1N A1 CKB D VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XT1P A1 CLK D VPWR sky130_fd_pr__pfet_01v8 w=0.66 l=0.15
XI1N B1 A1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XI1P B1 A1 VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XF1N C1 B1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XF1P C1 B1 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP1 A1 CKB C1 VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XT2N X CLK B1 VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XT2P X CKB B1 VPWR sky130_fd_pr__pfet_01v8 w=0.66 l=0.15
XT3N A2 CLK D VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XT3P A2 CKB D VPWR sky130_fd_pr__pfet_01v8 w=0.66 l=0.15
XI3N B2 A2 VGND VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XI3P B2 A2 VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XF2N C2 B2 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XF2P C2 B2 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2 A2 CLK C2 VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XT4N X CKB B2 VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XT4P X CLK B2 VPWR sky130_fd_pr__pfet_01v8 w=0.66 l=0.15
XI5N Q X VGND VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XI5P Q X VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
