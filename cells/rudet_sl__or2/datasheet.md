# rudet_sl__or2

**Circuit:** the slice or2, X = A | B: a nor2 (parallel nmos 0.66, series pmos 1.0 with A next to
VPWR) and an inverter (0.66 / 1.0). It collects the ERR flags of the test tile's monitor row.
A enters on routing row 2 and B on the data track.

## Pins

| pin | direction | layer | rectangle (um) |
|---|---|---|---|
| A | INPUT | met2 | (0, 0.875) - (0.605, 1.165) |
| B | INPUT | met2 | (0, 1.895) - (0.605, 2.185) |
| X | OUTPUT | met2 | (3.995, 1.895) - (4.76, 2.185) |
| VGND | INOUT | met1 | (0, -0.16) - (4.76, 0.16) |
| VPWR | INOUT | met1 | (0, 3.92) - (4.76, 4.24) |

## Size and devices

4.76 x 4.08 um = 19.42 um^2 (sky130_fd_sc_hd__dfxtp_1: 20.02 um^2). 6 transistors in the hand CDL, all `sky130_fd_pr__nfet_01v8` / `pfet_01v8`, L = 0.15 um.

| device | type | W (um) | d g s |
|---|---|---|---|
| XNA | nfet_01v8 | 0.66 | NX A VGND |
| XNB | nfet_01v8 | 0.66 | NX B VGND |
| XPA | pfet_01v8 | 1.0 | M A VPWR |
| XPB | pfet_01v8 | 1.0 | NX B M |
| XXN | nfet_01v8 | 0.66 | X NX VGND |
| XXP | pfet_01v8 | 1.0 | X NX VPWR |

## Sign-off and yield audit

Magic DRC 0, KLayout DRC 0 (cell between taps and 3 x 3 abutment array), LVS match; single cuts 1 (avoidable 0), relaxed-rule misses 0.
Connections 26, single cuts 1 (avoidable 0): mcon on li1 1;
Single cuts without room are the 0.42 um devices' diffusion contacts (one cut fits) and the split gate contacts (one contact level each side of the channel).
