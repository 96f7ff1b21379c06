# rudet_sc__inv_1

**Row-cell inverter** on the kit's unithd site (2.72 um), n 0.56 / p 0.91. Its rails, wells and
implants abut sky130_fd_sc_hd cells. It has VPB/VNB body pins and no taps: the kit's tap cells
provide them.

## Pins

| pin | direction | layer | rectangle (um) |
|---|---|---|---|
| A | INPUT | met1 | (0.785, 0.745) - (1.055, 0.825) |
| A | INPUT | met1 | (0.785, 0.825) - (1.465, 0.995) |
| A | INPUT | met1 | (0.785, 0.995) - (1.055, 1.53) |
| Y | OUTPUT | met1 | (1.705, 0.745) - (1.975, 1.28) |
| Y | OUTPUT | met1 | (1.295, 1.28) - (1.975, 1.655) |
| Y | OUTPUT | met1 | (1.245, 1.655) - (1.975, 1.985) |
| VGND | INOUT | met1 | (0, -0.24) - (2.3, 0.24) |
| VPWR | INOUT | met1 | (0, 2.48) - (2.3, 2.96) |
| VNB | INOUT | pwell | (0.145, -0.085) - (0.315, 0.085) |
| VPB | INOUT | nwell | (0.145, 2.635) - (0.315, 2.805) |

## Size and devices

2.3 x 2.72 um = 6.26 um^2 (sky130_fd_sc_hd__dfxtp_1: 20.02 um^2). 2 transistors in the hand CDL, all `sky130_fd_pr__nfet_01v8` / `pfet_01v8`, L = 0.15 um.

| device | type | W (um) | d g s |
|---|---|---|---|
| XMP | pfet_01v8 | 0.91 | Y A VPWR |
| XMN | nfet_01v8 | 0.56 | Y A VGND |

## Sign-off and yield audit

Magic DRC 0, KLayout DRC 0 (cell between taps and 3 x 3 abutment array), LVS match; single cuts 3 (avoidable 0), relaxed-rule misses 10.
Connections 9, single cuts 3 (avoidable 0): licon on diff 2; licon on poly 1;
Single cuts without room are the 0.42 um devices' diffusion contacts (one cut fits) and the split gate contacts (one contact level each side of the channel).
