# Monte Carlo wall times (`make montecarlo`, `spice/montecarlo.py`)

Measured on 2026-12-16 with `-j 3` (3 ngspice processes) on the shared 8-core machine, while
other jobs kept its load at about 7-23: the times are pessimistic for an idle machine.

## The run behind reports/montecarlo.md

`spice/montecarlo.py -j 3 --samples 500 --setup-samples 15 --stop-after 56`

| what | value |
|---|---|
| wall time | 3468 s (57.8 min) at -j 3 |
| sessions run | 102 of 2100 (5 samples each); 1998 not started after the 56-minute limit |
| samples | 25 per DETFF / monitor and corner, 20 for dfxtp_1 (its 5th session was not started): 515 |
| with set-up bisections | the first 15 samples of every cell and corner |
| session time, pattern + 4 set-up bisections (5 copies) | 72-102 s a DETFF, 410 s the monitor, 39 s dfxtp_1 (2 cases) |
| session time, pattern only (5 copies) | 40-53 s a DETFF, 139 s the monitor, 38 s dfxtp_1 |
| model loading per session | about 8 s (`tt_mm`) |

More copies per session load the models fewer times but run slower per copy (every copy adds
time points: 4 copies 8.5 s a copy, 12 copies 13.7 s a copy, proposed at tt), so 5 it is.

## What the full 500-sample run costs (estimate from the session times above)

7 cells x 3 corners x 100 sessions:
- with the set-up bisection on every sample: about 72 core-hours, i.e. about **36 h on 2 cores**
  (about 24 h on 3);
- the pattern bench only (functional yield and clk-Q) on every sample: about 35 core-hours, about
  **17 h on 2 cores**.

Neither fits a working day on 2 or 3 cores; on all 8 cores of an idle machine the full run with
set-up is about 9 hours. `MC_MINUTES=N` bounds it, and the report states how many samples ran.

## Smoke test in `make check`

`tests/test_montecarlo.py`: 20 samples of the proposed DETFF at tt (two sessions of 10, pattern
only, -j 2), then the same with the statistics off (must be refused). See benchmarks/ci-times.md.
