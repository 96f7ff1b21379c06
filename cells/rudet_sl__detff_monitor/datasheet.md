# rudet_sl__detff_monitor

**Circuit.** The main flip-flop is the proposed DETFF. The timing monitor adds the following.
- **Delay line:** six inverters from CKB give CKD, which is CLK delayed by about 6 gate delays,
  plus its complement CKDB.
- **Window:** P = CLK xor CKD. It is a TG multiplexer (CLK = 0 passes CKD, CLK = 1 passes CKDB),
  buffered to PB and PP. P is high for Td after every clock edge, rising and falling.
- **Shadow latch:** a TG latch open while PP = 1. At the end of the window it holds
  SB = !D(edge + Td).
- **Compare:** EN = !(Q xor SB) from a static AOI22 on Q, QB = !Q, S1 and SB, then
  ERR = PB and EN (NAND2 and an inverter). Only gate inputs touch Q. A first version used a
  pass-gate compare on Q and X, and it failed at ss: while S1 sat mid-rail, both of its gates
  conducted and tied Q to its complement.

**Behaviour:**
- **When ERR is valid:** from the end of each window (edge + Td + the NOR delay) to the next clock
  edge.
- **During the window** ERR is held at 0.
- **What ERR means:** the value captured at the edge differs from D at edge + Td, so the data
  arrived late, inside the window.
- **Clearing:** none is needed. ERR is re-evaluated after every edge, so it clears itself on the
  next edge whose data is on time, and there is no clear pin. A system that must remember an
  error latches ERR outside the cell.
- **Measured window** (the tile's ERR sweep, `reports/tile_err_sweep.md`: two monitors in the
  monitor row behind its input buffers, C-extracted, D and CLK edges 0.07-0.19 ns at the pins).
  Arrival of D relative to the CLK edge at the monitor's pins; ERR = 1 for arrivals between the
  start (the flip-flop no longer takes the new bit) and the end (the shadow no longer takes it);
  each boundary is a band between the last arrival taken and the first missed:

  | corner | CLK edge | D | window start (ps) | window end (ps) | PP falls (edge + Td, ps) |
  |---|---|---|---|---|---|
  | tt | fall | fall | -96 .. -52 | 679 .. 735 | 813 |
  | tt | fall | rise | -349 .. -309 | 436 .. 665 | 813 |
  | tt | rise | fall | 13 .. 80 | 785 .. 870 | 936 |
  | tt | rise | rise | -226 .. -179 | 607 .. 813 | 936 |
  | ss | fall | fall | -80 .. -28 | 1070 .. 1181 | 1302 |
  | ss | fall | rise | -1239 .. -1157 | 736 .. 1108 | 1302 |
  | ss | rise | fall | 21 .. 125 | 1281 .. 1371 | 1512 |
  | ss | rise | rise | -904 .. -821 | 962 .. 1247 | 1512 |

  So the window does not end at edge + Td: it ends 80-150 ps before PP falls for a falling D
  (the shadow's own set-up) and 150-400 ps before for a rising D, whose end band is wider (the
  shadow passes a rising D through its NMOS half at the end). For a rising D at ss it also
  starts long before the edge (the proposed DETFF's NMOS-pass input is slow to pass a high).
  A slow D edge widens the end band a lot (0.5-0.9 ns D edges gave a 0.6-0.8 ns band at tt):
  drive D and CLK with sharp edges.
- **Hold cost:** D must stay stable for Td after every edge, or the shadow sees the next bit and
  ERR fires falsely. Td is the hold time this cell pays.

**Count:** 64 transistors: DETFF (20), delay line (12), window mux (4), buffers (4), shadow
latch (8), QB inverter (2), AOI22 (8), NAND2 (4), output inverter (2).

## Pins

| pin | direction | layer | rectangle (um) |
|---|---|---|---|
| D | INPUT | met2 | (0, 1.895) - (0.605, 2.185) |
| CLK | INPUT | met2 | (0, 0.875) - (0.605, 1.165) |
| Q | OUTPUT | met2 | (40.795, 1.895) - (41.48, 2.185) |
| ERR | OUTPUT | met2 | (40.795, 0.875) - (41.48, 1.165) |
| VGND | INOUT | met1 | (0, -0.16) - (41.48, 0.16) |
| VPWR | INOUT | met1 | (0, 3.92) - (41.48, 4.24) |

## Size and devices

41.48 x 4.08 um = 169.24 um^2 (sky130_fd_sc_hd__dfxtp_1: 20.02 um^2). 64 transistors in the hand CDL, all `sky130_fd_pr__nfet_01v8` / `pfet_01v8`, L = 0.15 um.

| device | type | W (um) | d g s |
|---|---|---|---|
| XCKN | nfet_01v8 | 0.66 | CKB CLK VGND |
| XCKP | pfet_01v8 | 1.0 | CKB CLK VPWR |
| XMN1 | nfet_01v8 | 0.66 | A1 CKB D |
| XI1N | nfet_01v8 | 0.66 | B1 A1 VGND |
| XI1P | pfet_01v8 | 0.42 | B1 A1 VPWR |
| XF1N | nfet_01v8 | 0.42 | C1 B1 VGND |
| XF1P | pfet_01v8 | 0.42 | C1 B1 VPWR |
| XP1 | pfet_01v8 | 0.42 | A1 CKB C1 |
| XTG1N | nfet_01v8 | 0.66 | X CLK B1 |
| XTG1P | pfet_01v8 | 0.66 | X CKB B1 |
| XMN2 | nfet_01v8 | 0.66 | A2 CLK D |
| XI3N | nfet_01v8 | 0.66 | B2 A2 VGND |
| XI3P | pfet_01v8 | 0.42 | B2 A2 VPWR |
| XF2N | nfet_01v8 | 0.42 | C2 B2 VGND |
| XF2P | pfet_01v8 | 0.42 | C2 B2 VPWR |
| XP2 | pfet_01v8 | 0.42 | A2 CLK C2 |
| XTG2N | nfet_01v8 | 0.66 | X CKB B2 |
| XTG2P | pfet_01v8 | 0.66 | X CLK B2 |
| XI5N | nfet_01v8 | 0.66 | Q X VGND |
| XI5P | pfet_01v8 | 1.0 | Q X VPWR |
| XD1N | nfet_01v8 | 0.42 | N1 CKB VGND |
| XD1P | pfet_01v8 | 0.42 | N1 CKB VPWR |
| XD2N | nfet_01v8 | 0.42 | N2 N1 VGND |
| XD2P | pfet_01v8 | 0.42 | N2 N1 VPWR |
| XD3N | nfet_01v8 | 0.42 | N3 N2 VGND |
| XD3P | pfet_01v8 | 0.42 | N3 N2 VPWR |
| XD4N | nfet_01v8 | 0.42 | N4 N3 VGND |
| XD4P | pfet_01v8 | 0.42 | N4 N3 VPWR |
| XD5N | nfet_01v8 | 0.42 | CKD N4 VGND |
| XD5P | pfet_01v8 | 0.42 | CKD N4 VPWR |
| XD6N | nfet_01v8 | 0.42 | CKDB CKD VGND |
| XD6P | pfet_01v8 | 0.42 | CKDB CKD VPWR |
| XP0N | nfet_01v8 | 0.42 | P CKB CKD |
| XP0P | pfet_01v8 | 0.42 | P CLK CKD |
| XP1N | nfet_01v8 | 0.42 | P CLK CKDB |
| XP1P | pfet_01v8 | 0.42 | P CKB CKDB |
| XPBN | nfet_01v8 | 0.42 | PB P VGND |
| XPBP | pfet_01v8 | 0.42 | PB P VPWR |
| XPPN | nfet_01v8 | 0.42 | PP PB VGND |
| XPPP | pfet_01v8 | 0.42 | PP PB VPWR |
| XSN | nfet_01v8 | 0.66 | S1 PP D |
| XSP | pfet_01v8 | 0.66 | S1 PB D |
| XSIN | nfet_01v8 | 0.66 | SB S1 VGND |
| XSIP | pfet_01v8 | 1.0 | SB S1 VPWR |
| XSFN | nfet_01v8 | 0.42 | SF SB VGND |
| XSFP | pfet_01v8 | 0.42 | SF SB VPWR |
| XSTN | nfet_01v8 | 0.42 | S1 PB SF |
| XSTP | pfet_01v8 | 0.42 | S1 PP SF |
| XQBN | nfet_01v8 | 0.42 | QB Q VGND |
| XQBP | pfet_01v8 | 0.42 | QB Q VPWR |
| XA1N | nfet_01v8 | 0.42 | EN Q M1 |
| XA2N | nfet_01v8 | 0.42 | M1 S1 VGND |
| XA3N | nfet_01v8 | 0.42 | M2 SB VGND |
| XA4N | nfet_01v8 | 0.42 | EN QB M2 |
| XA1P | pfet_01v8 | 0.42 | M3 Q VPWR |
| XA2P | pfet_01v8 | 0.42 | M3 S1 VPWR |
| XA3P | pfet_01v8 | 0.42 | EN SB M3 |
| XA4P | pfet_01v8 | 0.42 | EN QB M3 |
| XNAN | nfet_01v8 | 0.42 | ERRB PB M4 |
| XNBN | nfet_01v8 | 0.42 | M4 EN VGND |
| XNAP | pfet_01v8 | 0.42 | ERRB PB VPWR |
| XNBP | pfet_01v8 | 0.42 | ERRB EN VPWR |
| XEIN | nfet_01v8 | 0.42 | ERR ERRB VGND |
| XEIP | pfet_01v8 | 0.42 | ERR ERRB VPWR |

## Sign-off and yield audit

Magic DRC 0, KLayout DRC 0 (cell between taps and 3 x 3 abutment array), LVS match; single cuts 76 (avoidable 0), relaxed-rule misses 0.
Connections 281, single cuts 76 (avoidable 0): licon on diff 56; licon on poly 16; mcon on li1 1; via on met1 3;
Single cuts without room are the 0.42 um devices' diffusion contacts (one cut fits) and the split gate contacts (one contact level each side of the channel).

## Characterisation (ngspice, RC-extracted)

rudet_sl__detff_monitor: headline numbers from char_<corner>.csv (spice/charlib.py); clk-q at 53.1329 ps slew, 3.4346 fF; setup/hold worst of both edges and D directions at 53.1329 ps CLK slew; energy per bit at 50% activity, one bit per 5 ns, incl. pin drivers; leakage = DC mean of 8 states, VPWR plus pin drivers

| corner | metric | value | unit |
|---|---|---|---|
| tt_025C_1v80 | clkq_riseedge_qrise | 260 | ps |
| tt_025C_1v80 | clkq_riseedge_qfall | 346.3 | ps |
| tt_025C_1v80 | clkq_falledge_qrise | 336 | ps |
| tt_025C_1v80 | clkq_falledge_qfall | 311.2 | ps |
| tt_025C_1v80 | clkerr_riseedge_errrise | 1034 | ps |
| tt_025C_1v80 | clkerr_riseedge_errfall | 497.7 | ps |
| tt_025C_1v80 | clkerr_falledge_errrise | 1019 | ps |
| tt_025C_1v80 | clkerr_falledge_errfall | 463.9 | ps |
| tt_025C_1v80 | setup_worst | 568.1 | ps |
| tt_025C_1v80 | hold_worst | 759.7 | ps |
| tt_025C_1v80 | mpw_high | 210.6 | ps |
| tt_025C_1v80 | mpw_low | 292.3 | ps |
| tt_025C_1v80 | energy_per_bit | 238.8 | fJ |
| tt_025C_1v80 | leakage_mean | 1.444 | nW |
| ss_100C_1v60 | clkq_riseedge_qrise | 439.6 | ps |
| ss_100C_1v60 | clkq_riseedge_qfall | 522.7 | ps |
| ss_100C_1v60 | clkq_falledge_qrise | 463.1 | ps |
| ss_100C_1v60 | clkq_falledge_qfall | 460.6 | ps |
| ss_100C_1v60 | clkerr_riseedge_errrise | 1610 | ps |
| ss_100C_1v60 | clkerr_riseedge_errfall | 787.1 | ps |
| ss_100C_1v60 | clkerr_falledge_errrise | 1576 | ps |
| ss_100C_1v60 | clkerr_falledge_errfall | 723.9 | ps |
| ss_100C_1v60 | setup_worst | 1248 | ps |
| ss_100C_1v60 | hold_worst | 1197 | ps |
| ss_100C_1v60 | mpw_high | 438.6 | ps |
| ss_100C_1v60 | mpw_low | 442.2 | ps |
| ss_100C_1v60 | energy_per_bit | 191.3 | fJ |
| ss_100C_1v60 | leakage_mean | 8.053 | nW |

## Beside sky130_fd_sc_hd__dfxtp_1 (reports/compare.md)

tt, 1.8 V, this cell at 400 MHz and dfxtp_1 at 800 MHz (the same data rate), pattern 1111010110010000, D and CLK through counted drivers:

| | energy/bit total (fJ) | energy/bit cell (fJ) | status |
|---|---|---|---|
| rudet_sl__detff_monitor | 254.4 | 194.9 | ok |
| dfxtp_1 | 69.9 | 55.8 | ok |

## Monte Carlo yield (reports/montecarlo.md)

Kit process and mismatch statistics on the RC-extracted netlist; pass = the 16-bit pattern captured bit exact on both clock edges. dfxtp_1 under the same statistics beside it.

| cell | corner | VDD | samples | pass | fail | nonconv | yield (95% CI) | clk-Q mean / sigma (ps) |
|---|---|---|---|---|---|---|---|---|
| monitor | tt | 1.8 | 25 | 25 | 0 | 0 | 100.0% (86.7-100.0%) | 346.9 / 9.6 |
| dfxtp_1 | tt | 1.8 | 20 | 20 | 0 | 0 | 100.0% (83.9-100.0%) | 321.3 / 7.7 |
| monitor | ss | 1.6 | 25 | 20 | 5 | 0 | 80.0% (60.9-91.1%) | 538.5 / 39.6 |
| dfxtp_1 | ss | 1.6 | 20 | 20 | 0 | 0 | 100.0% (83.9-100.0%) | 518.3 / 15.6 |
| monitor | low | 1.6 | 25 | 25 | 0 | 0 | 100.0% (86.7-100.0%) | 452.1 / 37.0 |
| dfxtp_1 | low | 1.2 | 20 | 20 | 0 | 0 | 100.0% (83.9-100.0%) | 1026.5 / 51.3 |
