* rudet_tile__monrow: monitor row, structural netlist written by hand from the circuit.
* D and CLK each pass an input buffer (a clock gate with EN tied to VPWR: GCLK = CLK, two
* inversions, drive 8) to the shared DB and CLKB of two timing monitors (the flip-flops under
* test); their outputs Q0, Q1 are read out, and ERR = ERR0 | ERR1.
.subckt rudet_tile__monrow D CLK ERR Q0 Q1 VGND VPWR
XBD VPWR D DB VPWR VGND rudet_sl__clkgate
XBC VPWR CLK CLKB VPWR VGND rudet_sl__clkgate
XM0 DB CLKB Q0 ERR0 VPWR VGND rudet_sl__detff_monitor
XM1 DB CLKB Q1 ERR1 VPWR VGND rudet_sl__detff_monitor
XOR ERR1 ERR0 ERR VPWR VGND rudet_sl__or2
.ends
