* rudet_sl__detff_hossain: DETFF after Hossain (paper Fig. 2), written by hand from the circuit.
* Upper path samples D while CLK=0 (MN1), holds while CLK=1 and drives X through MN3.
* Lower path samples while CLK=1 (MN2), drives X through MN4 while CLK=0.
* Each loop: forward inverter, feedback inverter, PMOS switch clocked to close the loop while holding.
* 18 transistors.
.subckt rudet_sl__detff_hossain D CLK Q VPWR VGND
* clock complement
XCKN CKB CLK VGND VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XCKP CKB CLK VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
* upper path
XMN1 A1 CKB D VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XI2N B1 A1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XI2P B1 A1 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XF1N C1 B1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XF1P C1 B1 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP1 A1 CKB C1 VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN3 X CLK B1 VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
* lower path
XMN2 A2 CLK D VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XI3N B2 A2 VGND VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XI3P B2 A2 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XF2N C2 B2 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XF2P C2 B2 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP2 A2 CLK C2 VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN4 X CKB B2 VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
* output inverter (skewed: X rises only to VDD - Vtn)
XI5N Q X VGND VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XI5P Q X VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
