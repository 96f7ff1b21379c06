# `spice/compare.py` wall time

Full run: 7 RC extractions plus 105 ngspice sessions: 7 setup/hold bisections, 56 pattern sessions
(each cell × 4 clocks × 2 groups of 3 supplies) and 42 Table 2 pattern sessions. ngspice-45 with
`.options klu`, 5 ps max step, one thread per session. Machine: 8 cores (Intel Xeon, 1 thread a
core), shared with other jobs at the time.

| command | wall time | CPU (user) | load average while it ran |
|---|---|---|---|
| `/usr/bin/python3 spice/compare.py` (`-j 8`, all cores) | 349 s | 32 min | 4-20 (another helper's ngspice jobs were running) |
| same, second run | 632 s | 38 min | 18-21 (another helper's `charlib.py -j 8` was running: 2x oversubscribed) |
| `taskset -c 0,1 /usr/bin/python3 spice/compare.py -j 2` | 1417 s | 39 min | 5-21 (other load on the remaining cores) |

About 35-39 CPU-minutes are needed in all, so ~5 min on a quiet 8-core machine and ~20-24 min on two
cores. The longest single sessions are the monitor's (the largest extracted netlist: 56
transistors, ~1.5k R): the 100 MHz patterns take ~3 min each and its setup/hold bisection ~4 min.
Jobs are started longest first.

The sparse-1.3 solver (ngspice's default without `.options klu`) was 3x slower on the monitor
netlist: 26.6 s against 9.6 s of analysis for one 41 ns pattern run.
