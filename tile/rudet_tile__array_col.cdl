* rudet_tile__array_col: one column (8 x 1) of the array generator, structural netlist written by hand from the circuit.
* Bit (r,c): a rudet_sl__mux2 (Y = SE ? SI : DATA) in front of a rudet_sl__detff_proposed.
*   mux: SI = the previous bit in the chain, DATA = DATA<c>, SE, Y = D<r>_<c>
*   detff: D = D<r>_<c>, CLK = GCLK<r>, Q = Q<r>_<c>
* Row r: a rudet_sl__clkgate, GCLK<r> = WE<r> & CLK.  Chain: SI -> (0,0) -> (0,1) -> ... ->
* (0,0) -> (1,0) -> ... -> (7,0) = SO.  Tap and filler slices carry no devices.
.subckt rudet_tile__array_col DATA0 WE0 WE1 WE2 WE3 WE4 WE5 WE6 WE7 SE CLK SI SO VGND VPWR
XG0 WE0 CLK GCLK0 VPWR VGND rudet_sl__clkgate
XM0_0 SI DATA0 SE D0_0 VPWR VGND rudet_sl__mux2
XF0_0 D0_0 GCLK0 Q0_0 VPWR VGND rudet_sl__detff_proposed
XG1 WE1 CLK GCLK1 VPWR VGND rudet_sl__clkgate
XM1_0 Q0_0 DATA0 SE D1_0 VPWR VGND rudet_sl__mux2
XF1_0 D1_0 GCLK1 Q1_0 VPWR VGND rudet_sl__detff_proposed
XG2 WE2 CLK GCLK2 VPWR VGND rudet_sl__clkgate
XM2_0 Q1_0 DATA0 SE D2_0 VPWR VGND rudet_sl__mux2
XF2_0 D2_0 GCLK2 Q2_0 VPWR VGND rudet_sl__detff_proposed
XG3 WE3 CLK GCLK3 VPWR VGND rudet_sl__clkgate
XM3_0 Q2_0 DATA0 SE D3_0 VPWR VGND rudet_sl__mux2
XF3_0 D3_0 GCLK3 Q3_0 VPWR VGND rudet_sl__detff_proposed
XG4 WE4 CLK GCLK4 VPWR VGND rudet_sl__clkgate
XM4_0 Q3_0 DATA0 SE D4_0 VPWR VGND rudet_sl__mux2
XF4_0 D4_0 GCLK4 Q4_0 VPWR VGND rudet_sl__detff_proposed
XG5 WE5 CLK GCLK5 VPWR VGND rudet_sl__clkgate
XM5_0 Q4_0 DATA0 SE D5_0 VPWR VGND rudet_sl__mux2
XF5_0 D5_0 GCLK5 Q5_0 VPWR VGND rudet_sl__detff_proposed
XG6 WE6 CLK GCLK6 VPWR VGND rudet_sl__clkgate
XM6_0 Q5_0 DATA0 SE D6_0 VPWR VGND rudet_sl__mux2
XF6_0 D6_0 GCLK6 Q6_0 VPWR VGND rudet_sl__detff_proposed
XG7 WE7 CLK GCLK7 VPWR VGND rudet_sl__clkgate
XM7_0 Q6_0 DATA0 SE D7_0 VPWR VGND rudet_sl__mux2
XF7_0 D7_0 GCLK7 SO VPWR VGND rudet_sl__detff_proposed
.ends
