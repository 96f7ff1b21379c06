* rudet_tile__monrow: monitor row, structural netlist written by hand from the circuit.
* Two timing monitors (the flip-flops under test) on the shared D and CLK; their outputs Q0, Q1
* are read out, and ERR = ERR0 | ERR1.
.subckt rudet_tile__monrow D CLK ERR Q0 Q1 VGND VPWR
XM0 D CLK Q0 ERR0 VPWR VGND rudet_sl__detff_monitor
XM1 D CLK Q1 ERR1 VPWR VGND rudet_sl__detff_monitor
XOR ERR1 ERR0 ERR VPWR VGND rudet_sl__or2
.ends
