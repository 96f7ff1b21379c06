# rudet_sl__tapsel

**Circuit:** one stage of the test tile's tapped delay line. The line inverter (A -> Y, 0.66 /
1.0) is the delay element; the tap select is an active-low OR chain, CO_B = CI_B & !(S & A),
from a nand2 on S and A, a nand2 on CI_B and that, and an inverter (all 0.66 / 1.0). With one S
high, the chain's end is !A of that stage. Stages abut through A/Y on the data track and
CI_B/CO_B on routing row 6; S enters on row 2. A tap k stages later passes k more line
inverters and k fewer chain stages, so the delay per tap is (chain stage - line inverter): the
step is negative and about one gate delay.

## Pins

| pin | direction | layer | rectangle (um) |
|---|---|---|---|
| A | INPUT | met2 | (0, 1.895) - (0.605, 2.185) |
| S | INPUT | met2 | (0, 0.875) - (0.605, 1.165) |
| CI_B | INPUT | met2 | (0, 2.915) - (0.605, 3.205) |
| Y | OUTPUT | met2 | (6.755, 1.895) - (7.48, 2.185) |
| CO_B | OUTPUT | met2 | (6.755, 2.915) - (7.48, 3.205) |
| VGND | INOUT | met1 | (0, -0.16) - (7.48, 0.16) |
| VPWR | INOUT | met1 | (0, 3.92) - (7.48, 4.24) |

## Size and devices

7.48 x 4.08 um = 30.52 um^2 (sky130_fd_sc_hd__dfxtp_1: 20.02 um^2). 12 transistors in the hand CDL, all `sky130_fd_pr__nfet_01v8` / `pfet_01v8`, L = 0.15 um.

| device | type | W (um) | d g s |
|---|---|---|---|
| XLN | nfet_01v8 | 0.66 | Y A VGND |
| XLP | pfet_01v8 | 1.0 | Y A VPWR |
| XNSA | nfet_01v8 | 0.66 | N S M1 |
| XNSB | nfet_01v8 | 0.66 | M1 A VGND |
| XPSA | pfet_01v8 | 1.0 | N S VPWR |
| XPSB | pfet_01v8 | 1.0 | N A VPWR |
| XNCA | nfet_01v8 | 0.66 | M CI_B M2 |
| XNCB | nfet_01v8 | 0.66 | M2 N VGND |
| XPCA | pfet_01v8 | 1.0 | M CI_B VPWR |
| XPCB | pfet_01v8 | 1.0 | M N VPWR |
| XCON | nfet_01v8 | 0.66 | CO_B M VGND |
| XCOP | pfet_01v8 | 1.0 | CO_B M VPWR |

## Sign-off and yield audit

Magic DRC 0, KLayout DRC 0 (cell between taps and 3 x 3 abutment array), LVS match; single cuts 1 (avoidable 0), relaxed-rule misses 0.
Connections 46, single cuts 1 (avoidable 0): mcon on li1 1;
Single cuts without room are the 0.42 um devices' diffusion contacts (one cut fits) and the split gate contacts (one contact level each side of the channel).
