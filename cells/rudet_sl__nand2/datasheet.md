# rudet_sl__nand2

**Circuit:** the slice nand2, Y = !(A & B): two series nmos (0.66, A next to Y) and two parallel
pmos (1.0). It is the ring oscillator's enable stage in the test tile (A = EN, B = the ring's
last node). A enters on routing row 2 and B on the data track, so a chain of slices runs through
B while the enable comes in from below. The n and p gate columns line up, so each input gets one
poly line and a two-cut poly contact; every diffusion contact takes two cuts.

## Pins

| pin | direction | layer | rectangle (um) |
|---|---|---|---|
| A | INPUT | met2 | (0, 0.875) - (0.605, 1.165) |
| B | INPUT | met2 | (0, 1.895) - (0.605, 2.185) |
| Y | OUTPUT | met2 | (2.155, 1.895) - (3.06, 2.185) |
| VGND | INOUT | met1 | (0, -0.16) - (3.06, 0.16) |
| VPWR | INOUT | met1 | (0, 3.92) - (3.06, 4.24) |

## Size and devices

3.06 x 4.08 um = 12.48 um^2 (sky130_fd_sc_hd__dfxtp_1: 20.02 um^2). 4 transistors in the hand CDL, all `sky130_fd_pr__nfet_01v8` / `pfet_01v8`, L = 0.15 um.

| device | type | W (um) | d g s |
|---|---|---|---|
| XNA | nfet_01v8 | 0.66 | Y A M |
| XNB | nfet_01v8 | 0.66 | M B VGND |
| XPA | pfet_01v8 | 1.0 | Y A VPWR |
| XPB | pfet_01v8 | 1.0 | Y B VPWR |

## Sign-off and yield audit

Magic DRC 0, KLayout DRC 0 (cell between taps and 3 x 3 abutment array), LVS match; single cuts 0 (avoidable 0), relaxed-rule misses 0.
Connections 18, single cuts 0 (avoidable 0):
Single cuts without room are the 0.42 um devices' diffusion contacts (one cut fits) and the split gate contacts (one contact level each side of the channel).
