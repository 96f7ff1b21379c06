# rudet_sc__detff_monitor_1

**Double-height row cell of the timing monitor** (the circuit of `rudet_sl__detff_monitor`: the proposed DETFF, a
shadow latch that samples D a delay Td after every clock edge, and a static compare that raises
ERR when the two differ) on the kit's double-height site `unithddbl`, 5.44 um high. Rails VGND /
VPWR / VGND, so it sits on two kit rows (the lower one upright, the upper one mirrored) and abuts
sky130_fd_sc_hd cells on both sides in both rows; 27.14 um (59 sites) wide.

**Count:** 66 transistors: the slice's 64 and a second n finger (0.56 um) on I1 and on I3, as in rudet_sc__detff_proposed_1 (the degraded high after the NMOS pass master must still flip them at ss).

**Why two rows (issue 6):** in one 2.72 um row the monitor needs about 30 um of gate columns, more
than the 27.14 um that the block's tap cells (a kit tap every 27.6 um in a row) leave free; a row
cell cannot be narrower than its gate and contact columns (option a), and two abutting cells are
not one monitor. In two rows it needs 58 columns (27.14 um): the lower row holds the proposed DETFF
with the fingers, the aoi22 compare, Q's inverter and the ERR inverter; the upper row the delay
line, the window mux and its buffers, the shadow latch and the ERR nand. The nets between them (D,
CLK, CKB, S1, SB, EN, ERRB) cross the middle VPWR rail on met2.

**Taps of its own:** each row has a tap column near its middle (a p-tap on its VGND rail, an n-tap
on the shared VPWR rail, in implant patches cut out of the rows' bands), so all its diffusion is
within the latch-up reach (LU.2 / LU.3) without the kit's tap cells, and two monitors may abut
(the sign-off array abuts them right edge to right edge and left to left). Like the kit's tap
cell it has VPWR and VGND only: its wells are tied to the rails inside, there are no VPB / VNB pins.

**Sizing:** the slice's sizes limited to the unithd rows: n devices at most 0.56 um, p devices
at most 0.91 um; the delay line, window mux, keepers and compare at the minimum 0.42 um, as the slice.

**Layout:** each row placed automatically (shared gate columns, shared diffusion, the ordering
search for the fewest nets crossing a column, limited to 58 columns) and the whole cell routed
on li1, met1 and met2 (met2 is OBS in the LEF; pins D, CLK, Q, ERR on met1).

**In a block:** OpenROAD places it on the `unithddbl` rows (ORFS `ADDITIONAL_SITES`). The block's
power grid must not drop a via stack on its middle rail (its met2 crosses there), and it needs
two rows free of taps over 27.14 um: `flow/block/tapcell.tcl` and `flow/block/monitor_pdn.tcl`.

**Window and hold:** ERR rises for D that changes inside the shadow window after an edge (the
main flip-flop has already taken the old bit); the same window is the cell's hold time (the
Liberty hold values, `hold_worst` below), which a block pays in hold buffers on D.

## Pins

| pin | direction | layer | rectangle (um) |
|---|---|---|---|
| D | INPUT | met1 | (4.005, 0.735) - (4.275, 0.815) |
| D | INPUT | met1 | (3.595, 0.815) - (4.685, 0.985) |
| D | INPUT | met1 | (3.595, 0.985) - (3.765, 1.635) |
| D | INPUT | met1 | (4.005, 0.985) - (4.275, 1.065) |
| D | INPUT | met1 | (3.535, 1.635) - (4.285, 1.985) |
| CLK | INPUT | met1 | (6.305, 0.735) - (6.575, 0.815) |
| CLK | INPUT | met1 | (5.895, 0.815) - (6.985, 0.985) |
| CLK | INPUT | met1 | (5.895, 0.985) - (6.065, 1.635) |
| CLK | INPUT | met1 | (6.305, 0.985) - (6.575, 1.52) |
| CLK | INPUT | met1 | (5.375, 1.635) - (6.125, 1.985) |
| Q | OUTPUT | met1 | (23.775, 0.725) - (24.065, 0.815) |
| Q | OUTPUT | met1 | (22.405, 0.735) - (22.675, 0.815) |
| Q | OUTPUT | met1 | (22.405, 0.815) - (24.065, 0.985) |
| Q | OUTPUT | met1 | (22.405, 0.985) - (22.675, 1.065) |
| Q | OUTPUT | met1 | (23.775, 0.985) - (24.065, 1.075) |
| ERR | OUTPUT | met1 | (25.625, 0.735) - (26.355, 1.065) |
| ERR | OUTPUT | met1 | (25.675, 1.065) - (25.845, 1.645) |
| ERR | OUTPUT | met1 | (25.625, 1.645) - (26.355, 1.975) |
| VGND | INOUT | met1 | (0, -0.24) - (27.14, 0.24) |
| VGND | INOUT | met1 | (0, 5.2) - (27.14, 5.68) |
| VPWR | INOUT | met1 | (0, 2.48) - (27.14, 2.96) |

## Size and devices

27.14 x 5.44 um = 147.64 um^2 (sky130_fd_sc_hd__dfxtp_1: 20.02 um^2). 66 transistors in the hand CDL, all `sky130_fd_pr__nfet_01v8` / `pfet_01v8`, L = 0.15 um.

| device | type | W (um) | d g s |
|---|---|---|---|
| XCKN | nfet_01v8 | 0.56 | CKB CLK VGND |
| XCKP | pfet_01v8 | 0.91 | CKB CLK VPWR |
| XMN1 | nfet_01v8 | 0.56 | A1 CKB D |
| XI1N | nfet_01v8 | 0.56 | B1 A1 VGND |
| XI1NB | nfet_01v8 | 0.56 | B1 A1 VGND |
| XI1P | pfet_01v8 | 0.42 | B1 A1 VPWR |
| XF1N | nfet_01v8 | 0.42 | C1 B1 VGND |
| XF1P | pfet_01v8 | 0.42 | C1 B1 VPWR |
| XP1 | pfet_01v8 | 0.42 | A1 CKB C1 |
| XTG1N | nfet_01v8 | 0.56 | X CLK B1 |
| XTG1P | pfet_01v8 | 0.66 | X CKB B1 |
| XMN2 | nfet_01v8 | 0.56 | A2 CLK D |
| XI3N | nfet_01v8 | 0.56 | B2 A2 VGND |
| XI3NB | nfet_01v8 | 0.56 | B2 A2 VGND |
| XI3P | pfet_01v8 | 0.42 | B2 A2 VPWR |
| XF2N | nfet_01v8 | 0.42 | C2 B2 VGND |
| XF2P | pfet_01v8 | 0.42 | C2 B2 VPWR |
| XP2 | pfet_01v8 | 0.42 | A2 CLK C2 |
| XTG2N | nfet_01v8 | 0.56 | X CKB B2 |
| XTG2P | pfet_01v8 | 0.66 | X CLK B2 |
| XI5N | nfet_01v8 | 0.56 | Q X VGND |
| XI5P | pfet_01v8 | 0.91 | Q X VPWR |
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
| XSN | nfet_01v8 | 0.56 | S1 PP D |
| XSP | pfet_01v8 | 0.66 | S1 PB D |
| XSIN | nfet_01v8 | 0.56 | SB S1 VGND |
| XSIP | pfet_01v8 | 0.91 | SB S1 VPWR |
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

Magic DRC 0, KLayout DRC 0 (cell between taps and 3 x 3 abutment array), LVS match; single cuts 190 (avoidable 0), relaxed-rule misses 214.
Connections 295, single cuts 190 (avoidable 0): licon on diff 93; licon on poly 34; licon on tap 2; mcon on li1 41; via on met1 20;
Single cuts without room are the 0.42 um devices' diffusion contacts (one cut fits) and the split gate contacts (one contact level each side of the channel).

## Characterisation (ngspice, RC-extracted)

rudet_sc__detff_monitor_1: headline numbers from char_<corner>.csv (spice/charlib.py); clk-q at 53.1329 ps slew, 3.4346 fF; setup/hold worst of both edges and D directions at 53.1329 ps CLK slew; energy per bit at 50% activity, one bit per 5 ns, incl. pin drivers; leakage = DC mean of 8 states, VPWR plus pin drivers

| corner | metric | value | unit |
|---|---|---|---|
| tt_025C_1v80 | clkq_riseedge_qrise | 193 | ps |
| tt_025C_1v80 | clkq_riseedge_qfall | 300.5 | ps |
| tt_025C_1v80 | clkq_falledge_qrise | 260.9 | ps |
| tt_025C_1v80 | clkq_falledge_qfall | 277.1 | ps |
| tt_025C_1v80 | clkerr_riseedge_errrise | 902.2 | ps |
| tt_025C_1v80 | clkerr_riseedge_errfall | 445.3 | ps |
| tt_025C_1v80 | clkerr_falledge_errrise | 895.9 | ps |
| tt_025C_1v80 | clkerr_falledge_errfall | 420.9 | ps |
| tt_025C_1v80 | setup_worst | 586.5 | ps |
| tt_025C_1v80 | hold_worst | 579.5 | ps |
| tt_025C_1v80 | mpw_high | 179.3 | ps |
| tt_025C_1v80 | mpw_low | 258.9 | ps |
| tt_025C_1v80 | energy_per_bit | 193.1 | fJ |
| tt_025C_1v80 | leakage_mean | 1.358 | nW |
| ss_100C_1v60 | clkq_riseedge_qrise | 333.6 | ps |
| ss_100C_1v60 | clkq_riseedge_qfall | 462.6 | ps |
| ss_100C_1v60 | clkq_falledge_qrise | 359.2 | ps |
| ss_100C_1v60 | clkq_falledge_qfall | 410.5 | ps |
| ss_100C_1v60 | clkerr_riseedge_errrise | 1412 | ps |
| ss_100C_1v60 | clkerr_riseedge_errfall | 707.9 | ps |
| ss_100C_1v60 | clkerr_falledge_errrise | 1387 | ps |
| ss_100C_1v60 | clkerr_falledge_errfall | 653.2 | ps |
| ss_100C_1v60 | setup_worst | 1482 | ps |
| ss_100C_1v60 | hold_worst | 920.5 | ps |
| ss_100C_1v60 | mpw_high | 503.2 | ps |
| ss_100C_1v60 | mpw_low | 462.8 | ps |
| ss_100C_1v60 | energy_per_bit | 155.5 | fJ |
| ss_100C_1v60 | leakage_mean | 7.533 | nW |
