* rudet_sl__detff_blair: DETFF after Blair (paper Fig. 3), written by hand from the circuit.
* Upper path samples D while CLK=1 (TG1), holds and drives X through TG3 while CLK=0.
* Lower path samples while CLK=0 (TG2), drives X through TG4 while CLK=1.
* Each loop: forward inverter, feedback inverter and a feedback TG.  24 transistors.
.subckt rudet_sl__detff_blair D CLK Q VPWR VGND
XCKN CKB CLK VGND VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XCKP CKB CLK VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
* TG1: D - A1, on while CLK=1
XT1N A1 CLK D VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XT1P A1 CKB D VPWR sky130_fd_pr__pfet_01v8 w=0.66 l=0.15
XI2N B1 A1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XI2P B1 A1 VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XF1N C1 B1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XF1P C1 B1 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* feedback TG: C1 - A1, on while CLK=0
XTF1N A1 CKB C1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTF1P A1 CLK C1 VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* TG3: B1 - X, on while CLK=0
XT3N X CKB B1 VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XT3P X CLK B1 VPWR sky130_fd_pr__pfet_01v8 w=0.66 l=0.15
* TG2: D - A2, on while CLK=0
XT2N A2 CKB D VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XT2P A2 CLK D VPWR sky130_fd_pr__pfet_01v8 w=0.66 l=0.15
XI4N B2 A2 VGND VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XI4P B2 A2 VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XF2N C2 B2 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XF2P C2 B2 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XTF2N A2 CLK C2 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTF2P A2 CKB C2 VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* TG4: B2 - X, on while CLK=1
XT4N X CLK B2 VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XT4P X CKB B2 VPWR sky130_fd_pr__pfet_01v8 w=0.66 l=0.15
XI5N Q X VGND VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XI5P Q X VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
