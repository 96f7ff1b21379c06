* rudet_sl__detff_proposed: the paper's proposed DETFF (Fig. 6), written by hand from the circuit.
* Upper path: NMOS MN1 samples D while CLK=0, TG1 drives X while CLK=1, PMOS P1 closes the loop
* while CLK=1.  Lower path the opposite (MN2, TG2, P2).  20 transistors.
.subckt rudet_sl__detff_proposed D CLK Q VPWR VGND
XCKN CKB CLK VGND VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XCKP CKB CLK VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMN1 A1 CKB D VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XI1N B1 A1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XI1P B1 A1 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XF1N C1 B1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XF1P C1 B1 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP1 A1 CKB C1 VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XTG1N X CLK B1 VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XTG1P X CKB B1 VPWR sky130_fd_pr__pfet_01v8 w=0.66 l=0.15
XMN2 A2 CLK D VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XI3N B2 A2 VGND VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XI3P B2 A2 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XF2N C2 B2 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XF2P C2 B2 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2 A2 CLK C2 VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XTG2N X CKB B2 VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XTG2P X CLK B2 VPWR sky130_fd_pr__pfet_01v8 w=0.66 l=0.15
XI5N Q X VGND VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XI5P Q X VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
