* rudet_tile__ring: ring oscillator, structural netlist written by hand from the circuit.
* 41 stages: nand2 (A = EN, B = FB) then 40 slice inverters R1 .. R40; FB = the last node.
* FB also feeds four slice inverters (the buffered tap) to OUT.  Tap and filler slices carry
* no devices and are not listed.  Cells: cells/<cell>/<cell>.cdl (added by flow/signoff_part.sh).
.subckt rudet_tile__ring EN OUT VGND VPWR
XNAND EN FB N1 VPWR VGND rudet_sl__nand2
XR1 N1 N2 VPWR VGND rudet_sl__inv
XR2 N2 N3 VPWR VGND rudet_sl__inv
XR3 N3 N4 VPWR VGND rudet_sl__inv
XR4 N4 N5 VPWR VGND rudet_sl__inv
XR5 N5 N6 VPWR VGND rudet_sl__inv
XR6 N6 N7 VPWR VGND rudet_sl__inv
XR7 N7 N8 VPWR VGND rudet_sl__inv
XR8 N8 N9 VPWR VGND rudet_sl__inv
XR9 N9 N10 VPWR VGND rudet_sl__inv
XR10 N10 N11 VPWR VGND rudet_sl__inv
XR11 N11 N12 VPWR VGND rudet_sl__inv
XR12 N12 N13 VPWR VGND rudet_sl__inv
XR13 N13 N14 VPWR VGND rudet_sl__inv
XR14 N14 N15 VPWR VGND rudet_sl__inv
XR15 N15 N16 VPWR VGND rudet_sl__inv
XR16 N16 N17 VPWR VGND rudet_sl__inv
XR17 N17 N18 VPWR VGND rudet_sl__inv
XR18 N18 N19 VPWR VGND rudet_sl__inv
XR19 N19 N20 VPWR VGND rudet_sl__inv
XR20 N20 N21 VPWR VGND rudet_sl__inv
XR21 N21 N22 VPWR VGND rudet_sl__inv
XR22 N22 N23 VPWR VGND rudet_sl__inv
XR23 N23 N24 VPWR VGND rudet_sl__inv
XR24 N24 N25 VPWR VGND rudet_sl__inv
XR25 N25 N26 VPWR VGND rudet_sl__inv
XR26 N26 N27 VPWR VGND rudet_sl__inv
XR27 N27 N28 VPWR VGND rudet_sl__inv
XR28 N28 N29 VPWR VGND rudet_sl__inv
XR29 N29 N30 VPWR VGND rudet_sl__inv
XR30 N30 N31 VPWR VGND rudet_sl__inv
XR31 N31 N32 VPWR VGND rudet_sl__inv
XR32 N32 N33 VPWR VGND rudet_sl__inv
XR33 N33 N34 VPWR VGND rudet_sl__inv
XR34 N34 N35 VPWR VGND rudet_sl__inv
XR35 N35 N36 VPWR VGND rudet_sl__inv
XR36 N36 N37 VPWR VGND rudet_sl__inv
XR37 N37 N38 VPWR VGND rudet_sl__inv
XR38 N38 N39 VPWR VGND rudet_sl__inv
XR39 N39 N40 VPWR VGND rudet_sl__inv
XR40 N40 FB VPWR VGND rudet_sl__inv
XB1 FB T1 VPWR VGND rudet_sl__inv
XB2 T1 T2 VPWR VGND rudet_sl__inv
XB3 T2 T3 VPWR VGND rudet_sl__inv
XB4 T3 OUT VPWR VGND rudet_sl__inv
.ends
