* rudet_sl__inv: slice inverter, written by hand from the circuit.
*   pmos W 1.0 (p row), nmos W 0.66 (n row), L 0.15; bodies on the rails via the slice taps.
.subckt rudet_sl__inv A Y VPWR VGND
XMP Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMN Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.66 l=0.15
.ends
