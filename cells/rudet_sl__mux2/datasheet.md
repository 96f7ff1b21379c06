# rudet_sl__mux2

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

## Pins

| pin | direction | layer | rectangle (um) |
|---|---|---|---|
| SI | INPUT | met2 | (0, 1.895) - (0.605, 2.185) |
| DATA | INPUT | met2 | (0, 2.915) - (0.605, 3.205) |
| SE | INPUT | met2 | (0, 0.875) - (0.605, 1.165) |
| Y | OUTPUT | met2 | (7.675, 1.895) - (8.5, 2.185) |
| VGND | INOUT | met1 | (0, -0.16) - (8.5, 0.16) |
| VPWR | INOUT | met1 | (0, 3.92) - (8.5, 4.24) |

## Size and devices

8.5 x 4.08 um = 34.68 um^2 (sky130_fd_sc_hd__dfxtp_1: 20.02 um^2). 14 transistors in the hand CDL, all `sky130_fd_pr__nfet_01v8` / `pfet_01v8`, L = 0.15 um.

| device | type | W (um) | d g s |
|---|---|---|---|
| XIN | nfet_01v8 | 0.66 | SEB SE VGND |
| XIP | pfet_01v8 | 1.0 | SEB SE VPWR |
| XNASE | nfet_01v8 | 0.66 | MA SE VGND |
| XNASI | nfet_01v8 | 0.66 | N1 SI MA |
| XPASE | pfet_01v8 | 1.0 | N1 SE VPWR |
| XPASI | pfet_01v8 | 1.0 | N1 SI VPWR |
| XNBD | nfet_01v8 | 0.66 | N2 DATA MB |
| XNBS | nfet_01v8 | 0.66 | MB SEB VGND |
| XPBD | pfet_01v8 | 1.0 | N2 DATA VPWR |
| XPBS | pfet_01v8 | 1.0 | N2 SEB VPWR |
| XNC2 | nfet_01v8 | 0.66 | MC N2 VGND |
| XNC1 | nfet_01v8 | 0.66 | Y N1 MC |
| XPC2 | pfet_01v8 | 1.0 | Y N2 VPWR |
| XPC1 | pfet_01v8 | 1.0 | Y N1 VPWR |

## Sign-off and yield audit

Magic DRC 0, KLayout DRC 0 (cell between taps and 3 x 3 abutment array), LVS match; single cuts 1 (avoidable 0), relaxed-rule misses 0.
Connections 51, single cuts 1 (avoidable 0): via on met1 1;
Single cuts without room are the 0.42 um devices' diffusion contacts (one cut fits) and the split gate contacts (one contact level each side of the channel).
