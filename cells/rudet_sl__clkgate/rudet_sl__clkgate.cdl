* rudet_sl__clkgate: clock gate, written by hand from the circuit.
*   NB = !(EN & CLK) in two fingers (nmos stacks EN-CLK twice, pmos two EN and two CLK in parallel);
*   GCLK = !NB, the inverter in eight fingers (nmos 8 x 0.66, pmos 8 x 1.0).  All devices L 0.15.
.subckt rudet_sl__clkgate EN CLK GCLK VPWR VGND
XNE0 NB EN M0 VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XNC0 M0 CLK VGND VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XNE1 NB EN M1 VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XNC1 M1 CLK VGND VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XPE0 NB EN VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XPE1 NB EN VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XPC0 NB CLK VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XPC1 NB CLK VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XGN0 GCLK NB VGND VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XGN1 GCLK NB VGND VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XGN2 GCLK NB VGND VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XGN3 GCLK NB VGND VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XGN4 GCLK NB VGND VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XGN5 GCLK NB VGND VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XGN6 GCLK NB VGND VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XGN7 GCLK NB VGND VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XGP0 GCLK NB VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XGP1 GCLK NB VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XGP2 GCLK NB VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XGP3 GCLK NB VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XGP4 GCLK NB VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XGP5 GCLK NB VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XGP6 GCLK NB VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XGP7 GCLK NB VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
