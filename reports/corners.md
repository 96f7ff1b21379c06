# DETFF Liberty and comparison at every corner (`make corners`)

Written by `flow/corners.py` from the committed `cells/*/char_<corner>.csv` and `reports/corners/compare_<corner>.csv`. Corners are named as the kit's sky130_fd_sc_hd Liberty files; the models are sections of `combined/sky130.lib.spice` (sf = slow N / fast P, fs = fast N / slow P). tt and ss_100C come from `make characterise`; the comparison at tt is `reports/compare.md`. Headline numbers: clk-Q worst of the four arcs, set-up and hold worst of both edges and D directions, at 53.1 ps CLK slew and 3.43 fF; energy per bit at 50% activity incl. pin drivers. `—` = not characterised at that corner (yet).

| corner | section, VDD, T | cells with Liberty | charlib wall time | compare wall time |
|---|---|---|---|---|
| tt_025C_1v80 | tt, 1.8 V, 25 C | 22 of 22 |  |  |
| ss_100C_1v60 | ss, 1.6 V, 100 C | 22 of 22 |  |  |
| ff_n40C_1v95 | ff, 1.95 V, -40 C | 16 of 22 | 55 min (19 cells, -j 3/6) | 27 min (11 cells, -j 2) |
| ss_n40C_1v60 | ss, 1.6 V, -40 C | 14 of 22 | 42 min (19 cells, -j 3/6) | 15 min (11 cells, -j 3) |
| ff_100C_1v95 | ff, 1.95 V, 100 C | 14 of 22 | 34 min (14 cells, -j 3/6) | 19 min (11 cells, -j 3) |
| sf_025C_1v80 | sf, 1.8 V, 25 C | 14 of 22 | 34 min (14 cells, -j 3/6) | 14 min (11 cells, -j 3) |
| fs_025C_1v80 | fs, 1.8 V, 25 C | 14 of 22 | 33 min (14 cells, -j 3/6) | 15 min (11 cells, -j 3) |

## worst clk-Q (ps)

| cell | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 | ss_n40C_1v60 | ff_100C_1v95 | sf_025C_1v80 | fs_025C_1v80 |
|---|---|---|---|---|---|---|---|
| sl__detff_hossain | 370.7 | 898.4 | 218.4 | — | 205.8 | 275.8 | 775 |
| sl__detff_blair | 211.9 | 289.9 | 172 | 344.5 | 158.2 | 225.9 | 205.6 |
| sl__detff_khan | 215.6 | 295.7 | 174.3 | 353.2 | 159.3 | 230.2 | 208 |
| sl__detff_pedram | 210.4 | 295.1 | 165.3 | 355.3 | 153.1 | 223.8 | 202.2 |
| sl__detff_proposed | 240.5 | 369.9 | 165.7 | — | 168.3 | 243.5 | 253.3 |
| sl__detff_monitor | 346.3 | 522.7 | — | — | — | — | — |
| sl__detff_celement | 362.6 | 509.5 | 281.8 | 602.6 | 266.5 | 379.3 | 352.5 |
| sl__detff_nand | 253.9 | 351.6 | — | 401.3 | 194.9 | 264.1 | 249.1 |
| sl__detff_nand_balanced | 267.2 | 371.1 | 216.1 | 422.9 | 204.8 | 277.7 | 262.4 |
| sl__detff_celement_balanced | 377.7 | 538.4 | 292.8 | 623.7 | 280 | 393.3 | 371.6 |
| sc__detff_proposed_1 | 226.9 | 347.9 | — | — | 159.1 | 219.8 | 245.2 |
| sc__detff_hossain_1 | 380.4 | 1012 | 219.8 | — | 205.6 | 277.7 | 1065 |
| sc__detff_proposed_2 | 229.5 | 353.9 | — | — | 159.2 | 221.1 | 248.7 |
| sc__detff_blair_1 | 218.7 | 301.9 | 174.6 | 367.1 | 157.8 | 234.1 | 218.4 |
| sc__detff_pedram_1 | 197.5 | 277.2 | 154.1 | 333.8 | 141.8 | 211.6 | 193.5 |
| sc__detff_khan_1 | 217.2 | 314.2 | 172.7 | 363.8 | — | — | — |
| sc__detff_celement_1 | 324.9 | 456.5 | 250.2 | 535.6 | — | — | — |
| sc__detff_nand_1 | 245.1 | 347.8 | 192.7 | 385.8 | — | — | — |
| sc__detff_nand_balanced_1 | 281.4 | 403.6 | 218.9 | 443 | — | — | — |
| sc__detff_celement_balanced_1 | 362.8 | 519.6 | 274.6 | 591.3 | — | — | — |
| sc__detff_monitor_1 | 300.5 | 462.6 | — | — | — | — | — |
| sc__detff_monitor_2 | 288.5 | 449.4 | — | — | — | — | — |

## setup (ps)

| cell | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 | ss_n40C_1v60 | ff_100C_1v95 | sf_025C_1v80 | fs_025C_1v80 |
|---|---|---|---|---|---|---|---|
| sl__detff_hossain | 384.4 | 1139 | 144.4 | — | 150.6 | 184 | 1174 |
| sl__detff_blair | 130.4 | 196.3 | 93.46 | 230.6 | 94.34 | 126 | 134.8 |
| sl__detff_khan | 115.4 | 166.4 | 95.21 | 191 | 95.21 | 119.8 | 116.3 |
| sl__detff_pedram | 107.5 | 158.5 | 89.06 | 183.1 | 106.6 | 106.6 | 110.2 |
| sl__detff_proposed | 613.8 | 1303 | 223.5 | — | 233.2 | 342.2 | 1200 |
| sl__detff_monitor | 568.1 | 1248 | — | — | — | — | — |
| sl__detff_celement | 134.8 | 196.3 | 89.94 | 232.3 | 91.7 | 126.9 | 136.5 |
| sl__detff_nand | 162.9 | 229.7 | — | 283.3 | 108.4 | 159.4 | 162 |
| sl__detff_nand_balanced | 104.9 | 155 | 75.88 | 205.1 | 64.45 | 106.6 | 100.5 |
| sl__detff_celement_balanced | 102.2 | 159.4 | 69.73 | 197.2 | 68.85 | 104 | 104.9 |
| sc__detff_proposed_1 | 476.7 | 1514 | — | — | 216.5 | 305.3 | 1596 |
| sc__detff_hossain_1 | 479.3 | 1568 | 188.4 | — | 187.5 | 222.7 | 1973 |
| sc__detff_proposed_2 | 649.8 | 1706 | — | — | 221.8 | 329 | 1742 |
| sc__detff_blair_1 | 159.4 | 219.1 | 129.5 | 237.6 | 126 | 168.2 | 153.2 |
| sc__detff_pedram_1 | 130.4 | 200.7 | 112.8 | 224.4 | 123.3 | 136.5 | 137.4 |
| sc__detff_khan_1 | 143.6 | 194.5 | 120.7 | 220 | — | — | — |
| sc__detff_celement_1 | 130.4 | 191 | 92.58 | 225.3 | — | — | — |
| sc__detff_nand_1 | 159.4 | 242.9 | 115.4 | 289.4 | — | — | — |
| sc__detff_nand_balanced_1 | 101.4 | 147.1 | 71.48 | 198.1 | — | — | — |
| sc__detff_celement_balanced_1 | 106.6 | 153.2 | 69.73 | 190.1 | — | — | — |
| sc__detff_monitor_1 | 586.5 | 1482 | — | — | — | — | — |
| sc__detff_monitor_2 | 637.5 | 1500 | — | — | — | — | — |

## hold (ps)

| cell | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 | ss_n40C_1v60 | ff_100C_1v95 | sf_025C_1v80 | fs_025C_1v80 |
|---|---|---|---|---|---|---|---|
| sl__detff_hossain | 37.89 | 18.75 | 41.41 | — | 30.08 | 54.69 | 7.812 |
| sl__detff_blair | 20.31 | 7.422 | 28.52 | 46.48 | 10.16 | 32.03 | 2.734 |
| sl__detff_khan | 50.78 | 51.95 | 49.61 | 69.53 | 39.84 | 55.47 | 44.92 |
| sl__detff_pedram | 77.34 | 89.06 | 68.75 | 128.9 | 62.11 | 88.67 | 69.92 |
| sl__detff_proposed | 64.84 | 71.88 | 58.2 | — | 53.52 | 68.36 | 59.38 |
| sl__detff_monitor | 759.7 | 1197 | — | — | — | — | — |
| sl__detff_celement | 298.4 | 403.1 | 240.2 | 521.1 | 212.1 | 324.2 | 276.9 |
| sl__detff_nand | 105.9 | 137.9 | — | 159.4 | 81.25 | 110.2 | 104.3 |
| sl__detff_nand_balanced | 116.4 | 129.3 | 100.8 | 164.8 | 96.09 | 141.4 | 84.38 |
| sl__detff_celement_balanced | 312.9 | 427.7 | 250.8 | 541.4 | 224.6 | 337.5 | 297.7 |
| sc__detff_proposed_1 | 44.92 | 55.08 | — | — | 25.39 | 43.75 | 41.41 |
| sc__detff_hossain_1 | 7.422 | 14.45 | 11.33 | — | 9.375 | 25 | 9.375 |
| sc__detff_proposed_2 | 52.73 | 61.72 | — | — | 33.98 | 48.83 | 48.44 |
| sc__detff_blair_1 | 1.953 | 6.25 | 0 | 16.02 | 0.3906 | 7.031 | 3.906 |
| sc__detff_pedram_1 | 75.78 | 90.62 | 66.8 | 129.3 | 58.98 | 86.72 | 68.75 |
| sc__detff_khan_1 | 44.14 | 46.48 | 40.23 | 65.62 | — | — | — |
| sc__detff_celement_1 | 255.9 | 344.9 | 205.1 | 447.7 | — | — | — |
| sc__detff_nand_1 | 103.1 | 133.2 | 83.59 | 160.2 | — | — | — |
| sc__detff_nand_balanced_1 | 113.7 | 94.53 | 98.83 | 217.2 | — | — | — |
| sc__detff_celement_balanced_1 | 285.2 | 392.6 | 227.3 | 490.6 | — | — | — |
| sc__detff_monitor_1 | 579.5 | 920.5 | — | — | — | — | — |
| sc__detff_monitor_2 | 564.5 | 896.8 | — | — | — | — | — |

## min pulse high (ps)

| cell | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 | ss_n40C_1v60 | ff_100C_1v95 | sf_025C_1v80 | fs_025C_1v80 |
|---|---|---|---|---|---|---|---|
| sl__detff_hossain | 279.5 | 711 | 156.6 | — | 157.3 | 186.9 | 684.5 |
| sl__detff_blair | 108.1 | 144.2 | 97.78 | 138.4 | 94.68 | 116.7 | 111.5 |
| sl__detff_khan | 112.9 | 145.6 | 100.9 | 144.9 | 98.47 | 120.8 | 115 |
| sl__detff_pedram | 105.3 | 150.1 | 90.9 | 151.5 | 90.9 | 113.9 | 118.1 |
| sl__detff_proposed | 175.6 | 421.9 | 125.3 | — | 114.6 | 181.4 | 427.4 |
| sl__detff_monitor | 210.6 | 438.6 | — | — | — | — | — |
| sl__detff_celement | 125.3 | 199.6 | 92.62 | 218.9 | 97.09 | 114.3 | 142.9 |
| sl__detff_nand | 145.9 | 220.3 | — | 215.8 | 117 | 135.3 | 160.4 |
| sl__detff_nand_balanced | 145.6 | 219.6 | 109.5 | 244.4 | 110.5 | 137 | 157 |
| sl__detff_celement_balanced | 145.6 | 227.8 | 102.6 | 275 | 104.3 | 137 | 157.3 |
| sc__detff_proposed_1 | 181.4 | 512.4 | — | — | 116 | 159.4 | 596.4 |
| sc__detff_hossain_1 | 314.2 | 933.3 | 161.8 | — | 161.1 | 184.5 | 1095 |
| sc__detff_proposed_2 | 184.8 | 510.7 | — | — | 137 | 183.1 | 606.4 |
| sc__detff_blair_1 | 128.4 | 170.4 | 109.1 | 178.3 | 109.8 | 134.6 | 131.8 |
| sc__detff_pedram_1 | 106.7 | 148.4 | 95.72 | 162.5 | 90.9 | 127 | 118.1 |
| sc__detff_khan_1 | 120.8 | 172.8 | 101.2 | 171.8 | — | — | — |
| sc__detff_celement_1 | 125.7 | 199.6 | 92.62 | 213.4 | — | — | — |
| sc__detff_nand_1 | 162.5 | 244.4 | 129.8 | 232.3 | — | — | — |
| sc__detff_nand_balanced_1 | 166.3 | 253.7 | 121.9 | 264 | — | — | — |
| sc__detff_celement_balanced_1 | 148 | 229.2 | 107.4 | 272.2 | — | — | — |
| sc__detff_monitor_1 | 179.3 | 503.2 | — | — | — | — | — |
| sc__detff_monitor_2 | 181.5 | 455.7 | — | — | — | — | — |

## E/bit (fJ)

| cell | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 | ss_n40C_1v60 | ff_100C_1v95 | sf_025C_1v80 | fs_025C_1v80 |
|---|---|---|---|---|---|---|---|
| sl__detff_hossain | 64.48 | 52.68 | 73.31 | — | 97.1 | 59.23 | 89.57 |
| sl__detff_blair | 87 | 70.07 | 99.98 | 68.22 | 105.5 | 85.69 | 88.18 |
| sl__detff_khan | 86.72 | 69.85 | 99.71 | 68.03 | 105.1 | 85.58 | 87.76 |
| sl__detff_pedram | 532.7 | 286.8 | 844.5 | 287.2 | 830.8 | 538.7 | 518.9 |
| sl__detff_proposed | 74.25 | 60.2 | 85.14 | — | 100.4 | 70.3 | 86.55 |
| sl__detff_monitor | 238.8 | 191.3 | — | — | — | — | — |
| sl__detff_celement | 86.57 | 69.38 | 99.46 | 67.47 | 104.6 | 85.2 | 87.76 |
| sl__detff_nand | 99.99 | 80.22 | — | 77.84 | 120.7 | 98.41 | 101.3 |
| sl__detff_nand_balanced | 117.3 | 94.41 | 133.6 | 91.92 | 140.3 | 115.2 | 119.1 |
| sl__detff_celement_balanced | 102.5 | 83.16 | 116.1 | 80.65 | 122.4 | 100.5 | 104.3 |
| sc__detff_proposed_1 | 68.89 | 55.92 | — | — | 94.22 | 64.39 | 82.63 |
| sc__detff_hossain_1 | 60.85 | 49.79 | 68.96 | — | 91.35 | 54.94 | 85.9 |
| sc__detff_proposed_2 | 74.06 | 59.93 | — | — | 103 | 69.52 | 87.77 |
| sc__detff_blair_1 | 84.84 | 68.27 | 97.53 | 66.53 | 102.7 | 83.62 | 85.92 |
| sc__detff_pedram_1 | 472.4 | 258.9 | 739.2 | 255.5 | 734.4 | 477.6 | 460.6 |
| sc__detff_khan_1 | 73.13 | 58.93 | 83.87 | 57.24 | — | — | — |
| sc__detff_celement_1 | 77.35 | 61.77 | 88.97 | 60.05 | — | — | — |
| sc__detff_nand_1 | 86.75 | 69.44 | 100 | 67.28 | — | — | — |
| sc__detff_nand_balanced_1 | 104.8 | 84.07 | 119.3 | 81.56 | — | — | — |
| sc__detff_celement_balanced_1 | 92.32 | 74.35 | 104.9 | 72.02 | — | — | — |
| sc__detff_monitor_1 | 193.1 | 155.5 | — | — | — | — | — |
| sc__detff_monitor_2 | 188.8 | 152.1 | — | — | — | — | — |

## leakage (nW)

| cell | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 | ss_n40C_1v60 | ff_100C_1v95 | sf_025C_1v80 | fs_025C_1v80 |
|---|---|---|---|---|---|---|---|
| sl__detff_hossain | 10.57 | 16.01 | 13.79 | — | 279.5 | 8.321 | 212.6 |
| sl__detff_blair | 1.309 | 7.439 | 0.3493 | 0.04942 | 406.1 | 0.2029 | 7.914 |
| sl__detff_khan | 1.835 | 9.782 | 0.6305 | 0.3837 | 463.1 | 21.37 | 7.771 |
| sl__detff_pedram | 1.336e+05 | 6.762e+04 | 2.179e+05 | 6.844e+04 | 2.144e+05 | 1.348e+05 | 1.301e+05 |
| sl__detff_proposed | 0.801 | 4.062 | 5.67 | — | 221.9 | 8.027 | 4.888 |
| sl__detff_monitor | 1.444 | 8.053 | — | — | — | — | — |
| sl__detff_celement | 0.8128 | 4.742 | 0.233 | 0.04575 | 257 | 0.1442 | 5.626 |
| sl__detff_nand | 1.186 | 6.976 | — | 0.05011 | 367 | 0.1833 | 8.039 |
| sl__detff_nand_balanced | 1.193 | 6.988 | 0.3216 | 0.05524 | 367 | 0.1898 | 8.045 |
| sl__detff_celement_balanced | 0.8194 | 4.754 | 0.2407 | 0.05089 | 257 | 0.1507 | 5.632 |
| sc__detff_proposed_1 | 0.7486 | 3.728 | — | — | 198.3 | 14.9 | 4.695 |
| sc__detff_hossain_1 | 12.38 | 17.27 | 17.29 | — | 275.1 | 7.936 | 280.1 |
| sc__detff_proposed_2 | 0.9703 | 4.956 | — | — | 269.2 | 14.93 | 5.967 |
| sc__detff_blair_1 | 1.174 | 6.702 | 0.3155 | 0.04953 | 358.7 | 0.1772 | 7.52 |
| sc__detff_pedram_1 | 1.174e+05 | 6.019e+04 | 1.896e+05 | 5.989e+04 | 1.883e+05 | 1.185e+05 | 1.143e+05 |
| sc__detff_khan_1 | 1.543 | 8.697 | 0.4902 | 0.327 | — | — | — |
| sc__detff_celement_1 | 0.7342 | 4.296 | 0.2136 | 0.04584 | — | — | — |
| sc__detff_nand_1 | 1.085 | 6.42 | 0.2887 | 0.05016 | — | — | — |
| sc__detff_nand_balanced_1 | 1.091 | 6.432 | 0.2963 | 0.0553 | — | — | — |
| sc__detff_celement_balanced_1 | 0.7407 | 4.308 | 0.2212 | 0.05096 | — | — | — |
| sc__detff_monitor_1 | 1.358 | 7.533 | — | — | — | — | — |
| sc__detff_monitor_2 | 1.58 | 8.762 | — | — | — | — | — |

## Characterisation failures (no Liberty at that corner; `reports/corners_failures.csv`)

- sc__detff_proposed_1 at ff_n40C_1v95: 8 failed measurement(s), first: leak  !CLK&!D&Q  slew None: Q not 1 at the operating point of !CLK&!D&Q: 8.94993e-08
- sc__detff_proposed_2 at ff_n40C_1v95: 8 failed measurement(s), first: leak  !CLK&!D&Q  slew None: Q not 1 at the operating point of !CLK&!D&Q: 1.00788e-07
- sl__detff_nand at ff_n40C_1v95: 2 failed measurement(s), first: mpw CLK high  slew 0.01: D=1: reference fails (dq=9.64038E-11 q_end=1.9499)
- sc__detff_hossain_1 at ss_n40C_1v60: 225 failed measurement(s), first: delay Q fall fall slew 0.01: Q wrong after edge 2 (load 0.0005 pF): 0.000666353
- sc__detff_proposed_1 at ss_n40C_1v60: 219 failed measurement(s), first: delay Q fall fall slew 0.01: Q wrong after edge 2 (load 0.0005 pF): 0.000542248
- sc__detff_proposed_2 at ss_n40C_1v60: 219 failed measurement(s), first: delay Q fall fall slew 0.01: Q wrong after edge 2 (load 0.0005 pF): 0.000208466
- sl__detff_hossain at ss_n40C_1v60: 113 failed measurement(s), first: delay Q fall fall slew 0.01: Q wrong after edge 3 (load 0.0034346 pF): 0.801251
- sl__detff_proposed at ss_n40C_1v60: 219 failed measurement(s), first: delay Q fall fall slew 0.01: Q wrong after edge 5 (load 0.0005 pF): -4.55517e-05

## Comparison at each corner (`reports/corners/compare_<corner>.md`)

Every table at the corner's own supply; E/bit total (fJ) at 400 MHz DETFF clock (800 MHz dfxtp_1), pattern 1111010110010000.

- ff_n40C_1v95: 110 pattern points, 0 FAIL. E/bit: dfxtp_1 82.1, hossain 71.6, blair 100.2, khan 100.4, pedram 293.1, proposed 84.1, monitor 276.6, celement 96.6, celement_balanced 106.3, nand 113.1, nand_balanced 120.7.
- ss_n40C_1v60: 110 pattern points, 24 FAIL (hossain (200 MHz); hossain (250 MHz); hossain (400 MHz 0100000000000000); hossain (400 MHz 1010101010101010); hossain (400 MHz 1100110011001100); hossain (400 MHz 1111010110010000); hossain (400 MHz); monitor (100 MHz); monitor (200 MHz); monitor (250 MHz); monitor (400 MHz 0100000000000000); monitor (400 MHz 1010101010101010); monitor (400 MHz 1100110011001100); monitor (400 MHz 1111010110010000); monitor (400 MHz); proposed (100 MHz); proposed (200 MHz); proposed (250 MHz); proposed (400 MHz 0100000000000000); proposed (400 MHz 1010101010101010); proposed (400 MHz 1100110011001100); proposed (400 MHz 1111010110010000); proposed (400 MHz 1111111111111111); proposed (400 MHz)). E/bit: dfxtp_1 53.5, blair 67.6, khan 67.8, pedram 112.1, celement 64.6, celement_balanced 71.2, nand 75.4, nand_balanced 80.9.
- ff_100C_1v95: 110 pattern points, 0 FAIL. E/bit: dfxtp_1 87.6, hossain 84.7, blair 105.6, khan 105.7, pedram 297.9, proposed 93.5, monitor 293.9, celement 101.9, celement_balanced 112.4, nand 118.2, nand_balanced 126.8.
- sf_025C_1v80: 110 pattern points, 0 FAIL. E/bit: dfxtp_1 69.8, hossain 59.0, blair 85.6, khan 85.9, pedram 194.1, proposed 70.5, monitor 255.2, celement 82.4, celement_balanced 90.8, nand 96.1, nand_balanced 103.0.
- fs_025C_1v80: 110 pattern points, 13 FAIL (hossain (400 MHz 0100000000000000); hossain (400 MHz 1111010110010000); hossain (400 MHz); monitor (400 MHz 0100000000000000); monitor (400 MHz 1010101010101010); monitor (400 MHz 1100110011001100); monitor (400 MHz 1111010110010000); monitor (400 MHz); proposed (400 MHz 0100000000000000); proposed (400 MHz 1010101010101010); proposed (400 MHz 1100110011001100); proposed (400 MHz 1111010110010000); proposed (400 MHz)). E/bit: dfxtp_1 70.0, blair 88.0, khan 88.0, pedram 195.5, celement 85.0, celement_balanced 94.0, nand 99.0, nand_balanced 106.3.
