* rudet_sl__nand2: slice nand2, written by hand from the circuit.
*   Y = !(A & B); series nmos W 0.66 (A next to Y), parallel pmos W 1.0, L 0.15.
.subckt rudet_sl__nand2 A B Y VPWR VGND
XNA Y A M VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XNB M B VGND VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XPA Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XPB Y B VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
