* rudet_sl__clkgate: clock gate, written by hand from the circuit.
*   NB = !(EN & CLK); GCLK = !NB, the inverter in four fingers (nmos 4 x 0.66, pmos 4 x 1.0).
*   All devices L 0.15.
.subckt rudet_sl__clkgate EN CLK GCLK VPWR VGND
XNE NB EN M VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XNC M CLK VGND VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XPE NB EN VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XPC NB CLK VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XGN0 GCLK NB VGND VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XGN1 GCLK NB VGND VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XGN2 GCLK NB VGND VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XGN3 GCLK NB VGND VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
XGP0 GCLK NB VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XGP1 GCLK NB VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XGP2 GCLK NB VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XGP3 GCLK NB VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
