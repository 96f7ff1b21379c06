# Rudet: an open SKY130 cell and test-tile generator

Rudet is a C++17 program, with its own geometry core, that draws, checks and characterises
SKY130 cells for a study of double-edge-triggered flip-flops (DETFFs) and their timing monitors.
Every cell is generated from source: layout (GDS and Magic `.mag`), LEF, and reports. Each one is
signed off with Magic and KLayout DRC, netgen LVS against a CDL written by hand, and a yield audit.
Only the sky130A processes under `$PDK_ROOT` are used. No kit cell is copied.

## Cells

| cell | what | transistors |
|---|---|---|
| `rudet_sl__tap` | tap slice: rails, n-well and substrate taps | 0 |
| `rudet_sl__inv` | slice inverter (drawn by hand in code; the ring-oscillator stage) | 2 |
| `rudet_sl__detff_hossain` | DETFF after Hossain: NMOS pass gates, PMOS clocked feedback | 18 |
| `rudet_sl__detff_blair` | DETFF after Blair: transmission gates in the paths and the feedback | 24 |
| `rudet_sl__detff_khan` | DETFF after Khan: TG master and slave, PMOS pass feedback | 22 |
| `rudet_sl__detff_pedram` | DETFF after Pedram: data-steered clock feedback | 20 |
| `rudet_sl__detff_proposed` | the paper's proposed DETFF: NMOS pass master, TG slave, PMOS feedback | 20 |
| `rudet_sl__detff_celement` | 16 nm paper's existing DETFF: two static latches, C-element output | 30 |
| `rudet_sl__detff_nand` | 16 nm paper's circuit I: two static latches, NAND multiplexer output | 30 |
| `rudet_sl__detff_nand_balanced` | 16 nm paper's circuit II: the NAND DETFF with path-balanced clock phases | 34 |
| `rudet_sl__detff_celement_balanced` | the C-element DETFF with the same path balancing | 34 |
| `rudet_sl__detff_monitor` | timing monitor: proposed DETFF, shadow latch sampling D at edge + Td, `ERR` | 56 |
| `rudet_sl__nand2` | slice nand2 (the ring oscillator's enable stage) | 4 |
| `rudet_sl__or2` | slice or2 (collects the monitor row's ERR flags) | 6 |
| `rudet_sl__tapsel` | tapped delay-line stage: inverter plus tap select on an OR chain | 12 |
| `rudet_sl__mux2` | slice 2:1 mux, Y = SE ? SI : DATA (the array's scan mux) | 14 |
| `rudet_sl__clkgate` | slice clock gate, GCLK = EN & CLK, drive 8 (the array's row clock) | 24 |
| `rudet_sc__inv_1` | row-cell inverter on the kit's `unithd` site | 2 |
| `rudet_sc__detff_proposed_1` | the proposed DETFF as a row cell (`unithd`); second n finger on I1, I3 | 22 |
| `rudet_sc__detff_proposed_2` | the same with a second output-inverter finger (drive 2) | 24 |
| `rudet_sc__detff_hossain_1` | Hossain's DETFF as a row cell | 18 |
| `rudet_sc__detff_blair_1` | Blair's DETFF as a row cell | 24 |
| `rudet_sc__detff_khan_1` | Khan's DETFF as a row cell | 22 |
| `rudet_sc__detff_pedram_1` | Pedram's DETFF as a row cell | 20 |
| `rudet_sc__detff_celement_1` | the 16 nm paper's C-element DETFF as a row cell | 30 |
| `rudet_sc__detff_nand_1` | the 16 nm paper's NAND DETFF (circuit I) as a row cell | 30 |
| `rudet_sc__detff_nand_balanced_1` | the NAND DETFF with path balancing (circuit II) as a row cell | 34 |
| `rudet_sc__detff_celement_balanced_1` | the C-element DETFF with path balancing as a row cell | 34 |
| `rudet_sc__detff_monitor_1` | the timing monitor as a double-height row cell (`unithddbl`, taps of its own) | 66 |
| `rudet_sc__detff_monitor_2` | the same with a second output-inverter finger (drive 2) | 68 |

Each cell has a folder `cells/<cell>/` with these files:
- the hand-written CDL;
- the Verilog model with a `specify` block, for the DETFFs;
- the generated LEF;
- `notes.md`: circuit, transistor count, the choices the paper leaves open, and sizing reasons;
- the generated `datasheet.md`.

### The 16 nm paper's DETFFs (issue 8)
`../shared/reference/detff-nand-c-element-16nm.txt` compares a C-element DETFF with two NAND-based
ones (circuit I, and circuit II with path balancing). All four of our cells share the same two
static, ratio-free latches, so only the output stage and the clock paths differ:
- `detff_celement`: a C-element on the latches' storage nodes. The paper's *weak* keeper cannot
  be overpowered at L = 0.15 um in a 1.0 um p row, so the keeper is conditional (the static
  C-element). 30 transistors; the paper has 28.
- `detff_nand`: a NAND multiplexer, Q = A1 while CLK = 1 and B1 while CLK = 0. 30 transistors;
  the paper has 22, a saving that must come from latches it does not draw.
- `*_balanced`: the true clock phase passes an always-on TG whose gates come from a tie pair.
  It then reaches every clocked gate together with CKB. That is 4 more transistors, as in the
  paper.

Each cell's `notes.md` gives the counts and every open choice. The glitches at Q are counted in
the comparison session (`make compare`, which includes the four cells; the committed
`reports/compare.md` is a tt run with all ten slices, 60 min on 2 cores). One of its 165 points is
an ERROR: the monitor at 100 MHz and 2.0 V, where ngspice stops with "timestep too small" on the
CLK driver's source, also when run alone and with Gear integration. There is no `reports/16nm/`
folder.

### Row cells and the block (issue 6)
Row cells (`rudet_sc__*`) sit on the kit's `unithd` site beside `sky130_fd_sc_hd` cells: 2.72 um
high, width a multiple of 0.46 um, the kit's rails, wells and implants, `VPWR`/`VGND`/`VPB`/`VNB`
as the kit has them, signal pins on met1 (met2 inside the cell is OBS in the LEF). They are drawn
by the same gate-matrix builder in its row form: the devices are placed automatically (an
ordering search for the fewest nets crossing a column; seeds are retried until one routes) and
routed on li1, met1 and met2 with thin wires. Cut pads are elongated in y, so cuts of different
nets sit in neighbouring columns of one routing row, as over the kit's contact columns; that is
what lets the DETFFs route in the 2.72 um row.
- Sign-off of each: both DRC decks between the kit's tap cells (`<cell>__ctx`) and in an
  abutment array (`<cell>__array`; a cell wider than 7 um gets five rows with staggered kit taps,
  so that two cells abut right edge to right edge and left to left), LVS against a hand CDL,
  yield audit. `flow/row_context.py` builds the contexts from the kit's tap cell, read in place.
- Liberty at tt and ss: the DETFFs with `spice/charlib.py` like the slices; the inverter with
  `spice/charinv.py`. Verilog models as the slices.
- The proposed row cells have a second n finger on I1 and I3 (the inverters after the NMOS pass
  master), so the degraded high on A1 / A2 still flips them at ss. Their worst set-up time at ss
  is 1.51 ns (drive 1) and 1.71 ns (drive 2); all row DETFFs pass the 250 MHz double-edge
  function bench (`test_func`) at tt and ss.
- Transmission-gate cells (Blair, Khan, Pedram): a TG has its n and p gates on opposite clock
  phases, and the row's single poly-contact level cannot split a column's gate. The placement
  pairs the n half of one TG with the p half of another TG on the same phase, so every column
  stays joint. What these cells lacked was router effort: the negotiated rip-up gave up after 600
  rounds. Each cell has a `RowSearch` (`src/cells/matrix.hpp`, set in `src/cells/registry.cpp`):
  a budget of 3000-4000 rounds, and the placement seed that routes, so generation stays quick.
  The order search for Khan's cell and the NAND cells may also re-pair the n and p halves of
  one phase, and it does not pull the pin nets to the cell edges. The defaults are the search the first row cells were drawn
  with, so their layouts (and their Liberty) are unchanged.
- The 16 nm paper's four DETFFs (two static TG latches, then a C-element or a NAND multiplexer)
  route the same way: 21.2-27.6 um wide. The block puts a kit tap every 27.6 um in each inner
  row (ORFS `tapcell -distance 14`, checkerboard), so a row cell must fit in the 27.1 um between
  two taps, or in the 27.6 um from the core edge to the first tap. The balanced C-element cell
  uses the placement search without re-pairing (25.8 um); with re-pairing it is 28.5 um wide.
- The timing monitor is a double-height row cell (`Form::dbl` in `src/cells/matrix.hpp`):
  `rudet_sc__detff_monitor_1` (66 transistors) and `_2` (drive 2, 68), 27.14 x 5.44 um on the
  kit's `unithddbl` site. Why not one row: 66 transistors need about 30 um of gate columns in one
  2.72 um row, more than the 27.1 um between the block's taps; a narrower one-row cell would need
  fewer columns than it has gates. In two rows (VGND / VPWR / VGND, the upper row the mirror
  image of the lower) each row is placed on its own (the lower one: the proposed DETFF with the
  two fingers and the compare; the upper one: delay line, window and shadow latch), within 58
  columns, and the cell is routed as a whole; the nets between the rows cross the middle rail on
  met2. Each row has a tap column of its own (p-tap on VGND, n-tap on VPWR, implant patches), so
  the cell meets LU.2 / LU.3 by itself and abuts another monitor directly; like the kit's tap
  cell it has VPWR and VGND only (no VPB / VNB). Its sign-off contexts (`flow/row_context.py`) put
  kit taps in both rows at both ends, and the array stacks three double rows of three abutting
  cells. Function at tt and ss in `test_func`; the router's thin style also fills a net's own
  notches narrower than the spacing (a met1.2 the monitor showed).
  In the block it needs two rows free of taps over 27.14 um, which the platform's staggered taps
  never leave (13.3 um at most): `flow/block/tapcell.tcl` draws the same pattern and pitch as
  `tapcell -distance 14` but puts both rows of every other n-well pair (rows 2-3, 6-7, ...) on the
  same columns, with a tap at the row end where needed, so every diffusion stays within 13.8 um of
  a tap of its own well. `flow/block/monitor_pdn.tcl` takes the power grid's via stacks off the
  monitors' middle rails (the cell's met2 crosses there; the followpin stays, joined elsewhere).
- `make block` (`flow/block/`): a small double-data-rate datapath with every row cell and kit
  logic through OpenROAD-flow-scripts (synthesis, placement, CTS, routing), then route DRC,
  OpenSTA with our Liberty and the kit's (both clock edges), Magic full DRC and netgen LVS of the
  merged GDS against the CDL OpenROAD writes. Summary in `reports/block.md`; nothing routed is
  committed. `reports/area.md` (`flow/area_report.py`) sets each row cell beside dfxtp_1.

### How a DETFF slice is drawn
`src/cells/matrix.cpp` is a gate-matrix builder, working in four steps.
1. Each cell is given as transistors plus the order they sit in along the n row and the p row:
   chains that share diffusion, listed in `src/cells/detff.cpp`.
2. Source/drain and gate columns alternate on a 0.46 um grid.
   - A gate whose n and p halves share a net gets one poly line and a two-cut contact in the
     middle of the channel.
   - Split gates, such as a transmission gate's, get one contact next to each row.
3. `src/route/grid_router.cpp` routes every net on li1, met1 and met2. Its grid pitch makes any
   two occupied nodes DRC-clean at the relaxed rules, so the routes are correct by construction.
   It uses negotiated rip-up, and adds a second cut to every via and mcon that has room: in line
   inside existing wires, or by taking a free neighbouring node.
4. Single cuts remain in only two places, and the yield audit lists them:
   - the 0.42 um devices' diffusion contacts (one cut fits);
   - the split-gate contacts.

## After cloning: two commands

```
make          # build the program, draw every cell and the test tile, sign each off (one line each, then tables)
make check    # every test: C++ unit tests (ctest) and the sign-off, view and damage tests
```

`make` signs off every tile part and the top tile too (`build/reports/tile_signoff.csv`, same columns). It writes `build/reports/signoff.csv` with these columns: Magic DRC, KLayout DRC, LVS, single
cuts, avoidable single cuts, relaxed-rule misses. It also writes the inverter's delay report,
`cells/rudet_sl__inv/inv_delay.md`. CI (`.ci/run`) runs both commands on a clean clone and ends
with `N passed, N failed`.

### What a machine needs
The `chip` machine kind has all of it: g++ 12, CMake, Boost headers (Boost.Polygon), Magic,
netgen, KLayout (with `klayout.db` in `/usr/bin/python3`), ngspice, and the sky130A kit at
`$PDK_ROOT` (default `/opt/pdk`). On a fresh machine, `.ci/run` installs whatever is missing.
Tools come from Debian (`cmake g++ libboost-dev magic netgen-lvs ngspice klayout`). The
`klayout` Python module comes from PyPI. Tests run with `/usr/bin/python3` and the standard
library plus `klayout.db`. There is no pytest on this machine, so `tests/run.py` is a small
runner of our own.

## The comparison session (`make compare`)
`spice/compare.py` extracts every DETFF and the kit's `sky130_fd_sc_hd__dfxtp_1` with R and C. It
reads the kit's GDS in place, at run time. It then simulates:
- each DETFF at 100, 200, 250 and 400 MHz, beside dfxtp_1 at twice that clock;
- supplies from 1.2 to 2.0 V;
- the paper's Table 2 data patterns.

D and CLK are driven through inverters whose energy is counted. The session reports energy per
bit (total and cell-only), clock-to-Q per edge, set-up and hold for the four edge cases, and
Pedram's input contention. Every failure is listed.

Results go to `reports/compare.md` and `.csv`; wall times are in `benchmarks/compare-times.md`.
Main findings so far (tt, 1.8 V):
- **Cell-only energy:** the DETFFs draw less from VPWR than dfxtp_1 at the same data rate
  (proposed 42.6 fJ/bit against 55.8).
- **Total energy:** only Hossain is below dfxtp_1 (62 against 70 fJ/bit). The others lose the
  advantage in their unbuffered D and CLK pins, which measure 5-21 fF against about 1.9 fF. The
  next sizing step is to buffer the inputs and shrink the clocked devices.

## Statistical yield (`make montecarlo`)
`spice/montecarlo.py` runs every DETFF of `build/rudet list` (the slices, the 16 nm slices and the
row forms `rudet_sc__detff_*`), the monitor and the kit's `dfxtp_1` (extracted from the kit's
layout at run time) under the kit's statistics, on the RC-extracted netlists:
- **tt** (1.8 V, 25 C) and **low** (tt, 25 C, the lowest supply at which the cell passes at
  200 Mbit/s in `reports/compare.csv`; a row form takes its slice's): kit section `tt_mm`
  (mismatch, `MC_MM_SWITCH=1`) with `.param MC_PR_SWITCH=1` (process draws). The kit's `mc`
  section has the same process switch but does not define `special_nfet_01v8`, which dfxtp_1 uses.
- **ss** (1.6 V, 100 C): kit section `ss_mm` (the ss corner with mismatch).

Each ngspice session holds 5 copies of the cell, each with its own D source and its own draws,
and has its own seed (`.option seed`). Per sample: the 16-bit pattern on both clock edges
(functional pass = bit exact), clock-to-Q, and set-up and hold for the four edge cases by
bisections run on all copies at once (resolution 19-38 ps, stated in the report). A sample whose
transient stops early is counted as *nonconv*, never as a pass. Results: `reports/montecarlo.md`
and `.csv` (yield with a Wilson 95% interval, mean, sigma and worst clock-to-Q, set-up and hold,
the Liberty set-up and hold against the Monte Carlo mean + 3 sigma); the datasheets quote the yield.
`MC_SAMPLES=N`, `MC_SETUP=N` / `MC_HOLD=N` (set-up / hold on the first N samples) and
`MC_MINUTES=M` bound the run; `MC_CELLS=a,b` with `MC_MERGE=1` runs some cells and keeps the
committed rows of the others. The committed report: the first seven cells from a 58-min run on 3
cores (25 samples per cell and corner, 20 for dfxtp_1, set-up on 15, no hold), the 16 nm slices
and the row forms merged in from a second run (10 samples per cell and corner with set-up and hold on all of
them, 53 min on 2 cores), and the 16 nm slices' `low` rows (1.2 V, from the new
`reports/compare.csv`; 10 samples with set-up and hold, 23 min on 2 cores); the full 500 would take
about 36 h on 2 cores (`benchmarks/montecarlo-times.md`). `make check` has a 20-sample smoke run
that fails when the statistics are off, and a merge test without simulation.

Findings of the second run (10 samples, intervals wider still): the 16 nm slices (celement,
nand and their balanced forms) and the row forms of Blair, Khan and Pedram pass every sample at
tt and ss; at ss the row forms proposed_1 (8/10), proposed_2 (7/10) and hossain_1 (7/10) lose
samples as their slices do. The Liberty hold values lie 0-70 ps below the Monte Carlo mean + 3
sigma in most cases (a resolution step of 19-31 ps is part of that); at ss the cases with failing
samples spread much wider (hossain_1 up to 560 ps, proposed_1 up to 385 ps).

Findings so far (25 samples per cell and corner, so the 95% intervals are wide): at ss, 1.6 V,
100 C, Hossain passes 20/25, the proposed cell 19/25 and the monitor 20/25 (failing samples
lose captures: Q stays low where the pattern has ones, seen on the proposed cell), while Blair, Khan, Pedram
and dfxtp_1 pass every sample. At tt, 1.8 V and at each cell's lowest working supply every
sample passes. The Liberty set-up values (nominal models) lie mostly 10-350 ps below the Monte
Carlo mean + 3 sigma (optimistic for a 3-sigma die); for the D-rise cases of the proposed cell
and the monitor at tt they lie 100-150 ps above it. At ss many samples of Hossain, the proposed
cell and the monitor reach the top of the set-up window (1 ns) in the D-rise cases; there the
Monte Carlo values are lower bounds (the report's flag column).

## Liberty (`make characterise`, `make liberty`)
`spice/charlib.py` characterises every DETFF on its RC-extracted netlist at `tt_025C_1v80` and
`ss_100C_1v60`. It covers:
- clock-to-Q and output transition for 5 x 5 slew and load points, on both CLK edges;
- set-up and hold for rising and falling CLK and D;
- minimum pulse widths, pin capacitances, energy and leakage.

The raw results are committed as `cells/<cell>/char_<corner>.csv`. From them, `flow/liberty.py`
writes `cells/<cell>/<cell>__<corner>.lib`, and `flow/specify.py` writes the Verilog `specify`
values. Double-edge cells are `dont_use` (yosys would otherwise map ordinary flops onto them),
and they carry `rising_edge` and `falling_edge` arcs so that STA times both edges.
Every DETFF, the four 16 nm paper cells included, has both views. About 12 minutes per slice
and corner on 3 loaded cores (the four 16 nm cells at tt and ss: 144 sessions, 93 min at
`-j 3`).

### Corners (`make corners`, issue 8)
`flow/corners.py` characterises every DETFF (slices and `rudet_sc__detff_*`) with the same
`spice/charlib.py` benches at five more corners, named as the kit's `sky130_fd_sc_hd` Liberty
files. The models are sections of the kit's `combined/sky130.lib.spice`:

| corner | kit section | VDD | T |
|---|---|---|---|
| `ff_n40C_1v95` | `ff` | 1.95 V | -40 C |
| `ss_n40C_1v60` | `ss` | 1.60 V | -40 C |
| `ff_100C_1v95` | `ff` | 1.95 V | 100 C |
| `sf_025C_1v80` | `sf` (slow N, fast P) | 1.80 V | 25 C |
| `fs_025C_1v80` | `fs` (fast N, slow P) | 1.80 V | 25 C |

It runs corner by corner. For each corner, charlib runs every session `JOBS` wide and prints a
line per session. `flow/liberty.py` then writes `cells/<cell>/<cell>__<corner>.lib`, and
`spice/compare.py --corner C` writes `reports/corners/compare_<corner>.md` and `.csv` (every table
at the corner's own supply, no supply sweep). A corner's CSVs are written when its run ends, so
an interrupted run keeps the finished corners.
- A cell with any failed measurement at a corner gets no Liberty there. Its CSV goes to
  `build/corners/`; `reports/corners_failures.csv` (committed) keeps the count of failed rows
  and the first failure, and the report names it.
- `reports/corners.md` gathers the headline numbers of every cell at every corner and the wall
  times (`reports/corners_times.csv`).
- `CORNER_LIST="ff_n40C_1v95 ..."` and `CORNER_CELLS=a,b` restrict the run.
- `CORNER_MISSING=1` resumes it: only the cell-corners with neither a committed CSV nor a
  recorded failure are run, and a corner's comparison only where it has no CSV yet.
  `CORNER_GROUP=N` characterises N cells at a time inside a corner, so that a run stopped
  mid-corner keeps its finished groups (a charlib run writes its CSVs when it ends).
- The sf and fs views are checked in OpenSTA beside the kit's tt Liberty, because the kit ships
  no skewed-process Liberty.
- Not part of CI: the full run is about 50 CPU-hours (a plain DETFF 10-20 CPU-minutes per
  corner, a monitor about an hour, a corner's comparison about 45 CPU-minutes).
  `tests/test_corners.py` is its quick check (see Tests).

Status (issue 8, `reports/corners.md`, `reports/corners_failures.csv`): the slices are done but
for the monitor; half the row DETFFs and both monitors are still to run.
- Every slice DETFF but the monitor (Hossain, Blair, Khan, Pedram, proposed and the four 16 nm
  slices) is characterised at all five corners, and has Liberty at each one it works at.
- Where a cell does not work, it has no Liberty, and the failure is recorded:
  - Hossain's and the proposed slice fail at `ss_n40C_1v60`: Q does not reach the captured
    value in their delay benches (the proposed cell's Q stays low where a 1 was captured;
    Hossain's stops at 0.8 V where a 0 was). Their NMOS pass gates hand the latch a high of
    VDD - Vth, and at -40 C, 1.6 V that is too weak to flip it. The ss Monte Carlo samples fail
    the same way.
  - The NAND slice (circuit I) fails at `ff_n40C_1v95`, in 2 of its minimum-pulse-width
    sessions: Q reaches its level, then crosses back after the first edge. That is a glitch at
    the NAND multiplexer output, which the pulse-width criterion forbids. Its balanced form
    (circuit II) passes there.
- The row cells run so far (proposed_1, proposed_2, Hossain, Blair, Pedram at all five corners): Blair
  and Pedram work at all of them. Hossain_1, proposed_1 and proposed_2 fail at
  ss_n40C, as their slices do. proposed_1 and proposed_2 also fail at ff_n40C, in one leakage
  state only: the DC operating point of (CLK=0, D=0, Q=1) did not converge from its `.nodeset`
  values, and ngspice's gmin stepping then found the Q=0 solution. The 30 ns transient before it
  holds Q=1, so this looks like a limit of the leakage bench rather than a lost state. It is not
  settled.
- The comparison beside dfxtp_1 (`reports/corners/compare_<corner>.md`, all ten slices) is written
  at all five corners. Findings:
  - At ss_n40C Hossain, the proposed cell and the monitor fail (24 FAIL points; their set-up
    and hold references fail, so those points are ERROR); the others pass everywhere.
  - At fs (fast N, slow P) Hossain, the proposed cell and the monitor (built on the proposed
    cell) fail at 400 MHz (800 Mb/s): Hossain's and the proposed cell's set-up time there is
    about 1.2 ns, as long as the 1.25 ns bit.
  - Every other point at ff_n40C, ff_100C, sf and fs passes.
  - Path balancing and the NAND DETFF's glitches at Q (count / energy over the 10 runs):
    - at ss_n40C it removes them (22 / 63 fJ -> 0);
    - at the other corners it keeps the count (22) and cuts the energy 2.9-3.9x (ff_n40C 157
      -> 57 fJ, ff_100C 131 -> 44, sf 93 -> 27, fs 103 -> 26).
    - The C-element cells glitch once at ss_n40C (energy below 0.1 fJ), with and without balancing,
      and never elsewhere.
- Khan_1 and the four 16 nm row cells are done at ff_n40C and ss_n40C, where all five work
  (at ff_n40C the NAND row cell too, unlike its slice).
- Still to run: those five at ff_100C, sf and fs, and the two monitors (slice and row
  forms) at every corner. Resume with
  `make corners CORNER_MISSING=1 CORNER_GROUP=5`.
  - What remains is about 25 CPU-hours, 4-5 hours on 8 cores. Measured this session: a group of
    4-5 plain DETFFs took 9-14 min per corner at -j 6, and a corner's comparison 15-27 min at
    -j 2-3.

## The slice and its pitch

A *slice* is a full-custom, pitch-matched horizontal strip. No row template is used.

- **Pitch (height) 4.08 um = 12 x 0.34 um, fixed.** 0.34 um is one routing track: met1 and met2
  width plus spacing at the relaxed rules (0.17 + 0.17). Twelve tracks hold:
  - two 0.48 um met1 rails, each with a tap strip under it;
  - an n row and a p row sized for two-cut diffusion contacts. 0.66 um is the least diffusion
    width that takes two licons above each other at the relaxed enclosure
    (2 x 0.17 + 0.20 + 2 x 0.06). The p row is 1.0 um;
  - the relaxed tap-to-diffusion and well spacings;
  - a middle channel for two-cut poly contacts and mcon/via stacks up to met2.

  A pitch of 10 tracks (3.40 um) leaves no channel once the rails, rows and relaxed spacings
  are in.
- Widths are whole tracks (multiples of 0.34 um).
- VGND (with p-taps) runs on the bottom edge. VPWR (with n-taps and the n-well) runs on the top
  edge. Slices abut side by side, and they stack when every other row is mirrored (MX), which
  shares the rails.
- Every slice carries its own well and substrate taps.
- Signal pins are met2 stubs on the data track (y = 2.04 um, track 6). Inputs touch the left
  edge and outputs touch the right edge, so an output abuts the next slice's input.
- All of these numbers are written once, in `src/cells/slice.hpp`.

## The test tile (`make tile`, issue 5)

The shuttle tile's parts are generated from the slices by abutment (`build/rudet tile --all`,
`src/tile/`); only met2 straps, met2 lines in tap-slice columns, power straps and a met1
channel are added between slices. Parts, pins and how they are built: `docs/tile.md`.
Results: `reports/tile.md`.

- `rudet_tile__ring`: 41-stage ring oscillator (nand2 enable + 40 slice inverters), buffered
  tap to `OUT`.
- `rudet_tile__chain`: 12 slice inverters, the stage delay the ring is checked against.
- `rudet_tile__taps`: tapped delay line, 16 one-hot taps (used twice: data and clock path).
- `rudet_tile__monrow`: two timing monitors on a shared D and CLK, ERR flags ORed to `ERR`.
- `rudet_tile__array`: 8 x 8 proposed DETFFs, each behind a scan mux (`rudet_sl__mux2`); a
  row is written through its clock gate (`rudet_sl__clkgate`, WE<r> & CLK) with column data
  `DATA<c>`; with SE = 1 the 64 bits shift out at `SO`, one per clock edge (both edges).
  222.36 x 51.12 um. `rudet_tile__array_row` (1 x 8) and `rudet_tile__array_col` (8 x 1) are the
  same generator's row and column for the extracted-netlist check.
- Array options (issue 8): the array's flip-flop can be any slice DETFF with D, CLK, Q
  (`rudet_tile__array_<o>`, 8 x 8, and `rudet_tile__array_row_<o>`, 1 x 8, for `o` = hossain,
  blair, khan, pedram, celement, celement_balanced, nand, nand_balanced); the top tile keeps the
  proposed one. `make` signs off the option rows, `make array-options` the 8 x 8 arrays and every
  option row's write/scan at tt and ss (`reports/tile_array_options.md`). See `docs/tile.md`.
- `rudet_tile__top`: the tile, 754.46 x 55.33 um: every part on a channel with the power buses;
  the two tap lines drive the monitor row's D and CLK (through its input buffers); 61 signal pins and VGND/VPWR on met2 at
  the bottom and top edges (pin list in `docs/tile.md`).

`make tile` signs off every part (`flow/signoff_part.sh`: both DRC decks, netgen LVS against
`tile/<part>.cdl`, the yield audit) and runs `spice/ring.py`: the ring's period on its
RC-extracted netlist must agree within 10% with 2 x stages x the stage delay of the extracted
chain, at tt and ss. The monitor row's ERR sweep (`spice/err_sweep.py`, C-extracted) sweeps
D's arrival with the two tap lines: the window starts where Q stops taking the new bit and ends
where the shadow latch node stops taking it, and ERR must fire for every arrival inside and
stay quiet outside (one-tap guard, at least 5 arrivals each side); tt is in `make check`,
`make tile-sweep` adds ss (`reports/tile_err_sweep.md`). Found: for a rising D the shadow's
capture was marginal over about 0.5 ns before the window's end, because one slice inverter drove
both monitors' D (a slow rising edge); the monitor row now buffers D and CLK (a clock-gate slice
with EN high on each), which shrank that band to about 0.2 ns at tt (`reports/tile.md`).
The array check (`spice/array_scan.py`, `flow/array_gatesim.py`, `tests/test_array.py`): a
checkerboard and its inverse, written through WE/DATA and read back through the scan chain, bit
exact on the C-extracted row and column (tt at 4 ns, ss at 8 ns per clock period) and on the
whole 8 x 8 at gate level from the hand netlist and the cells' Verilog. `make tile` writes
`reports/tile_parts.md` (every part's area and sign-off, ring, array) with `flow/tile_report.py`;
`reports/tile.md` has the array's and the top tile's results.

## Yield first: the rule table

`tech/sky130_rules.csv` is the single source of every dimension the generator draws. Each row
gives the kit rule id, the kit minimum, a relaxed value, and the reason for it. The generator
draws to the relaxed column only.

The program refuses a table in any of these cases:
- relaxed is not larger than minimum (cut sizes are fixed and must be equal);
- a value is off the 0.005 um grid;
- a rule is missing or duplicated;
- a number is malformed.

Every contact and via that has room gets two cuts. `rudet audit` lists every single-cut
connection, with the two conductor pieces it joins and whether a second cut would fit, and exits
non-zero for an avoidable one. It also lists every place that meets only the minimum of a
width, spacing, enclosure or area rule.

## The program

```
build/rudet list
build/rudet gen   [--rules F] [--out DIR] [--jobs N] (--all | CELL...)   # GDS, .mag, LEF + <cell>__ctx, <cell>__array
build/rudet audit [--rules F] [--out DIR] (--all | CELL... | --gds FILE CELL)
build/rudet damage CELL KIND OUT.gds                          # planted damage for the tests
build/rudet dump CELL                                         # flat shapes (readback test)
build/rudet parts [--array-options]                           # the test tile's parts (the array options' 8 x 8)
build/rudet tile  [--rules F] [--out DIR] (--all | PART...)   # GDS and .mag of tile parts
```

Bad input exits non-zero with one line on stderr and writes nothing. Bad input means an unknown
cell, a bad option, a missing or malformed rule table, or a missing `PDK_ROOT`. Views are written
to a temporary name and then renamed. Two runs give byte-identical GDS.
`gen` draws independent cells side by side, N at a time (`--jobs N`; by default as many as the
CPUs it may run on, so `taskset` narrows it). The views do not depend on N.
`benchmarks/generate.sh` times the whole library against the one-second goal, one cell at a time
and side by side (`benchmarks/ci-times.md` has the figures).

## Layout of the repository

| path | what |
|---|---|
| `src/geom/` | geometry core (grid, rects, polygons, orientations, cells, arrays), Boost.Polygon regions, GDS writer and reader, `.mag` writer |
| `src/tech/` | SKY130 layer map (GDS pairs, pin purposes) and the rule-table loader |
| `src/devices/` | cut arrays and li1-to-met2 stacks, MOS rows, tap rails |
| `src/cells/` | slice frame, gate-matrix builder (`matrix.cpp`), the DETFF descriptions (`detff.cpp`), the hand-drawn inverter; registry and sign-off contexts |
| `src/route/` | the grid router used by the gate-matrix builder |
| `src/tile/` | the test tile's parts, generated from slices by abutment |
| `tile/` | hand-written structural netlists of the tile's parts |
| `src/views/` | LEF writer |
| `src/audit/` | yield audit and planted damage |
| `cells/<cell>/` | hand-written CDL, committed LEF, short reports |
| `flow/` | Magic Tcl, KLayout and netgen scripts; `signoff_cell.sh` |
| `spice/` | ngspice benches |
| `tests/` | `run.py` runner, tests, `cases/` (inputs we wrote), `unit/` (C++) |

## Tests (`make check`)
The C++ unit tests run under ctest. Everything else runs through `tests/run.py`:
- **Command line:** bad input is refused (unknown cell, bad option, malformed rule tables from
  `tests/cases/`, missing `PDK_ROOT`), and the output is deterministic.
- **Views:**
  - KLayout reads back exactly the shapes written;
  - the `.mag` view extracts like the GDS;
  - the committed LEF equals the generated one;
  - every LEF pin lies on a drawn pin of the same net.
- **Sign-off** of every cell (and, in `test_tile`, every tile part). Where `make` signed a cell or part off in the same build and every input it hashed (`build/signoff/<name>/inputs.sha256`: layouts, hand netlists, flow scripts, the program) is unchanged, the test judges that row instead of signing the same bytes off twice; any change means a fresh sign-off (`test_made_row_is_refused_when_an_input_changed`).
- **Function after extraction:** `spice/detff_func.py` runs each DETFF slice, the monitor and
  each row DETFF on its RC-extracted netlist at tt (1.8 V, 25 C) and ss (1.6 V, 100 C) with a 32-bit pseudo-random D (every edge and D-transition case at least twice, checked by `test_stimulus_covers_every_edge_case`; the bench defaults to 80 bits)
  on both clock edges. It compares every sample of Q and ERR with the Verilog model under
  iverilog.
- **Liberty:**
  - the committed `.lib` files equal the ones regenerated from the committed characterisation
    CSVs;
  - OpenSTA reads them all without warnings and times both CLK edges;
  - one arc per cell is re-simulated and must agree within 10%;
  - a copy with one delay halved must fail on exactly that arc;
  - the row-cell inverter's `.lib` equals the one regenerated from its CSVs.
- **Corners** (`tests/test_corners.py`):
  - the proposed slice is re-simulated at `ss_100C_1v60` and at each `make corners` corner, and its
    four CLK->Q delays must agree within 10% with that corner's `.lib`;
  - a copy with the `ff_n40C_1v95` falling-edge Q-rise delay halved must fail on exactly that arc
    and corner;
  - OpenSTA reads every committed corner view.
- **Block** (`tests/test_block.py`, about 10 minutes with the two timing monitors): `flow/block/run.sh` must route every row
  cell with DRC 0, meet the clock at tt with paths from both edges of every DETFF, and pass Magic
  DRC and netgen LVS of the merged GDS.
- **Monte Carlo smoke run:** 20 samples of the proposed DETFF at tt must differ and capture
  the pattern; the same run with the statistics off must be refused ("STATISTICS OFF").
- **Glitch count** (`test_glitch`): on written Q waveforms, clean transitions give no glitch,
  a dip gives one with its energy, ripple below the hysteresis gives none, and a missing
  transition is not matched to a bump.
- **Kit XOR** (`tests/kit_xor.py`): no cell equals any `sky130_fd_sc_hd` cell, with a control
  case that must be caught.
- **Planted damage:** each must be caught, and the test asserts the specific failure.
  - a met1 or li1 spacing below the rule: both DRC decks name the rule;
  - the only contact of the input removed: LVS names pin A;
  - one cut of a pair removed: LVS stays clean, and the audit flags exactly that connection;
  - D and CLK swapped: LVS names both pins;
  - the shadow latch output cut: LVS names net SB, and the monitor row's ERR sweep fails
    (ERR fires on edges with no D transition; the shadow node no longer holds);
  - a LEF pin moved off its shape;
  - the ring oscillator with its feedback turn cut: LVS of the part fails, DRC stays clean.
- **Test tile** (`tests/test_tile.py`): every part signs off, the top tile included; the ring
  period against the stage delay at tt and ss; the monitor row's ERR sweep at tt; the top
  tile's pins lie on its edges and match its hand netlist (a pin moved inside is caught).
- **Array** (`tests/test_array.py`, about 1.5 minutes on 2 cores): write and scan read-back, bit
  exact, on the extracted row and column at tt and on the 8 x 8 at gate level; a scan link cut
  in a copy of the row's layout fails on chain bit 3 only (bits 4..7 still read back), and a
  link cut in a copy of the netlist fails on exactly chain bits 0..27; a netlist naming an
  unknown cell is refused. Array options: the options are exactly the slice DETFFs with ports D
  CLK Q; each option's hand netlists are the default's with only the flip-flop changed; every
  option's 8 x 8 at gate level; the nand row's extracted write/scan at tt (about 20 s more).

The sign-off of a cell has five parts:
1. Magic `drc(full)` and the kit KLayout deck (`sky130A_mr.drc`, feol+beol) on
   `<cell>__ctx`, which is the cell between two tap slices.
2. The same two DRC runs on `<cell>__array`, a 3 x 3 array with mirrored columns (MY) and rows
   (MX).
3. Magic extraction, then netgen against `cells/<cell>/<cell>.cdl`. A pass needs a unique match
   and no property errors.
4. The yield audit of the GDS.
5. For the inverter, an RC-extracted ngspice run at tt (1.8 V, 25 C) and ss (1.6 V, 100 C).
