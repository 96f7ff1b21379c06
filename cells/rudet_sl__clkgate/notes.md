**Circuit:** the slice clock gate, GCLK = EN & CLK: a nand2 in two fingers (two EN-CLK nmos
stacks of 0.66 um, four 1.0 um pmos in parallel) and an inverter in eight fingers (nmos 8 x
0.66 um, pmos 8 x 1.0 um), all L 0.15 um. 24 transistors. One per row of the test
tile's array (`rudet_tile__array`): EN is the row's write enable WE<r>, GCLK clocks the row's
eight DETFFs.

**Why drive 8:** GCLK carries eight DETFF clock pins and the row's met1 bus. With four fingers
(and a one-finger nand) GCLK rose in about 0.9 ns at ss (1.6 V, 100 C) on the extracted row;
with eight fingers and the two-finger nand it rises in about 0.4 ns. Slow clock edges widen the
window in which both latches of a DETFF conduct, and the scan chain (neighbour to neighbour, no
delay but the mux) needs short ones.

**Protocol:** EN may change only while CLK is low; GCLK then has an edge only where CLK has one.
An AND gate (not a latch-based gate) is enough because the tile's controller (the tester) owns
both signals.

**Pins:** EN on the data track and CLK on routing row 2 (left), GCLK on the data track (right).

**Verilog:** `rudet_sl__clkgate.v`, gate primitives in the same structure.
