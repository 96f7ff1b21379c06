# rudet_sl__clkgate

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

## Pins

| pin | direction | layer | rectangle (um) |
|---|---|---|---|
| EN | INPUT | met2 | (0, 1.895) - (0.605, 2.185) |
| CLK | INPUT | met2 | (0, 0.875) - (0.605, 1.165) |
| GCLK | OUTPUT | met2 | (12.275, 1.895) - (12.92, 2.185) |
| VGND | INOUT | met1 | (0, -0.16) - (12.92, 0.16) |
| VPWR | INOUT | met1 | (0, 3.92) - (12.92, 4.24) |

## Size and devices

12.92 x 4.08 um = 52.71 um^2 (sky130_fd_sc_hd__dfxtp_1: 20.02 um^2). 24 transistors in the hand CDL, all `sky130_fd_pr__nfet_01v8` / `pfet_01v8`, L = 0.15 um.

| device | type | W (um) | d g s |
|---|---|---|---|
| XNE0 | nfet_01v8 | 0.66 | NB EN M0 |
| XNC0 | nfet_01v8 | 0.66 | M0 CLK VGND |
| XNE1 | nfet_01v8 | 0.66 | NB EN M1 |
| XNC1 | nfet_01v8 | 0.66 | M1 CLK VGND |
| XPE0 | pfet_01v8 | 1.0 | NB EN VPWR |
| XPE1 | pfet_01v8 | 1.0 | NB EN VPWR |
| XPC0 | pfet_01v8 | 1.0 | NB CLK VPWR |
| XPC1 | pfet_01v8 | 1.0 | NB CLK VPWR |
| XGN0 | nfet_01v8 | 0.66 | GCLK NB VGND |
| XGN1 | nfet_01v8 | 0.66 | GCLK NB VGND |
| XGN2 | nfet_01v8 | 0.66 | GCLK NB VGND |
| XGN3 | nfet_01v8 | 0.66 | GCLK NB VGND |
| XGN4 | nfet_01v8 | 0.66 | GCLK NB VGND |
| XGN5 | nfet_01v8 | 0.66 | GCLK NB VGND |
| XGN6 | nfet_01v8 | 0.66 | GCLK NB VGND |
| XGN7 | nfet_01v8 | 0.66 | GCLK NB VGND |
| XGP0 | pfet_01v8 | 1.0 | GCLK NB VPWR |
| XGP1 | pfet_01v8 | 1.0 | GCLK NB VPWR |
| XGP2 | pfet_01v8 | 1.0 | GCLK NB VPWR |
| XGP3 | pfet_01v8 | 1.0 | GCLK NB VPWR |
| XGP4 | pfet_01v8 | 1.0 | GCLK NB VPWR |
| XGP5 | pfet_01v8 | 1.0 | GCLK NB VPWR |
| XGP6 | pfet_01v8 | 1.0 | GCLK NB VPWR |
| XGP7 | pfet_01v8 | 1.0 | GCLK NB VPWR |

## Sign-off and yield audit

Magic DRC 0, KLayout DRC 0 (cell between taps and 3 x 3 abutment array), LVS match; single cuts 0 (avoidable 0), relaxed-rule misses 0.
Connections 62, single cuts 0 (avoidable 0):
Single cuts without room are the 0.42 um devices' diffusion contacts (one cut fits) and the split gate contacts (one contact level each side of the channel).
