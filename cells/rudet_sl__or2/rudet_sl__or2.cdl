* rudet_sl__or2: slice or2, written by hand from the circuit.
*   NX = !(A | B): parallel nmos W 0.66, series pmos W 1.0 (A next to VPWR); X = !NX.
.subckt rudet_sl__or2 A B X VPWR VGND
XNA NX A VGND VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XNB NX B VGND VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XPA M A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XPB NX B M VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XXN X NX VGND VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XXP X NX VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
