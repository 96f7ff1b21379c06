# DETFF Liberty and comparison at every corner (`make corners`)

Written by `flow/corners.py` from the committed `cells/*/char_<corner>.csv` and `reports/corners/compare_<corner>.csv`. Corners are named as the kit's sky130_fd_sc_hd Liberty files; the models are sections of `combined/sky130.lib.spice` (sf = slow N / fast P, fs = fast N / slow P). tt and ss_100C come from `make characterise`; the comparison at tt is `reports/compare.md`. Headline numbers: clk-Q worst of the four arcs, set-up and hold worst of both edges and D directions, at 53.1 ps CLK slew and 3.43 fF; energy per bit at 50% activity incl. pin drivers. `—` = not characterised at that corner (yet).

| corner | section, VDD, T | cells with Liberty | charlib wall time | compare wall time |
|---|---|---|---|---|
| tt_025C_1v80 | tt, 1.8 V, 25 C | 13 of 13 |  |  |
| ss_100C_1v60 | ss, 1.6 V, 100 C | 13 of 13 |  |  |
| ff_n40C_1v95 | ff, 1.95 V, -40 C | 1 of 13 | 16 min (1 cells, -j 3) |  |
| ss_n40C_1v60 | ss, 1.6 V, -40 C | 1 of 13 | 7 min (1 cells, -j 3) |  |
| ff_100C_1v95 | ff, 1.95 V, 100 C | 1 of 13 | 8 min (1 cells, -j 3) |  |
| sf_025C_1v80 | sf, 1.8 V, 25 C | 1 of 13 | 9 min (1 cells, -j 3) |  |
| fs_025C_1v80 | fs, 1.8 V, 25 C | 1 of 13 | 5 min (1 cells, -j 3) |  |

## worst clk-Q (ps)

| cell | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 | ss_n40C_1v60 | ff_100C_1v95 | sf_025C_1v80 | fs_025C_1v80 |
|---|---|---|---|---|---|---|---|
| sl__detff_hossain | 370.7 | 898.4 | — | — | — | — | — |
| sl__detff_blair | 211.9 | 289.9 | — | 344.5 | — | — | — |
| sl__detff_khan | 215.6 | 295.7 | — | — | — | — | — |
| sl__detff_pedram | 210.4 | 295.1 | — | — | — | — | — |
| sl__detff_proposed | 240.5 | 369.9 | 165.7 | — | 168.3 | 243.5 | 253.3 |
| sl__detff_monitor | 346.3 | 522.7 | — | — | — | — | — |
| sl__detff_celement | 362.6 | 509.5 | — | — | — | — | — |
| sl__detff_nand | 253.9 | 351.6 | — | — | — | — | — |
| sl__detff_nand_balanced | 267.2 | 371.1 | — | — | — | — | — |
| sl__detff_celement_balanced | 377.7 | 538.4 | — | — | — | — | — |
| sc__detff_proposed_1 | 239.4 | 369.2 | — | — | — | — | — |
| sc__detff_hossain_1 | 380.4 | 1012 | — | — | — | — | — |
| sc__detff_proposed_2 | 245.5 | 374.1 | — | — | — | — | — |

## setup (ps)

| cell | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 | ss_n40C_1v60 | ff_100C_1v95 | sf_025C_1v80 | fs_025C_1v80 |
|---|---|---|---|---|---|---|---|
| sl__detff_hossain | 384.4 | 1139 | — | — | — | — | — |
| sl__detff_blair | 130.4 | 196.3 | — | 230.6 | — | — | — |
| sl__detff_khan | 115.4 | 166.4 | — | — | — | — | — |
| sl__detff_pedram | 107.5 | 158.5 | — | — | — | — | — |
| sl__detff_proposed | 613.8 | 1303 | 223.5 | — | 233.2 | 342.2 | 1200 |
| sl__detff_monitor | 568.1 | 1248 | — | — | — | — | — |
| sl__detff_celement | 134.8 | 196.3 | — | — | — | — | — |
| sl__detff_nand | 162.9 | 229.7 | — | — | — | — | — |
| sl__detff_nand_balanced | 104.9 | 155 | — | — | — | — | — |
| sl__detff_celement_balanced | 102.2 | 159.4 | — | — | — | — | — |
| sc__detff_proposed_1 | 548.7 | 1625 | — | — | — | — | — |
| sc__detff_hossain_1 | 479.3 | 1568 | — | — | — | — | — |
| sc__detff_proposed_2 | 637.5 | 1777 | — | — | — | — | — |

## hold (ps)

| cell | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 | ss_n40C_1v60 | ff_100C_1v95 | sf_025C_1v80 | fs_025C_1v80 |
|---|---|---|---|---|---|---|---|
| sl__detff_hossain | 37.89 | 18.75 | — | — | — | — | — |
| sl__detff_blair | 20.31 | 7.422 | — | 46.48 | — | — | — |
| sl__detff_khan | 50.78 | 51.95 | — | — | — | — | — |
| sl__detff_pedram | 77.34 | 89.06 | — | — | — | — | — |
| sl__detff_proposed | 64.84 | 71.88 | 58.2 | — | 53.52 | 68.36 | 59.38 |
| sl__detff_monitor | 759.7 | 1197 | — | — | — | — | — |
| sl__detff_celement | 298.4 | 403.1 | — | — | — | — | — |
| sl__detff_nand | 105.9 | 137.9 | — | — | — | — | — |
| sl__detff_nand_balanced | 116.4 | 129.3 | — | — | — | — | — |
| sl__detff_celement_balanced | 312.9 | 427.7 | — | — | — | — | — |
| sc__detff_proposed_1 | 50 | 60.16 | — | — | — | — | — |
| sc__detff_hossain_1 | 7.422 | 14.45 | — | — | — | — | — |
| sc__detff_proposed_2 | 51.56 | 61.33 | — | — | — | — | — |

## min pulse high (ps)

| cell | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 | ss_n40C_1v60 | ff_100C_1v95 | sf_025C_1v80 | fs_025C_1v80 |
|---|---|---|---|---|---|---|---|
| sl__detff_hossain | 279.5 | 711 | — | — | — | — | — |
| sl__detff_blair | 108.1 | 144.2 | — | 138.4 | — | — | — |
| sl__detff_khan | 112.9 | 145.6 | — | — | — | — | — |
| sl__detff_pedram | 105.3 | 150.1 | — | — | — | — | — |
| sl__detff_proposed | 175.6 | 421.9 | 125.3 | — | 114.6 | 181.4 | 427.4 |
| sl__detff_monitor | 210.6 | 438.6 | — | — | — | — | — |
| sl__detff_celement | 125.3 | 199.6 | — | — | — | — | — |
| sl__detff_nand | 145.9 | 220.3 | — | — | — | — | — |
| sl__detff_nand_balanced | 145.6 | 219.6 | — | — | — | — | — |
| sl__detff_celement_balanced | 145.6 | 227.8 | — | — | — | — | — |
| sc__detff_proposed_1 | 221 | 666.2 | — | — | — | — | — |
| sc__detff_hossain_1 | 314.2 | 933.3 | — | — | — | — | — |
| sc__detff_proposed_2 | 216.8 | 566.5 | — | — | — | — | — |

## E/bit (fJ)

| cell | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 | ss_n40C_1v60 | ff_100C_1v95 | sf_025C_1v80 | fs_025C_1v80 |
|---|---|---|---|---|---|---|---|
| sl__detff_hossain | 64.48 | 52.68 | — | — | — | — | — |
| sl__detff_blair | 87 | 70.07 | — | 68.22 | — | — | — |
| sl__detff_khan | 86.72 | 69.85 | — | — | — | — | — |
| sl__detff_pedram | 532.7 | 286.8 | — | — | — | — | — |
| sl__detff_proposed | 74.25 | 60.2 | 85.14 | — | 100.4 | 70.3 | 86.55 |
| sl__detff_monitor | 238.8 | 191.3 | — | — | — | — | — |
| sl__detff_celement | 86.57 | 69.38 | — | — | — | — | — |
| sl__detff_nand | 99.99 | 80.22 | — | — | — | — | — |
| sl__detff_nand_balanced | 117.3 | 94.41 | — | — | — | — | — |
| sl__detff_celement_balanced | 102.5 | 83.16 | — | — | — | — | — |
| sc__detff_proposed_1 | 68.06 | 54.82 | — | — | — | — | — |
| sc__detff_hossain_1 | 60.85 | 49.79 | — | — | — | — | — |
| sc__detff_proposed_2 | 67.82 | 54.7 | — | — | — | — | — |

## leakage (nW)

| cell | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 | ss_n40C_1v60 | ff_100C_1v95 | sf_025C_1v80 | fs_025C_1v80 |
|---|---|---|---|---|---|---|---|
| sl__detff_hossain | 10.57 | 16.01 | — | — | — | — | — |
| sl__detff_blair | 1.309 | 7.439 | — | 0.04942 | — | — | — |
| sl__detff_khan | 1.835 | 9.782 | — | — | — | — | — |
| sl__detff_pedram | 1.336e+05 | 6.762e+04 | — | — | — | — | — |
| sl__detff_proposed | 0.801 | 4.062 | 5.67 | — | 221.9 | 8.027 | 4.888 |
| sl__detff_monitor | 1.444 | 8.053 | — | — | — | — | — |
| sl__detff_celement | 0.8128 | 4.742 | — | — | — | — | — |
| sl__detff_nand | 1.186 | 6.976 | — | — | — | — | — |
| sl__detff_nand_balanced | 1.193 | 6.988 | — | — | — | — | — |
| sl__detff_celement_balanced | 0.8194 | 4.754 | — | — | — | — | — |
| sc__detff_proposed_1 | 0.7243 | 3.698 | — | — | — | — | — |
| sc__detff_hossain_1 | 12.38 | 17.27 | — | — | — | — | — |
| sc__detff_proposed_2 | 0.9461 | 4.927 | — | — | — | — | — |

## Characterisation failures (no Liberty at that corner)

- rudet_sl__detff_nand at ff_n40C_1v95: 2 FAIL rows, first: mpw CLK high  slew 0.01: D=1: reference fails (dq=9.64038E-11 q_end=1.9499)
- rudet_sl__detff_proposed at ss_n40C_1v60: 219 FAIL rows, first: delay Q fall fall slew 0.01: Q wrong after edge 5 (load 0.0005 pF): -4.55517e-05

## Comparison at each corner (`reports/corners/compare_<corner>.md`)

Every table at the corner's own supply; E/bit total (fJ) at 400 MHz DETFF clock (800 MHz dfxtp_1), pattern 1111010110010000.

- ff_n40C_1v95: not run.
- ss_n40C_1v60: not run.
- ff_100C_1v95: not run.
- sf_025C_1v80: not run.
- fs_025C_1v80: not run.
