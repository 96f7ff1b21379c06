# Monitor row: ERR sweep (C-extracted, Magic)

Bench: `spice/err_sweep.py` (module text: the method). Two tapped delay lines (`rudet_tile__taps`, data and clock) drive the monitor row (`rudet_tile__monrow`); one run per pair of taps, D bits 1 0 1 1 0 1 1 0 1 1 0 1 1 on both clock edges, so each (CLK edge, D direction) case is launched twice per run: once near the window's start (sweep A), once near its end (sweep B). Window per case: start L from Q of both monitors (the main flip-flop's capture), end U from the shadow latch node S1 of both monitors (the shadow's closing as D sees it), both independent of ERR; each is a band between the latest arrival still taken and the earliest one missed. The shadow clock's fall (PP, edge + Td) and the monitor's characterised hold (`cells/rudet_sl__detff_monitor/char_<corner>.csv`, mid slew) are shown beside U. Guard g = 1 tap step around each band; at least 5 judged arrivals below, inside and above. Netlists extracted with C only (no wire R) to keep CI short. Models: `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`; max step 20p.

## tt (1.8 V, 25 C): pass

120 judged arrivals and 30 edges with no D transition in 15 runs (803 s of ngspice); u = clock tap - data tap -7, -6, -5, -4, -3, -2, -1, 0, 1, 2, 3, 4, 5, 6, 7; arrivals from -732 to 1207 ps; delay step per tap (measured) 42.5 ps; guard 42 ps. Shadow clock PP falls 936 ps after a rising and 813 ps after a falling CLK edge (mean over the runs). Edges at the monitors' pins (10-90%, every run): D rises in 103-139 ps (median 114); D falls in 69-91 ps (median 80); CLK rises in 97-137 ps (median 113); CLK falls in 69-87 ps (median 77).

| CLK edge | D | window start L (ps, from Q) | window end U (ps, from S1) | PP close (ps) | shadow set-up, PP close - U (ps) | char. hold (ps) | judged below / inside / above (in a guard; not judged) |
|---|---|---|---|---|---|---|---|
| fall | fall | -96 .. -52 | 679 .. 735 | 813 | 106 | 668 | 6 / 9 / 6 (9; 0) |
| fall | rise | -349 .. -309 | 436 .. 665 | 813 | 263 | 556 | 7 / 8 / 6 (9; 0) |
| rise | fall | 13 .. 80 | 785 .. 870 | 936 | 108 | 760 | 8 / 10 / 6 (6; 0) |
| rise | rise | -226 .. -179 | 607 .. 813 | 936 | 225 | 650 | 7 / 10 / 6 (7; 0) |

Every edge. Not judged: hold-limited (D's next change came less than 500 ps after the shadow clock's fall) and previous bit late (the previous D change came less than 600 ps before the edge).

| u | sweep | CLK edge | D | arrival (ps) | Q new (M0 M1) | S1 new (M0 M1) | ERR | note |
|---|---|---|---|---|---|---|---|---|
| -7 | - | fall | - | - | - | - | 0 |  |
| -7 | - | fall | - | - | - | - | 0 | D moves near it |
| -6 | - | fall | - | - | - | - | 0 |  |
| -6 | - | fall | - | - | - | - | 0 | D moves near it |
| -5 | - | fall | - | - | - | - | 0 |  |
| -5 | - | fall | - | - | - | - | 0 | D moves near it |
| -4 | - | fall | - | - | - | - | 0 |  |
| -4 | - | fall | - | - | - | - | 0 | D moves near it |
| -3 | - | fall | - | - | - | - | 0 |  |
| -3 | - | fall | - | - | - | - | 0 | D moves near it |
| -2 | - | fall | - | - | - | - | 0 |  |
| -2 | - | fall | - | - | - | - | 0 | D moves near it |
| -1 | - | fall | - | - | - | - | 0 |  |
| -1 | - | fall | - | - | - | - | 0 | D moves near it |
| 0 | - | fall | - | - | - | - | 0 |  |
| 0 | - | fall | - | - | - | - | 0 | D moves near it |
| 1 | - | fall | - | - | - | - | 0 |  |
| 1 | - | fall | - | - | - | - | 0 | D moves near it |
| 2 | - | fall | - | - | - | - | 0 |  |
| 2 | - | fall | - | - | - | - | 0 | D moves near it |
| 3 | - | fall | - | - | - | - | 0 |  |
| 3 | - | fall | - | - | - | - | 0 | D moves near it |
| 4 | - | fall | - | - | - | - | 0 |  |
| 4 | - | fall | - | - | - | - | 0 | D moves near it |
| 5 | - | fall | - | - | - | - | 0 |  |
| 5 | - | fall | - | - | - | - | 0 | D moves near it |
| 6 | - | fall | - | - | - | - | 0 |  |
| 6 | - | fall | - | - | - | - | 0 | D moves near it |
| 7 | - | fall | - | - | - | - | 0 |  |
| 7 | - | fall | - | - | - | - | 0 | D moves near it |
| -7 | A | fall | fall | -311 | 1 1 | 1 1 | 0 |  |
| -6 | A | fall | fall | -274 | 1 1 | 1 1 | 0 |  |
| -5 | A | fall | fall | -253 | 1 1 | 1 1 | 0 |  |
| -4 | A | fall | fall | -216 | 1 1 | 1 1 | 0 |  |
| -3 | A | fall | fall | -195 | 1 1 | 1 1 | 0 |  |
| -2 | A | fall | fall | -159 | 1 1 | 1 1 | 0 |  |
| -1 | A | fall | fall | -138 | 1 1 | 1 1 | 0 |  |
| 0 | A | fall | fall | -96 | 1 1 | 1 1 | 0 |  |
| 1 | A | fall | fall | -52 | 0 0 | 1 1 | 1 |  |
| 2 | A | fall | fall | -33 | 0 0 | 1 1 | 1 |  |
| 3 | A | fall | fall | -2 | 0 0 | 1 1 | 1 |  |
| 4 | A | fall | fall | 13 | 0 0 | 1 1 | 1 |  |
| 5 | A | fall | fall | 47 | 0 0 | 1 1 | 1 |  |
| 6 | A | fall | fall | 70 | 0 0 | 1 1 | 1 |  |
| 7 | A | fall | fall | 110 | 0 0 | 1 1 | 1 |  |
| -7 | B | fall | fall | 528 | 0 0 | 1 1 | 1 |  |
| -6 | B | fall | fall | 565 | 0 0 | 1 1 | 1 |  |
| -5 | B | fall | fall | 586 | 0 0 | 1 1 | 1 |  |
| -4 | B | fall | fall | 622 | 0 0 | 1 1 | 1 |  |
| -3 | B | fall | fall | 643 | 0 0 | 1 1 | 1 |  |
| -2 | B | fall | fall | 679 | 0 0 | 1 1 | 1 |  |
| -1 | B | fall | fall | 697 | 0 0 | ? ? | 0 |  |
| 0 | B | fall | fall | 735 | 0 0 | 0 0 | 0 |  |
| 1 | B | fall | fall | 775 | 0 0 | 0 0 | 0 |  |
| 2 | B | fall | fall | 794 | 0 0 | 0 0 | 0 |  |
| 3 | B | fall | fall | 832 | 0 0 | 0 0 | 0 |  |
| 4 | B | fall | fall | 851 | 0 0 | 0 0 | 0 |  |
| 5 | B | fall | fall | 889 | 0 0 | 0 0 | 0 |  |
| 6 | B | fall | fall | 909 | 0 0 | 0 0 | 0 |  |
| 7 | B | fall | fall | 945 | 0 0 | 0 0 | 0 |  |
| -7 | A | fall | rise | -732 | 1 1 | 1 1 | 0 |  |
| -6 | A | fall | rise | -684 | 1 1 | 1 1 | 0 |  |
| -5 | A | fall | rise | -619 | 1 1 | 1 1 | 0 |  |
| -4 | A | fall | rise | -571 | 1 1 | 1 1 | 0 |  |
| -3 | A | fall | rise | -507 | 1 1 | 1 1 | 0 |  |
| -2 | A | fall | rise | -459 | 1 1 | 1 1 | 0 |  |
| -1 | A | fall | rise | -395 | 1 1 | 1 1 | 0 |  |
| 0 | A | fall | rise | -349 | 1 1 | 1 1 | 0 |  |
| 1 | A | fall | rise | -309 | 0 0 | 1 1 | 1 |  |
| 2 | A | fall | rise | -289 | 0 0 | 1 1 | 1 |  |
| 3 | A | fall | rise | -253 | 0 0 | 1 1 | 1 |  |
| 4 | A | fall | rise | -233 | 0 0 | 1 1 | 1 |  |
| 5 | A | fall | rise | -196 | 0 0 | 1 1 | 1 |  |
| 6 | A | fall | rise | -176 | 0 0 | 1 1 | 1 |  |
| 7 | A | fall | rise | -140 | 0 0 | 1 1 | 1 |  |
| -7 | B | fall | rise | 271 | 0 0 | 1 1 | 1 |  |
| -6 | B | fall | rise | 321 | 0 0 | 1 1 | 1 |  |
| -5 | B | fall | rise | 385 | 0 0 | 1 1 | 1 |  |
| -4 | B | fall | rise | 436 | 0 0 | 1 1 | 1 |  |
| -3 | B | fall | rise | 507 | 0 0 | ? ? | 1 |  |
| -2 | B | fall | rise | 556 | 0 0 | ? ? | 0 |  |
| -1 | B | fall | rise | 619 | 0 0 | ? ? | 0 |  |
| 0 | B | fall | rise | 665 | 0 0 | 0 0 | 0 |  |
| 1 | B | fall | rise | 705 | 0 0 | 0 0 | 0 |  |
| 2 | B | fall | rise | 725 | 0 0 | 0 0 | 0 |  |
| 3 | B | fall | rise | 763 | 0 0 | 0 0 | 0 |  |
| 4 | B | fall | rise | 782 | 0 0 | 0 0 | 0 |  |
| 5 | B | fall | rise | 817 | 0 0 | 0 0 | 0 |  |
| 6 | B | fall | rise | 836 | 0 0 | 0 0 | 0 |  |
| 7 | B | fall | rise | 871 | 0 0 | 0 0 | 0 |  |
| -7 | - | rise | - | - | - | - | 0 |  |
| -6 | - | rise | - | - | - | - | 0 |  |
| -5 | - | rise | - | - | - | - | 0 |  |
| -4 | - | rise | - | - | - | - | 0 |  |
| -3 | - | rise | - | - | - | - | 0 |  |
| -2 | - | rise | - | - | - | - | 0 |  |
| -1 | - | rise | - | - | - | - | 0 |  |
| 0 | - | rise | - | - | - | - | 0 |  |
| 1 | - | rise | - | - | - | - | 0 |  |
| 2 | - | rise | - | - | - | - | 0 |  |
| 3 | - | rise | - | - | - | - | 0 |  |
| 4 | - | rise | - | - | - | - | 0 |  |
| 5 | - | rise | - | - | - | - | 0 |  |
| 6 | - | rise | - | - | - | - | 0 |  |
| 7 | - | rise | - | - | - | - | 0 |  |
| -7 | A | rise | fall | -245 | 1 1 | 1 1 | 0 |  |
| -6 | A | rise | fall | -209 | 1 1 | 1 1 | 0 |  |
| -5 | A | rise | fall | -188 | 1 1 | 1 1 | 0 |  |
| -4 | A | rise | fall | -151 | 1 1 | 1 1 | 0 |  |
| -3 | A | rise | fall | -131 | 1 1 | 1 1 | 0 |  |
| -2 | A | rise | fall | -98 | 1 1 | 1 1 | 0 |  |
| -1 | A | rise | fall | -81 | 1 1 | 1 1 | 0 |  |
| 0 | A | rise | fall | -43 | 1 1 | 1 1 | 0 |  |
| 1 | A | rise | fall | 13 | 1 1 | 1 1 | 0 |  |
| 2 | A | rise | fall | 80 | 0 0 | 1 1 | 1 |  |
| 3 | A | rise | fall | 125 | 0 0 | 1 1 | 1 |  |
| 4 | A | rise | fall | 189 | 0 0 | 1 1 | 1 |  |
| 5 | A | rise | fall | 238 | 0 0 | 1 1 | 1 |  |
| 6 | A | rise | fall | 302 | 0 0 | 1 1 | 1 |  |
| 7 | A | rise | fall | 350 | 0 0 | 1 1 | 1 |  |
| -7 | B | rise | fall | 617 | 0 0 | 1 1 | 1 |  |
| -6 | B | rise | fall | 653 | 0 0 | 1 1 | 1 |  |
| -5 | B | rise | fall | 674 | 0 0 | 1 1 | 1 |  |
| -4 | B | rise | fall | 711 | 0 0 | 1 1 | 1 |  |
| -3 | B | rise | fall | 731 | 0 0 | 1 1 | 1 |  |
| -2 | B | rise | fall | 765 | 0 0 | 1 1 | 1 |  |
| -1 | B | rise | fall | 785 | 0 0 | 1 1 | 1 |  |
| 0 | B | rise | fall | 825 | 0 0 | ? ? | 0 |  |
| 1 | B | rise | fall | 870 | 0 0 | 0 0 | 0 |  |
| 2 | B | rise | fall | 933 | 0 0 | 0 0 | 0 |  |
| 3 | B | rise | fall | 982 | 0 0 | 0 0 | 0 |  |
| 4 | B | rise | fall | 1046 | 0 0 | 0 0 | 0 |  |
| 5 | B | rise | fall | 1096 | 0 0 | 0 0 | 0 |  |
| 6 | B | rise | fall | 1160 | 0 0 | 0 0 | 0 |  |
| 7 | B | rise | fall | 1207 | 0 0 | 0 0 | 0 |  |
| -7 | A | rise | rise | -611 | 1 1 | 1 1 | 0 |  |
| -6 | A | rise | rise | -563 | 1 1 | 1 1 | 0 |  |
| -5 | A | rise | rise | -499 | 1 1 | 1 1 | 0 |  |
| -4 | A | rise | rise | -451 | 1 1 | 1 1 | 0 |  |
| -3 | A | rise | rise | -386 | 1 1 | 1 1 | 0 |  |
| -2 | A | rise | rise | -339 | 1 1 | 1 1 | 0 |  |
| -1 | A | rise | rise | -274 | 1 1 | 1 1 | 0 |  |
| 0 | A | rise | rise | -226 | 1 1 | 1 1 | 0 |  |
| 1 | A | rise | rise | -179 | 0 0 | 1 1 | 1 |  |
| 2 | A | rise | rise | -113 | 0 0 | 1 1 | 1 |  |
| 3 | A | rise | rise | -61 | 0 0 | 1 1 | 1 |  |
| 4 | A | rise | rise | -3 | 0 0 | 1 1 | 1 |  |
| 5 | A | rise | rise | 38 | 0 0 | 1 1 | 1 |  |
| 6 | A | rise | rise | 109 | 0 0 | 1 1 | 1 |  |
| 7 | A | rise | rise | 162 | 0 0 | 1 1 | 1 |  |
| -7 | B | rise | rise | 375 | 0 0 | 1 1 | 1 |  |
| -6 | B | rise | rise | 423 | 0 0 | 1 1 | 1 |  |
| -5 | B | rise | rise | 485 | 0 0 | 1 1 | 1 |  |
| -4 | B | rise | rise | 539 | 0 0 | 1 1 | 1 |  |
| -3 | B | rise | rise | 607 | 0 0 | 1 1 | 1 |  |
| -2 | B | rise | rise | 655 | 0 0 | ? ? | 1 |  |
| -1 | B | rise | rise | 720 | 0 0 | ? ? | 0 |  |
| 0 | B | rise | rise | 767 | 0 0 | ? ? | 0 |  |
| 1 | B | rise | rise | 813 | 0 0 | 0 0 | 0 |  |
| 2 | B | rise | rise | 879 | 0 0 | 0 0 | 0 |  |
| 3 | B | rise | rise | 925 | 0 0 | 0 0 | 0 |  |
| 4 | B | rise | rise | 985 | 0 0 | 0 0 | 0 |  |
| 5 | B | rise | rise | 1032 | 0 0 | 0 0 | 0 |  |
| 6 | B | rise | rise | 1094 | 0 0 | 0 0 | 0 |  |
| 7 | B | rise | rise | 1143 | 0 0 | 0 0 | 0 |  |


## ss (1.6 V, 100 C): FAIL

118 judged arrivals and 30 edges with no D transition in 15 runs (972 s of ngspice); u = clock tap - data tap -7, -6, -5, -4, -3, -2, -1, 0, 1, 2, 3, 4, 5, 6, 7; arrivals from -1604 to 2005 ps; delay step per tap (measured) 67.1 ps; guard 67 ps. Shadow clock PP falls 1512 ps after a rising and 1302 ps after a falling CLK edge (mean over the runs). Edges at the monitors' pins (10-90%, every run): D rises in 158-190 ps (median 160); D falls in 96-130 ps (median 111); CLK rises in 148-182 ps (median 158); CLK falls in 95-120 ps (median 106).

| CLK edge | D | window start L (ps, from Q) | window end U (ps, from S1) | PP close (ps) | shadow set-up, PP close - U (ps) | char. hold (ps) | judged below / inside / above (in a guard; not judged) |
|---|---|---|---|---|---|---|---|
| fall | fall | -80 .. -28 | 1070 .. 1181 | 1302 | 177 | 1036 | 6 / 10 / 5 (9; 0) |
| fall | rise | -1239 .. -1157 | 736 .. 1108 | 1302 | 380 | 836 | 4 / 6 / 10 (8; 0) |
| rise | fall | 21 .. 125 | 1281 .. 1371 | 1512 | 185 | 1197 | 8 / 9 / 7 (6; 0) |
| rise | rise | -904 .. -821 | 962 .. 1247 | 1512 | 407 | 998 | 6 / 10 / 8 (6; 0) |

Every edge. Not judged: hold-limited (D's next change came less than 500 ps after the shadow clock's fall) and previous bit late (the previous D change came less than 1400 ps before the edge).

| u | sweep | CLK edge | D | arrival (ps) | Q new (M0 M1) | S1 new (M0 M1) | ERR | note |
|---|---|---|---|---|---|---|---|---|
| -7 | - | fall | - | - | - | - | 0 |  |
| -7 | - | fall | - | - | - | - | 0 | D moves near it |
| -6 | - | fall | - | - | - | - | 0 |  |
| -6 | - | fall | - | - | - | - | 0 | D moves near it |
| -5 | - | fall | - | - | - | - | 0 |  |
| -5 | - | fall | - | - | - | - | 0 | D moves near it |
| -4 | - | fall | - | - | - | - | 0 |  |
| -4 | - | fall | - | - | - | - | 0 | D moves near it |
| -3 | - | fall | - | - | - | - | 0 |  |
| -3 | - | fall | - | - | - | - | 0 | D moves near it |
| -2 | - | fall | - | - | - | - | 0 |  |
| -2 | - | fall | - | - | - | - | 0 | D moves near it |
| -1 | - | fall | - | - | - | - | 0 |  |
| -1 | - | fall | - | - | - | - | 0 | D moves near it |
| 0 | - | fall | - | - | - | - | 0 |  |
| 0 | - | fall | - | - | - | - | 0 | D moves near it |
| 1 | - | fall | - | - | - | - | 0 |  |
| 1 | - | fall | - | - | - | - | 0 | D moves near it |
| 2 | - | fall | - | - | - | - | 0 |  |
| 2 | - | fall | - | - | - | - | 0 | D moves near it |
| 3 | - | fall | - | - | - | - | 0 |  |
| 3 | - | fall | - | - | - | - | 0 | D moves near it |
| 4 | - | fall | - | - | - | - | 0 |  |
| 4 | - | fall | - | - | - | - | 0 | D moves near it |
| 5 | - | fall | - | - | - | - | 0 |  |
| 5 | - | fall | - | - | - | - | 0 | D moves near it |
| 6 | - | fall | - | - | - | - | 0 |  |
| 6 | - | fall | - | - | - | - | 0 | D moves near it |
| 7 | - | fall | - | - | - | - | 0 |  |
| 7 | - | fall | - | - | - | - | 0 | D moves near it |
| -7 | A | fall | fall | -410 | 1 1 | 1 1 | 0 |  |
| -6 | A | fall | fall | -356 | 1 1 | 1 1 | 0 |  |
| -5 | A | fall | fall | -321 | 1 1 | 1 1 | 0 |  |
| -4 | A | fall | fall | -269 | 1 1 | 1 1 | 0 |  |
| -3 | A | fall | fall | -234 | 1 1 | 1 1 | 0 |  |
| -2 | A | fall | fall | -180 | 1 1 | 1 1 | 0 |  |
| -1 | A | fall | fall | -142 | 1 1 | 1 1 | 0 |  |
| 0 | A | fall | fall | -80 | 1 1 | 1 1 | 0 |  |
| 1 | A | fall | fall | -28 | 0 0 | 1 1 | 1 |  |
| 2 | A | fall | fall | -0 | 0 0 | 1 1 | 1 |  |
| 3 | A | fall | fall | 42 | 0 0 | 1 1 | 1 |  |
| 4 | A | fall | fall | 78 | 0 0 | 1 1 | 1 |  |
| 5 | A | fall | fall | 136 | 0 0 | 1 1 | 1 |  |
| 6 | A | fall | fall | 175 | 0 0 | 1 1 | 1 |  |
| 7 | A | fall | fall | 229 | 0 0 | 1 1 | 1 |  |
| -7 | B | fall | fall | 812 | 0 0 | 1 1 | 1 |  |
| -6 | B | fall | fall | 864 | 0 0 | 1 1 | 1 |  |
| -5 | B | fall | fall | 900 | 0 0 | 1 1 | 1 |  |
| -4 | B | fall | fall | 952 | 0 0 | 1 1 | 1 |  |
| -3 | B | fall | fall | 981 | 0 0 | 1 1 | 1 |  |
| -2 | B | fall | fall | 1034 | 0 0 | 1 1 | 1 |  |
| -1 | B | fall | fall | 1070 | 0 0 | 1 1 | 1 |  |
| 0 | B | fall | fall | 1126 | 0 0 | ? ? | 0 |  |
| 1 | B | fall | fall | 1181 | 0 0 | 0 0 | 0 |  |
| 2 | B | fall | fall | 1217 | 0 0 | 0 0 | 0 |  |
| 3 | B | fall | fall | 1267 | 0 0 | 0 0 | 0 |  |
| 4 | B | fall | fall | 1303 | 0 0 | 0 0 | 0 |  |
| 5 | B | fall | fall | 1354 | 0 0 | 0 0 | 0 |  |
| 6 | B | fall | fall | 1390 | 0 0 | 0 0 | 0 |  |
| 7 | B | fall | fall | 1442 | 0 0 | 0 0 | 0 |  |
| -5 | A | fall | rise | -1604 | 1 1 | 1 1 | 0 |  |
| -4 | A | fall | rise | -1522 | 1 1 | 1 1 | 0 |  |
| -3 | A | fall | rise | -1422 | 1 1 | 1 1 | 0 |  |
| -2 | A | fall | rise | -1339 | 1 1 | 1 1 | 0 |  |
| -1 | A | fall | rise | -1239 | 1 1 | 1 1 | 0 |  |
| 0 | A | fall | rise | -1157 | 0 0 | 1 1 | 1 |  |
| 1 | A | fall | rise | -1100 | 0 0 | 1 1 | 1 |  |
| 2 | A | fall | rise | -1065 | 0 0 | 1 1 | 1 |  |
| 3 | A | fall | rise | -1013 | 0 0 | 1 1 | 1 |  |
| 4 | A | fall | rise | -978 | 0 0 | 1 1 | 1 |  |
| 5 | A | fall | rise | -926 | 0 0 | 1 1 | 1 |  |
| 6 | A | fall | rise | -891 | 0 0 | 1 1 | 1 |  |
| 7 | A | fall | rise | -839 | 0 0 | 1 1 | 1 |  |
| -7 | B | fall | rise | 736 | 0 0 | 1 1 | 1 |  |
| -6 | B | fall | rise | 825 | 0 0 | ? ? | 1 |  |
| -5 | B | fall | rise | 924 | 0 0 | ? ? | 0 |  |
| -4 | B | fall | rise | 1007 | 0 0 | ? ? | 0 |  |
| -3 | B | fall | rise | 1108 | 0 0 | 0 0 | 0 |  |
| -2 | B | fall | rise | 1192 | 0 0 | 0 0 | 0 |  |
| -1 | B | fall | rise | 1289 | 0 0 | 0 0 | 0 |  |
| 0 | B | fall | rise | 1367 | 0 0 | 0 0 | 0 |  |
| 1 | B | fall | rise | 1421 | 0 0 | 0 0 | 0 |  |
| 2 | B | fall | rise | 1456 | 0 0 | 0 0 | 0 |  |
| 3 | B | fall | rise | 1507 | 0 0 | 0 0 | 0 |  |
| 4 | B | fall | rise | 1541 | 0 0 | 0 0 | 0 |  |
| 5 | B | fall | rise | 1593 | 0 0 | 0 0 | 0 |  |
| 6 | B | fall | rise | 1628 | 0 0 | 0 0 | 0 |  |
| 7 | B | fall | rise | 1680 | 0 0 | 0 0 | 0 |  |
| -7 | - | rise | - | - | - | - | 0 |  |
| -6 | - | rise | - | - | - | - | 0 |  |
| -5 | - | rise | - | - | - | - | 0 |  |
| -4 | - | rise | - | - | - | - | 0 |  |
| -3 | - | rise | - | - | - | - | 0 |  |
| -2 | - | rise | - | - | - | - | 0 |  |
| -1 | - | rise | - | - | - | - | 0 |  |
| 0 | - | rise | - | - | - | - | 0 |  |
| 1 | - | rise | - | - | - | - | 0 |  |
| 2 | - | rise | - | - | - | - | 0 |  |
| 3 | - | rise | - | - | - | - | 0 |  |
| 4 | - | rise | - | - | - | - | 0 |  |
| 5 | - | rise | - | - | - | - | 0 |  |
| 6 | - | rise | - | - | - | - | 0 |  |
| 7 | - | rise | - | - | - | - | 0 |  |
| -7 | A | rise | fall | -380 | 1 1 | 1 1 | 0 |  |
| -6 | A | rise | fall | -328 | 1 1 | 1 1 | 0 |  |
| -5 | A | rise | fall | -292 | 1 1 | 1 1 | 0 |  |
| -4 | A | rise | fall | -239 | 1 1 | 1 1 | 0 |  |
| -3 | A | rise | fall | -205 | 1 1 | 1 1 | 0 |  |
| -2 | A | rise | fall | -158 | 1 1 | 1 1 | 0 |  |
| -1 | A | rise | fall | -127 | 1 1 | 1 1 | 0 |  |
| 0 | A | rise | fall | -75 | 1 1 | 1 1 | 0 |  |
| 1 | A | rise | fall | 21 | 1 1 | 1 1 | 0 |  |
| 2 | A | rise | fall | 125 | 0 0 | 1 1 | 1 |  |
| 3 | A | rise | fall | 202 | 0 0 | 1 1 | 1 |  |
| 4 | A | rise | fall | 304 | 0 0 | 1 1 | 1 |  |
| 5 | A | rise | fall | 388 | 0 0 | 1 1 | 1 |  |
| 6 | A | rise | fall | 489 | 0 0 | 1 1 | 1 |  |
| 7 | A | rise | fall | 572 | 0 0 | 1 1 | 1 |  |
| -7 | B | rise | fall | 1059 | 0 0 | 1 1 | 1 |  |
| -6 | B | rise | fall | 1111 | 0 0 | 1 1 | 1 |  |
| -5 | B | rise | fall | 1142 | 0 0 | 1 1 | 1 |  |
| -4 | B | rise | fall | 1194 | 0 0 | 1 1 | 1 |  |
| -3 | B | rise | fall | 1229 | 0 0 | 1 1 | 1 |  |
| -2 | B | rise | fall | 1281 | 0 0 | 1 1 | 1 |  |
| -1 | B | rise | fall | 1316 | 0 0 | ? ? | 0 |  |
| 0 | B | rise | fall | 1371 | 0 0 | 0 0 | 0 |  |
| 1 | B | rise | fall | 1453 | 0 0 | 0 0 | 0 |  |
| 2 | B | rise | fall | 1552 | 0 0 | 0 0 | 0 |  |
| 3 | B | rise | fall | 1636 | 0 0 | 0 0 | 0 |  |
| 4 | B | rise | fall | 1737 | 0 0 | 0 0 | 0 |  |
| 5 | B | rise | fall | 1821 | 0 0 | 0 0 | 0 |  |
| 6 | B | rise | fall | 1921 | 0 0 | 0 0 | 0 |  |
| 7 | B | rise | fall | 2005 | 0 0 | 0 0 | 0 |  |
| -7 | A | rise | rise | -1456 | 1 1 | 1 1 | 0 |  |
| -6 | A | rise | rise | -1372 | 1 1 | 1 1 | 0 |  |
| -5 | A | rise | rise | -1272 | 1 1 | 1 1 | 0 |  |
| -4 | A | rise | rise | -1188 | 1 1 | 1 1 | 0 |  |
| -3 | A | rise | rise | -1088 | 1 1 | 1 1 | 0 |  |
| -2 | A | rise | rise | -1004 | 1 1 | 1 1 | 0 |  |
| -1 | A | rise | rise | -904 | 1 1 | 1 1 | 0 |  |
| 0 | A | rise | rise | -821 | 0 0 | 1 1 | 1 |  |
| 1 | A | rise | rise | -739 | 0 0 | 1 1 | 1 |  |
| 2 | A | rise | rise | -639 | 0 0 | 1 1 | 1 |  |
| 3 | A | rise | rise | -555 | 0 0 | 1 1 | 1 |  |
| 4 | A | rise | rise | -454 | 0 0 | 1 1 | 1 |  |
| 5 | A | rise | rise | -369 | 0 0 | 1 1 | 1 |  |
| 6 | A | rise | rise | -269 | 0 0 | 1 1 | 1 |  |
| 7 | A | rise | rise | -182 | 0 0 | 1 1 | 1 |  |
| -7 | B | rise | rise | 684 | 0 0 | 1 1 | 1 |  |
| -6 | B | rise | rise | 765 | 0 0 | 1 1 | 1 |  |
| -5 | B | rise | rise | 872 | 0 0 | 1 1 | 1 |  |
| -4 | B | rise | rise | 962 | 0 0 | 1 1 | 1 |  |
| -3 | B | rise | rise | 1064 | 0 0 | ? ? | 0 |  |
| -2 | B | rise | rise | 1148 | 0 0 | ? ? | 0 |  |
| -1 | B | rise | rise | 1247 | 0 0 | 0 0 | 0 |  |
| 0 | B | rise | rise | 1330 | 0 0 | 0 0 | 0 |  |
| 1 | B | rise | rise | 1413 | 0 0 | 0 0 | 0 |  |
| 2 | B | rise | rise | 1510 | 0 0 | 0 0 | 0 |  |
| 3 | B | rise | rise | 1589 | 0 0 | 0 0 | 0 |  |
| 4 | B | rise | rise | 1687 | 0 0 | 0 0 | 0 |  |
| 5 | B | rise | rise | 1770 | 0 0 | 0 0 | 0 |  |
| 6 | B | rise | rise | 1870 | 0 0 | 0 0 | 0 |  |
| 7 | B | rise | rise | 1953 | 0 0 | 0 0 | 0 |  |

- CLK fall D rise: only 4 judged arrivals below (need 5)

