# rudet_sl__detff_pedram

**Circuit (paper Fig. 5, Pedram).** The paper describes a TG1 that writes D onto node X while the
latch is open. Node X feeds an inverter, and that inverter's output Y drives MN1. MN1 ties X to a
clock line: "the input data controls the passing of the clock signals in the feedback path". The
paper notes that MN1 and TG1 fight while the latch is open, which causes input contention.

**Our reading:**
- Each latch has a TG input, an inverter, and a keeper pair gated by Y.
- The keeper NMOS ties X to CLK, which is low while the upper latch holds. The keeper PMOS ties X
  to CKB, which is high while it holds.
- The lower latch is the same on the other phase.
- A TG multiplexer picks the holding latch onto X, and INV5 gives Q.

**Count:** 20 transistors. Per latch: TG (2), INV (2), keeper (2) = 6, so 12 for both. Add the
output mux (4), INV5 (2) and the CLK inverter (2).

**Where the paper is silent:** the keeper PMOS, the output stage and all sizes. We chose the
smallest static structure that matches the description.

**Sizing:**
- TGs are n 0.66 / p 0.66.
- Inverters are n 0.66 / p 1.0.
- Keepers are 0.42, so the contention the paper describes stays bounded.

The comparison session measures that contention current.

## Pins

| pin | direction | layer | rectangle (um) |
|---|---|---|---|
| D | INPUT | met2 | (0, 1.895) - (0.605, 2.185) |
| CLK | INPUT | met2 | (0, 0.875) - (0.605, 1.165) |
| Q | OUTPUT | met2 | (11.355, 1.895) - (12.24, 2.185) |
| VGND | INOUT | met1 | (0, -0.16) - (12.24, 0.16) |
| VPWR | INOUT | met1 | (0, 3.92) - (12.24, 4.24) |

## Size and devices

12.24 x 4.08 um = 49.94 um^2 (sky130_fd_sc_hd__dfxtp_1: 20.02 um^2). 20 transistors in the hand CDL, all `sky130_fd_pr__nfet_01v8` / `pfet_01v8`, L = 0.15 um.

| device | type | W (um) | d g s |
|---|---|---|---|
| XCKN | nfet_01v8 | 0.66 | CKB CLK VGND |
| XCKP | pfet_01v8 | 1.0 | CKB CLK VPWR |
| XT1N | nfet_01v8 | 0.66 | X1 CLK D |
| XT1P | pfet_01v8 | 0.66 | X1 CKB D |
| XI1N | nfet_01v8 | 0.66 | Y1 X1 VGND |
| XI1P | pfet_01v8 | 1.0 | Y1 X1 VPWR |
| XMN1 | nfet_01v8 | 0.42 | X1 Y1 CLK |
| XMP1 | pfet_01v8 | 0.42 | X1 Y1 CKB |
| XT2N | nfet_01v8 | 0.66 | X2 CKB D |
| XT2P | pfet_01v8 | 0.66 | X2 CLK D |
| XI2N | nfet_01v8 | 0.66 | Y2 X2 VGND |
| XI2P | pfet_01v8 | 1.0 | Y2 X2 VPWR |
| XMN2 | nfet_01v8 | 0.42 | X2 Y2 CKB |
| XMP2 | pfet_01v8 | 0.42 | X2 Y2 CLK |
| XO1N | nfet_01v8 | 0.66 | X CKB Y1 |
| XO1P | pfet_01v8 | 0.66 | X CLK Y1 |
| XO2N | nfet_01v8 | 0.66 | X CLK Y2 |
| XO2P | pfet_01v8 | 0.66 | X CKB Y2 |
| XI5N | nfet_01v8 | 0.66 | Q X VGND |
| XI5P | pfet_01v8 | 1.0 | Q X VPWR |

## Sign-off and yield audit

Magic DRC 0, KLayout DRC 0 (cell between taps and 3 x 3 abutment array), LVS match; single cuts 20 (avoidable 0), relaxed-rule misses 0.
Connections 104, single cuts 20 (avoidable 0): licon on diff 4; licon on poly 8; mcon on li1 1; via on met1 7;
Single cuts without room are the 0.42 um devices' diffusion contacts (one cut fits) and the split gate contacts (one contact level each side of the channel).

## Characterisation (ngspice, RC-extracted)

rudet_sl__detff_pedram: headline numbers from char_<corner>.csv (spice/charlib.py); clk-q at 53.1329 ps slew, 3.4346 fF; setup/hold worst of both edges and D directions at 53.1329 ps CLK slew; energy per bit at 50% activity, one bit per 5 ns, incl. pin drivers; leakage = DC mean of 8 states, VPWR plus pin drivers

| corner | metric | value | unit |
|---|---|---|---|
| tt_025C_1v80 | clkq_riseedge_qrise | 130.9 | ps |
| tt_025C_1v80 | clkq_riseedge_qfall | 183.8 | ps |
| tt_025C_1v80 | clkq_falledge_qrise | 210.4 | ps |
| tt_025C_1v80 | clkq_falledge_qfall | 187.6 | ps |
| tt_025C_1v80 | setup_worst | 107.5 | ps |
| tt_025C_1v80 | hold_worst | 77.34 | ps |
| tt_025C_1v80 | mpw_high | 105.3 | ps |
| tt_025C_1v80 | mpw_low | 163.5 | ps |
| tt_025C_1v80 | energy_per_bit | 532.7 | fJ |
| tt_025C_1v80 | leakage_mean | 1.336e+05 | nW |
| ss_100C_1v60 | clkq_riseedge_qrise | 188.4 | ps |
| ss_100C_1v60 | clkq_riseedge_qfall | 280.8 | ps |
| ss_100C_1v60 | clkq_falledge_qrise | 295.1 | ps |
| ss_100C_1v60 | clkq_falledge_qfall | 268.6 | ps |
| ss_100C_1v60 | setup_worst | 158.5 | ps |
| ss_100C_1v60 | hold_worst | 89.06 | ps |
| ss_100C_1v60 | mpw_high | 150.1 | ps |
| ss_100C_1v60 | mpw_low | 221 | ps |
| ss_100C_1v60 | energy_per_bit | 286.8 | fJ |
| ss_100C_1v60 | leakage_mean | 6.762e+04 | nW |

## Beside sky130_fd_sc_hd__dfxtp_1 (reports/compare.md)

tt, 1.8 V, this cell at 400 MHz and dfxtp_1 at 800 MHz (the same data rate), pattern 1111010110010000, D and CLK through counted drivers:

| | energy/bit total (fJ) | energy/bit cell (fJ) | status |
|---|---|---|---|
| rudet_sl__detff_pedram | 196.3 | 77.1 | ok |
| dfxtp_1 | 69.9 | 55.8 | ok |

## Monte Carlo yield (reports/montecarlo.md)

Kit process and mismatch statistics on the RC-extracted netlist; pass = the 16-bit pattern captured bit exact on both clock edges. dfxtp_1 under the same statistics beside it.

| cell | corner | VDD | samples | pass | fail | nonconv | yield (95% CI) | clk-Q mean / sigma (ps) |
|---|---|---|---|---|---|---|---|---|
| pedram | tt | 1.8 | 25 | 25 | 0 | 0 | 100.0% (86.7-100.0%) | 210.0 / 3.9 |
| dfxtp_1 | tt | 1.8 | 20 | 20 | 0 | 0 | 100.0% (83.9-100.0%) | 321.3 / 7.7 |
| pedram | ss | 1.6 | 25 | 25 | 0 | 0 | 100.0% (86.7-100.0%) | 296.5 / 8.3 |
| dfxtp_1 | ss | 1.6 | 20 | 20 | 0 | 0 | 100.0% (83.9-100.0%) | 518.3 / 15.6 |
| pedram | low | 1.2 | 25 | 25 | 0 | 0 | 100.0% (86.7-100.0%) | 606.0 / 32.0 |
| dfxtp_1 | low | 1.2 | 20 | 20 | 0 | 0 | 100.0% (83.9-100.0%) | 1026.5 / 51.3 |
