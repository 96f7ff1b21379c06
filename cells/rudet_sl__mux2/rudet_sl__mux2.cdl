* rudet_sl__mux2: 2:1 mux (the array's scan mux), written by hand from the circuit.
*   SEB = !SE; N1 = !(SI & SE); N2 = !(DATA & SEB); Y = !(N1 & N2) = SE ? SI : DATA.
*   All nmos W 0.66, pmos W 1.0, L 0.15.
.subckt rudet_sl__mux2 SI DATA SE Y VPWR VGND
XIN SEB SE VGND VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XIP SEB SE VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XNASE MA SE VGND VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XNASI N1 SI MA VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XPASE N1 SE VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XPASI N1 SI VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XNBD N2 DATA MB VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XNBS MB SEB VGND VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XPBD N2 DATA VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XPBS N2 SEB VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XNC2 MC N2 VGND VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XNC1 Y N1 MC VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XPC2 Y N2 VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XPC1 Y N1 VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
