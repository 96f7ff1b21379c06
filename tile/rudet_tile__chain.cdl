* rudet_tile__chain: delay chain of 12 slice inverters, structural netlist written by hand.
.subckt rudet_tile__chain IN OUT VGND VPWR
XC1 IN C1 VPWR VGND rudet_sl__inv
XC2 C1 C2 VPWR VGND rudet_sl__inv
XC3 C2 C3 VPWR VGND rudet_sl__inv
XC4 C3 C4 VPWR VGND rudet_sl__inv
XC5 C4 C5 VPWR VGND rudet_sl__inv
XC6 C5 C6 VPWR VGND rudet_sl__inv
XC7 C6 C7 VPWR VGND rudet_sl__inv
XC8 C7 C8 VPWR VGND rudet_sl__inv
XC9 C8 C9 VPWR VGND rudet_sl__inv
XC10 C9 C10 VPWR VGND rudet_sl__inv
XC11 C10 C11 VPWR VGND rudet_sl__inv
XC12 C11 OUT VPWR VGND rudet_sl__inv
.ends
