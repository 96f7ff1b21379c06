**Circuit:** the slice clock gate, GCLK = EN & CLK: a nand2 (0.66 / 1.0) and an inverter in four
fingers (nmos 4 x 0.66 um, pmos 4 x 1.0 um, L 0.15 um). 12 transistors. One per row of the test
tile's array (`rudet_tile__array`): EN is the row's write enable WE<r>, GCLK clocks the row's
eight DETFFs.

**Why drive 4:** GCLK carries eight DETFF clock pins and the row's met1 bus. A single slice
inverter (1.0 um pmos) would give edges near 1 ns there; slow edges widen the window in which
both latches of a DETFF conduct, which the scan chain (neighbour to neighbour, no delay but the
mux) cannot afford.

**Protocol:** EN may change only while CLK is low; GCLK then has an edge only where CLK has one.
An AND gate (not a latch-based gate) is enough because the tile's controller (the tester) owns
both signals.

**Pins:** EN on the data track and CLK on routing row 2 (left), GCLK on the data track (right).

**Verilog:** `rudet_sl__clkgate.v`, gate primitives in the same structure.
