* rudet_tile__array_row_celement_balanced: one row (1 x 8) of the array with rudet_sl__detff_celement_balanced as its flip-flop
* (an array option, docs/tile.md), structural netlist written by hand from the circuit.
* Bit (0,c): a rudet_sl__mux2 (Y = SE ? SI : DATA) in front of a rudet_sl__detff_celement_balanced.
*   mux: SI = the previous bit in the chain, DATA = DATA<c>, SE, Y = D0_<c>
*   detff: D = D0_<c>, CLK = GCLK0, Q = Q0_<c>
* A rudet_sl__clkgate, GCLK0 = WE0 & CLK.  Chain: SI -> (0,0) -> (0,1) -> ... -> (0,7) = SO.
* Tap and filler slices carry no devices.
.subckt rudet_tile__array_row_celement_balanced DATA0 DATA1 DATA2 DATA3 DATA4 DATA5 DATA6 DATA7 WE0 SE CLK SI SO VGND VPWR
XG0 WE0 CLK GCLK0 VPWR VGND rudet_sl__clkgate
XM0_0 SI DATA0 SE D0_0 VPWR VGND rudet_sl__mux2
XF0_0 D0_0 GCLK0 Q0_0 VPWR VGND rudet_sl__detff_celement_balanced
XM0_1 Q0_0 DATA1 SE D0_1 VPWR VGND rudet_sl__mux2
XF0_1 D0_1 GCLK0 Q0_1 VPWR VGND rudet_sl__detff_celement_balanced
XM0_2 Q0_1 DATA2 SE D0_2 VPWR VGND rudet_sl__mux2
XF0_2 D0_2 GCLK0 Q0_2 VPWR VGND rudet_sl__detff_celement_balanced
XM0_3 Q0_2 DATA3 SE D0_3 VPWR VGND rudet_sl__mux2
XF0_3 D0_3 GCLK0 Q0_3 VPWR VGND rudet_sl__detff_celement_balanced
XM0_4 Q0_3 DATA4 SE D0_4 VPWR VGND rudet_sl__mux2
XF0_4 D0_4 GCLK0 Q0_4 VPWR VGND rudet_sl__detff_celement_balanced
XM0_5 Q0_4 DATA5 SE D0_5 VPWR VGND rudet_sl__mux2
XF0_5 D0_5 GCLK0 Q0_5 VPWR VGND rudet_sl__detff_celement_balanced
XM0_6 Q0_5 DATA6 SE D0_6 VPWR VGND rudet_sl__mux2
XF0_6 D0_6 GCLK0 Q0_6 VPWR VGND rudet_sl__detff_celement_balanced
XM0_7 Q0_6 DATA7 SE D0_7 VPWR VGND rudet_sl__mux2
XF0_7 D0_7 GCLK0 SO VPWR VGND rudet_sl__detff_celement_balanced
.ends
