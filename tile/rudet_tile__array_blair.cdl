* rudet_tile__array_blair: the 8 x 8 DETFF array with rudet_sl__detff_blair as its flip-flop (an array
* option, docs/tile.md), structural netlist written by hand from the circuit.
* Bit (r,c): a rudet_sl__mux2 (Y = SE ? SI : DATA) in front of a rudet_sl__detff_blair.
*   mux: SI = the previous bit in the chain, DATA = DATA<c>, SE, Y = D<r>_<c>
*   detff: D = D<r>_<c>, CLK = GCLK<r>, Q = Q<r>_<c>
* Row r: a rudet_sl__clkgate, GCLK<r> = WE<r> & CLK.  Chain: SI -> (0,0) -> (0,1) -> ... ->
* (0,7) -> (1,0) -> ... -> (7,7) = SO.  Tap and filler slices carry no devices.
.subckt rudet_tile__array_blair DATA0 DATA1 DATA2 DATA3 DATA4 DATA5 DATA6 DATA7 WE0 WE1 WE2 WE3 WE4 WE5 WE6 WE7 SE CLK SI SO VGND VPWR
XG0 WE0 CLK GCLK0 VPWR VGND rudet_sl__clkgate
XM0_0 SI DATA0 SE D0_0 VPWR VGND rudet_sl__mux2
XF0_0 D0_0 GCLK0 Q0_0 VPWR VGND rudet_sl__detff_blair
XM0_1 Q0_0 DATA1 SE D0_1 VPWR VGND rudet_sl__mux2
XF0_1 D0_1 GCLK0 Q0_1 VPWR VGND rudet_sl__detff_blair
XM0_2 Q0_1 DATA2 SE D0_2 VPWR VGND rudet_sl__mux2
XF0_2 D0_2 GCLK0 Q0_2 VPWR VGND rudet_sl__detff_blair
XM0_3 Q0_2 DATA3 SE D0_3 VPWR VGND rudet_sl__mux2
XF0_3 D0_3 GCLK0 Q0_3 VPWR VGND rudet_sl__detff_blair
XM0_4 Q0_3 DATA4 SE D0_4 VPWR VGND rudet_sl__mux2
XF0_4 D0_4 GCLK0 Q0_4 VPWR VGND rudet_sl__detff_blair
XM0_5 Q0_4 DATA5 SE D0_5 VPWR VGND rudet_sl__mux2
XF0_5 D0_5 GCLK0 Q0_5 VPWR VGND rudet_sl__detff_blair
XM0_6 Q0_5 DATA6 SE D0_6 VPWR VGND rudet_sl__mux2
XF0_6 D0_6 GCLK0 Q0_6 VPWR VGND rudet_sl__detff_blair
XM0_7 Q0_6 DATA7 SE D0_7 VPWR VGND rudet_sl__mux2
XF0_7 D0_7 GCLK0 Q0_7 VPWR VGND rudet_sl__detff_blair
XG1 WE1 CLK GCLK1 VPWR VGND rudet_sl__clkgate
XM1_0 Q0_7 DATA0 SE D1_0 VPWR VGND rudet_sl__mux2
XF1_0 D1_0 GCLK1 Q1_0 VPWR VGND rudet_sl__detff_blair
XM1_1 Q1_0 DATA1 SE D1_1 VPWR VGND rudet_sl__mux2
XF1_1 D1_1 GCLK1 Q1_1 VPWR VGND rudet_sl__detff_blair
XM1_2 Q1_1 DATA2 SE D1_2 VPWR VGND rudet_sl__mux2
XF1_2 D1_2 GCLK1 Q1_2 VPWR VGND rudet_sl__detff_blair
XM1_3 Q1_2 DATA3 SE D1_3 VPWR VGND rudet_sl__mux2
XF1_3 D1_3 GCLK1 Q1_3 VPWR VGND rudet_sl__detff_blair
XM1_4 Q1_3 DATA4 SE D1_4 VPWR VGND rudet_sl__mux2
XF1_4 D1_4 GCLK1 Q1_4 VPWR VGND rudet_sl__detff_blair
XM1_5 Q1_4 DATA5 SE D1_5 VPWR VGND rudet_sl__mux2
XF1_5 D1_5 GCLK1 Q1_5 VPWR VGND rudet_sl__detff_blair
XM1_6 Q1_5 DATA6 SE D1_6 VPWR VGND rudet_sl__mux2
XF1_6 D1_6 GCLK1 Q1_6 VPWR VGND rudet_sl__detff_blair
XM1_7 Q1_6 DATA7 SE D1_7 VPWR VGND rudet_sl__mux2
XF1_7 D1_7 GCLK1 Q1_7 VPWR VGND rudet_sl__detff_blair
XG2 WE2 CLK GCLK2 VPWR VGND rudet_sl__clkgate
XM2_0 Q1_7 DATA0 SE D2_0 VPWR VGND rudet_sl__mux2
XF2_0 D2_0 GCLK2 Q2_0 VPWR VGND rudet_sl__detff_blair
XM2_1 Q2_0 DATA1 SE D2_1 VPWR VGND rudet_sl__mux2
XF2_1 D2_1 GCLK2 Q2_1 VPWR VGND rudet_sl__detff_blair
XM2_2 Q2_1 DATA2 SE D2_2 VPWR VGND rudet_sl__mux2
XF2_2 D2_2 GCLK2 Q2_2 VPWR VGND rudet_sl__detff_blair
XM2_3 Q2_2 DATA3 SE D2_3 VPWR VGND rudet_sl__mux2
XF2_3 D2_3 GCLK2 Q2_3 VPWR VGND rudet_sl__detff_blair
XM2_4 Q2_3 DATA4 SE D2_4 VPWR VGND rudet_sl__mux2
XF2_4 D2_4 GCLK2 Q2_4 VPWR VGND rudet_sl__detff_blair
XM2_5 Q2_4 DATA5 SE D2_5 VPWR VGND rudet_sl__mux2
XF2_5 D2_5 GCLK2 Q2_5 VPWR VGND rudet_sl__detff_blair
XM2_6 Q2_5 DATA6 SE D2_6 VPWR VGND rudet_sl__mux2
XF2_6 D2_6 GCLK2 Q2_6 VPWR VGND rudet_sl__detff_blair
XM2_7 Q2_6 DATA7 SE D2_7 VPWR VGND rudet_sl__mux2
XF2_7 D2_7 GCLK2 Q2_7 VPWR VGND rudet_sl__detff_blair
XG3 WE3 CLK GCLK3 VPWR VGND rudet_sl__clkgate
XM3_0 Q2_7 DATA0 SE D3_0 VPWR VGND rudet_sl__mux2
XF3_0 D3_0 GCLK3 Q3_0 VPWR VGND rudet_sl__detff_blair
XM3_1 Q3_0 DATA1 SE D3_1 VPWR VGND rudet_sl__mux2
XF3_1 D3_1 GCLK3 Q3_1 VPWR VGND rudet_sl__detff_blair
XM3_2 Q3_1 DATA2 SE D3_2 VPWR VGND rudet_sl__mux2
XF3_2 D3_2 GCLK3 Q3_2 VPWR VGND rudet_sl__detff_blair
XM3_3 Q3_2 DATA3 SE D3_3 VPWR VGND rudet_sl__mux2
XF3_3 D3_3 GCLK3 Q3_3 VPWR VGND rudet_sl__detff_blair
XM3_4 Q3_3 DATA4 SE D3_4 VPWR VGND rudet_sl__mux2
XF3_4 D3_4 GCLK3 Q3_4 VPWR VGND rudet_sl__detff_blair
XM3_5 Q3_4 DATA5 SE D3_5 VPWR VGND rudet_sl__mux2
XF3_5 D3_5 GCLK3 Q3_5 VPWR VGND rudet_sl__detff_blair
XM3_6 Q3_5 DATA6 SE D3_6 VPWR VGND rudet_sl__mux2
XF3_6 D3_6 GCLK3 Q3_6 VPWR VGND rudet_sl__detff_blair
XM3_7 Q3_6 DATA7 SE D3_7 VPWR VGND rudet_sl__mux2
XF3_7 D3_7 GCLK3 Q3_7 VPWR VGND rudet_sl__detff_blair
XG4 WE4 CLK GCLK4 VPWR VGND rudet_sl__clkgate
XM4_0 Q3_7 DATA0 SE D4_0 VPWR VGND rudet_sl__mux2
XF4_0 D4_0 GCLK4 Q4_0 VPWR VGND rudet_sl__detff_blair
XM4_1 Q4_0 DATA1 SE D4_1 VPWR VGND rudet_sl__mux2
XF4_1 D4_1 GCLK4 Q4_1 VPWR VGND rudet_sl__detff_blair
XM4_2 Q4_1 DATA2 SE D4_2 VPWR VGND rudet_sl__mux2
XF4_2 D4_2 GCLK4 Q4_2 VPWR VGND rudet_sl__detff_blair
XM4_3 Q4_2 DATA3 SE D4_3 VPWR VGND rudet_sl__mux2
XF4_3 D4_3 GCLK4 Q4_3 VPWR VGND rudet_sl__detff_blair
XM4_4 Q4_3 DATA4 SE D4_4 VPWR VGND rudet_sl__mux2
XF4_4 D4_4 GCLK4 Q4_4 VPWR VGND rudet_sl__detff_blair
XM4_5 Q4_4 DATA5 SE D4_5 VPWR VGND rudet_sl__mux2
XF4_5 D4_5 GCLK4 Q4_5 VPWR VGND rudet_sl__detff_blair
XM4_6 Q4_5 DATA6 SE D4_6 VPWR VGND rudet_sl__mux2
XF4_6 D4_6 GCLK4 Q4_6 VPWR VGND rudet_sl__detff_blair
XM4_7 Q4_6 DATA7 SE D4_7 VPWR VGND rudet_sl__mux2
XF4_7 D4_7 GCLK4 Q4_7 VPWR VGND rudet_sl__detff_blair
XG5 WE5 CLK GCLK5 VPWR VGND rudet_sl__clkgate
XM5_0 Q4_7 DATA0 SE D5_0 VPWR VGND rudet_sl__mux2
XF5_0 D5_0 GCLK5 Q5_0 VPWR VGND rudet_sl__detff_blair
XM5_1 Q5_0 DATA1 SE D5_1 VPWR VGND rudet_sl__mux2
XF5_1 D5_1 GCLK5 Q5_1 VPWR VGND rudet_sl__detff_blair
XM5_2 Q5_1 DATA2 SE D5_2 VPWR VGND rudet_sl__mux2
XF5_2 D5_2 GCLK5 Q5_2 VPWR VGND rudet_sl__detff_blair
XM5_3 Q5_2 DATA3 SE D5_3 VPWR VGND rudet_sl__mux2
XF5_3 D5_3 GCLK5 Q5_3 VPWR VGND rudet_sl__detff_blair
XM5_4 Q5_3 DATA4 SE D5_4 VPWR VGND rudet_sl__mux2
XF5_4 D5_4 GCLK5 Q5_4 VPWR VGND rudet_sl__detff_blair
XM5_5 Q5_4 DATA5 SE D5_5 VPWR VGND rudet_sl__mux2
XF5_5 D5_5 GCLK5 Q5_5 VPWR VGND rudet_sl__detff_blair
XM5_6 Q5_5 DATA6 SE D5_6 VPWR VGND rudet_sl__mux2
XF5_6 D5_6 GCLK5 Q5_6 VPWR VGND rudet_sl__detff_blair
XM5_7 Q5_6 DATA7 SE D5_7 VPWR VGND rudet_sl__mux2
XF5_7 D5_7 GCLK5 Q5_7 VPWR VGND rudet_sl__detff_blair
XG6 WE6 CLK GCLK6 VPWR VGND rudet_sl__clkgate
XM6_0 Q5_7 DATA0 SE D6_0 VPWR VGND rudet_sl__mux2
XF6_0 D6_0 GCLK6 Q6_0 VPWR VGND rudet_sl__detff_blair
XM6_1 Q6_0 DATA1 SE D6_1 VPWR VGND rudet_sl__mux2
XF6_1 D6_1 GCLK6 Q6_1 VPWR VGND rudet_sl__detff_blair
XM6_2 Q6_1 DATA2 SE D6_2 VPWR VGND rudet_sl__mux2
XF6_2 D6_2 GCLK6 Q6_2 VPWR VGND rudet_sl__detff_blair
XM6_3 Q6_2 DATA3 SE D6_3 VPWR VGND rudet_sl__mux2
XF6_3 D6_3 GCLK6 Q6_3 VPWR VGND rudet_sl__detff_blair
XM6_4 Q6_3 DATA4 SE D6_4 VPWR VGND rudet_sl__mux2
XF6_4 D6_4 GCLK6 Q6_4 VPWR VGND rudet_sl__detff_blair
XM6_5 Q6_4 DATA5 SE D6_5 VPWR VGND rudet_sl__mux2
XF6_5 D6_5 GCLK6 Q6_5 VPWR VGND rudet_sl__detff_blair
XM6_6 Q6_5 DATA6 SE D6_6 VPWR VGND rudet_sl__mux2
XF6_6 D6_6 GCLK6 Q6_6 VPWR VGND rudet_sl__detff_blair
XM6_7 Q6_6 DATA7 SE D6_7 VPWR VGND rudet_sl__mux2
XF6_7 D6_7 GCLK6 Q6_7 VPWR VGND rudet_sl__detff_blair
XG7 WE7 CLK GCLK7 VPWR VGND rudet_sl__clkgate
XM7_0 Q6_7 DATA0 SE D7_0 VPWR VGND rudet_sl__mux2
XF7_0 D7_0 GCLK7 Q7_0 VPWR VGND rudet_sl__detff_blair
XM7_1 Q7_0 DATA1 SE D7_1 VPWR VGND rudet_sl__mux2
XF7_1 D7_1 GCLK7 Q7_1 VPWR VGND rudet_sl__detff_blair
XM7_2 Q7_1 DATA2 SE D7_2 VPWR VGND rudet_sl__mux2
XF7_2 D7_2 GCLK7 Q7_2 VPWR VGND rudet_sl__detff_blair
XM7_3 Q7_2 DATA3 SE D7_3 VPWR VGND rudet_sl__mux2
XF7_3 D7_3 GCLK7 Q7_3 VPWR VGND rudet_sl__detff_blair
XM7_4 Q7_3 DATA4 SE D7_4 VPWR VGND rudet_sl__mux2
XF7_4 D7_4 GCLK7 Q7_4 VPWR VGND rudet_sl__detff_blair
XM7_5 Q7_4 DATA5 SE D7_5 VPWR VGND rudet_sl__mux2
XF7_5 D7_5 GCLK7 Q7_5 VPWR VGND rudet_sl__detff_blair
XM7_6 Q7_5 DATA6 SE D7_6 VPWR VGND rudet_sl__mux2
XF7_6 D7_6 GCLK7 Q7_6 VPWR VGND rudet_sl__detff_blair
XM7_7 Q7_6 DATA7 SE D7_7 VPWR VGND rudet_sl__mux2
XF7_7 D7_7 GCLK7 SO VPWR VGND rudet_sl__detff_blair
.ends
