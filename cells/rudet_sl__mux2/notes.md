**Circuit:** the slice 2:1 mux, Y = SE ? SI : DATA, the scan mux in front of every DETFF of the
test tile's array (`rudet_tile__array`). Static nand-nand form: an inverter makes SEB, one nand2
takes SI and SE, one DATA and SEB, and an output nand2 combines them. 14 transistors, all nmos
0.66 um, pmos 1.0 um, L 0.15 um, so every diffusion contact takes two cuts. No transmission
gates: every gate column has one poly line with a two-cut contact, and the output drives the
DETFF's D through a full CMOS stage.

**Pins:** SI on the data track (left; the scan chain abuts the previous DETFF's Q), DATA on
routing row 6 and SE on row 2 (left; fed from the array's tap columns), Y on the data track
(right; the DETFF's D).

**Timing in the chain:** the scan path Q -> SI -> Y -> D adds two gate delays to the previous
DETFF's clock-to-Q, which is the hold margin of a bit against its neighbour on the same clock.

**Verilog:** `rudet_sl__mux2.v`, gate primitives in the same structure (the array's gate-level
model uses it).
