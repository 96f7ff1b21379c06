# CI wall times (`.ci/run` on a fresh clone)

Measured on 2026-12-16. The budget is 60 minutes with 2 cores.

| run | `make` (build, draw, sign off, inverter sim, datasheets) | `make check` (all tests) | total |
|---|---|---|---|
| all 8 cores, final main (31 tests, with the Liberty tests) | 42 s | 302 s | 344 s (5.7 min) |
| all 8 cores, before the Liberty tests | 37 s | 259 s | 296 s (4.9 min) |
| 2 cores (`taskset -c 0,1 bash .ci/run`), before the Liberty tests (27 tests) | 53 s | 569 s | 623 s (10.4 min) |

Slowest tests on 2 cores:

| test | time |
|---|---|
| `test_func` (12 extracted-netlist simulations with iverilog comparisons) | 554 s |
| sign-off of every cell | 134 s |
| `.mag` against GDS extraction | 100 s |
| swapped-input simulation | 45 s |

The Liberty tests add one re-simulated arc per cell, about 25 s on 8 cores; on 2 cores this
leaves the run well inside 60 minutes.

The tests run side by side (`tests/run.py -j nproc`). On 2 cores the function test alone sets the
total; most of it is the monitor's two runs (about 170 s each).

Library generation runs `benchmarks/generate.sh` against the 1 s goal. Every cell, its sign-off
contexts, GDS, `.mag` and LEF take about 0.03 s.

## Test tile (issue 5, `tests/test_tile.py`), added on branch `tile`

Measured with one test worker on a loaded 8-core machine (other jobs running):

| test | time |
|---|---|
| `test_tile_ring_period_tt_ss` (two RC extractions, two ngspice sessions side by side, 42 ns of a 41-stage ring) | 121 s |
| `test_tile_parts_sign_off` (4 parts: both DRC decks, LVS, audit) | 78 s |
| `test_tile_monrow_shadow_cut_fails_lvs` | 30 s |
| `test_tile_ring_feedback_cut_fails_lvs` | 14 s |

About 4 minutes on one worker, under 3 minutes on 2 cores. The ERR sweep (`make tile-sweep`,
about 4 minutes per corner with 2 ngspice processes) is not in `make check`.
