**Double-height row cell of the timing monitor, drive 2** (the circuit of `rudet_sl__detff_monitor`: the proposed DETFF, a
shadow latch that samples D a delay Td after every clock edge, and a static compare that raises
ERR when the two differ) on the kit's double-height site `unithddbl`, 5.44 um high. Rails VGND /
VPWR / VGND, so it sits on two kit rows (the lower one upright, the upper one mirrored) and abuts
sky130_fd_sc_hd cells on both sides in both rows; 27.14 um (59 sites) wide.

**Count:** 68 transistors: the slice's 64, a second n finger (0.56 um) on I1 and on I3 as in rudet_sc__detff_proposed_1, and a second output-inverter (INV5) finger (n 0.56, p 0.91) in parallel, which doubles the Q drive.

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
