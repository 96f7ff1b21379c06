# rudet_sl__tap

**Tap slice:** rails with an n-well tap (to VPWR) and a substrate tap (to VGND). It has no
devices. Slices carry their own taps; this one closes rows and gives the sign-off contexts their
ends.

## Pins

| pin | direction | layer | rectangle (um) |
|---|---|---|---|
| VGND | INOUT | met1 | (0, -0.16) - (1.36, 0.16) |
| VPWR | INOUT | met1 | (0, 3.92) - (1.36, 4.24) |

## Size and devices

1.36 x 4.08 um = 5.55 um^2 (sky130_fd_sc_hd__dfxtp_1: 20.02 um^2). 0 transistors in the hand CDL, all `sky130_fd_pr__nfet_01v8` / `pfet_01v8`, L = 0.15 um.


## Sign-off and yield audit

Magic DRC 0, KLayout DRC 0 (cell between taps and 3 x 3 abutment array), LVS match; single cuts 0 (avoidable 0), relaxed-rule misses 0.
Connections 4, single cuts 0 (avoidable 0):
Single cuts without room are the 0.42 um devices' diffusion contacts (one cut fits) and the split gate contacts (one contact level each side of the channel).
