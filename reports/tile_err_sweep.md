# Monitor row: ERR sweep (C-extracted, Magic)

Bench: `spice/err_sweep.py` (module text: the method). Two tapped delay lines (`rudet_tile__taps`, data and clock) drive the monitor row (`rudet_tile__monrow`); one run per pair of taps, D bits 1 0 1 1 0 1 1 0 1 1 0 1 1 on both clock edges, so each (CLK edge, D direction) case is launched twice per run: once near the window's start (sweep A), once near its end (sweep B). Window per case: start L from Q of both monitors (the main flip-flop's capture), end U from the shadow latch node S1 of both monitors (the shadow's closing as D sees it), both independent of ERR; each is a band between the latest arrival still taken and the earliest one missed. The shadow clock's fall (PP, edge + Td) and the monitor's characterised hold (`cells/rudet_sl__detff_monitor/char_<corner>.csv`, mid slew) are shown beside U. Guard g = 1 tap step around each band; at least 5 judged arrivals below, inside and above. Netlists extracted with C only (no wire R) to keep CI short. Models: `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`; max step 20p.

## tt (1.8 V, 25 C): pass

120 judged arrivals and 30 edges with no D transition in 15 runs (820 s of ngspice); u = clock tap - data tap -7, -6, -5, -4, -3, -2, -1, 0, 1, 2, 3, 4, 5, 6, 7; arrivals from -672 to 1390 ps; delay step per tap (measured) 42.7 ps; guard 43 ps. Shadow clock PP falls 1036 ps after a rising and 872 ps after a falling CLK edge (mean over the runs).

| CLK edge | D | window start L (ps, from Q) | window end U (ps, from S1) | PP close (ps) | shadow set-up, PP close - U (ps) | char. hold (ps) | judged below / inside / above (in a guard; not judged) |
|---|---|---|---|---|---|---|---|
| fall | fall | -162 .. -118 | 666 .. 779 | 872 | 150 | 668 | 5 / 11 / 5 (9; 0) |
| fall | rise | -357 .. -312 | -87 .. 729 | 872 | 552 | 556 | 6 / 5 / 11 (8; 0) |
| rise | fall | -46 .. 11 | 824 .. 944 | 1036 | 152 | 760 | 7 / 10 / 6 (7; 0) |
| rise | rise | -148 .. -107 | 271 .. 889 | 1036 | 456 | 650 | 6 / 5 / 10 (9; 0) |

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
| -7 | A | fall | fall | -347 | 1 1 | 1 1 | 0 |  |
| -6 | A | fall | fall | -306 | 1 1 | 1 1 | 0 |  |
| -5 | A | fall | fall | -283 | 1 1 | 1 1 | 0 |  |
| -4 | A | fall | fall | -243 | 1 1 | 1 1 | 0 |  |
| -3 | A | fall | fall | -222 | 1 1 | 1 1 | 0 |  |
| -2 | A | fall | fall | -183 | 1 1 | 1 1 | 0 |  |
| -1 | A | fall | fall | -162 | 1 1 | 1 1 | 0 |  |
| 0 | A | fall | fall | -118 | 0 0 | 1 1 | 1 |  |
| 1 | A | fall | fall | -82 | 0 0 | 1 1 | 1 |  |
| 2 | A | fall | fall | -66 | 0 0 | 1 1 | 1 |  |
| 3 | A | fall | fall | -38 | 0 0 | 1 1 | 1 |  |
| 4 | A | fall | fall | -24 | 0 0 | 1 1 | 1 |  |
| 5 | A | fall | fall | 2 | 0 0 | 1 1 | 1 |  |
| 6 | A | fall | fall | 16 | 0 0 | 1 1 | 1 |  |
| 7 | A | fall | fall | 43 | 0 0 | 1 1 | 1 |  |
| -7 | B | fall | fall | 521 | 0 0 | 1 1 | 1 |  |
| -6 | B | fall | fall | 549 | 0 0 | 1 1 | 1 |  |
| -5 | B | fall | fall | 567 | 0 0 | 1 1 | 1 |  |
| -4 | B | fall | fall | 603 | 0 0 | 1 1 | 1 |  |
| -3 | B | fall | fall | 623 | 0 0 | 1 1 | 1 |  |
| -2 | B | fall | fall | 666 | 0 0 | 1 1 | 1 |  |
| -1 | B | fall | fall | 688 | 0 0 | ? ? | 1 |  |
| 0 | B | fall | fall | 734 | 0 0 | ? ? | 0 |  |
| 1 | B | fall | fall | 779 | 0 0 | 0 0 | 0 |  |
| 2 | B | fall | fall | 801 | 0 0 | 0 0 | 0 |  |
| 3 | B | fall | fall | 842 | 0 0 | 0 0 | 0 |  |
| 4 | B | fall | fall | 863 | 0 0 | 0 0 | 0 |  |
| 5 | B | fall | fall | 903 | 0 0 | 0 0 | 0 |  |
| 6 | B | fall | fall | 923 | 0 0 | 0 0 | 0 |  |
| 7 | B | fall | fall | 964 | 0 0 | 0 0 | 0 |  |
| -7 | A | fall | rise | -672 | 1 1 | 1 1 | 0 |  |
| -6 | A | fall | rise | -629 | 1 1 | 1 1 | 0 |  |
| -5 | A | fall | rise | -569 | 1 1 | 1 1 | 0 |  |
| -4 | A | fall | rise | -524 | 1 1 | 1 1 | 0 |  |
| -3 | A | fall | rise | -464 | 1 1 | 1 1 | 0 |  |
| -2 | A | fall | rise | -418 | 1 1 | 1 1 | 0 |  |
| -1 | A | fall | rise | -357 | 1 1 | 1 1 | 0 |  |
| 0 | A | fall | rise | -312 | 0 0 | 1 1 | 1 |  |
| 1 | A | fall | rise | -272 | 0 0 | 1 1 | 1 |  |
| 2 | A | fall | rise | -252 | 0 0 | 1 1 | 1 |  |
| 3 | A | fall | rise | -218 | 0 0 | 1 1 | 1 |  |
| 4 | A | fall | rise | -199 | 0 0 | 1 1 | 1 |  |
| 5 | A | fall | rise | -164 | 0 0 | 1 1 | 1 |  |
| 6 | A | fall | rise | -137 | 0 0 | 1 1 | 1 |  |
| 7 | A | fall | rise | -87 | 0 0 | 1 1 | 1 |  |
| -7 | B | fall | rise | 474 | 0 0 | ? ? | 0 |  |
| -6 | B | fall | rise | 617 | 0 0 | ? ? | 0 |  |
| -5 | B | fall | rise | 684 | 0 0 | ? ? | 0 |  |
| -4 | B | fall | rise | 729 | 0 0 | 0 0 | 0 |  |
| -3 | B | fall | rise | 793 | 0 0 | 0 0 | 0 |  |
| -2 | B | fall | rise | 843 | 0 0 | 0 0 | 0 |  |
| -1 | B | fall | rise | 902 | 0 0 | 0 0 | 0 |  |
| 0 | B | fall | rise | 940 | 0 0 | 0 0 | 0 |  |
| 1 | B | fall | rise | 971 | 0 0 | 0 0 | 0 |  |
| 2 | B | fall | rise | 987 | 0 0 | 0 0 | 0 |  |
| 3 | B | fall | rise | 1016 | 0 0 | 0 0 | 0 |  |
| 4 | B | fall | rise | 1032 | 0 0 | 0 0 | 0 |  |
| 5 | B | fall | rise | 1059 | 0 0 | 0 0 | 0 |  |
| 6 | B | fall | rise | 1074 | 0 0 | 0 0 | 0 |  |
| 7 | B | fall | rise | 1102 | 0 0 | 0 0 | 0 |  |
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
| -7 | A | rise | fall | -267 | 1 1 | 1 1 | 0 |  |
| -6 | A | rise | fall | -234 | 1 1 | 1 1 | 0 |  |
| -5 | A | rise | fall | -215 | 1 1 | 1 1 | 0 |  |
| -4 | A | rise | fall | -177 | 1 1 | 1 1 | 0 |  |
| -3 | A | rise | fall | -156 | 1 1 | 1 1 | 0 |  |
| -2 | A | rise | fall | -117 | 1 1 | 1 1 | 0 |  |
| -1 | A | rise | fall | -95 | 1 1 | 1 1 | 0 |  |
| 0 | A | rise | fall | -46 | 1 1 | 1 1 | 0 |  |
| 1 | A | rise | fall | 11 | 0 0 | 1 1 | 1 |  |
| 2 | A | rise | fall | 106 | 0 0 | 1 1 | 1 |  |
| 3 | A | rise | fall | 158 | 0 0 | 1 1 | 1 |  |
| 4 | A | rise | fall | 213 | 0 0 | 1 1 | 1 |  |
| 5 | A | rise | fall | 258 | 0 0 | 1 1 | 1 |  |
| 6 | A | rise | fall | 323 | 0 0 | 1 1 | 1 |  |
| 7 | A | rise | fall | 373 | 0 0 | 1 1 | 1 |  |
| -7 | B | rise | fall | 678 | 0 0 | 1 1 | 1 |  |
| -6 | B | rise | fall | 707 | 0 0 | 1 1 | 1 |  |
| -5 | B | rise | fall | 726 | 0 0 | 1 1 | 1 |  |
| -4 | B | rise | fall | 762 | 0 0 | 1 1 | 1 |  |
| -3 | B | rise | fall | 783 | 0 0 | 1 1 | 1 |  |
| -2 | B | rise | fall | 824 | 0 0 | 1 1 | 1 |  |
| -1 | B | rise | fall | 846 | 0 0 | ? ? | 1 |  |
| 0 | B | rise | fall | 891 | 0 0 | ? ? | 0 |  |
| 1 | B | rise | fall | 944 | 0 0 | 0 0 | 0 |  |
| 2 | B | rise | fall | 1014 | 0 0 | 0 0 | 0 |  |
| 3 | B | rise | fall | 1063 | 0 0 | 0 0 | 0 |  |
| 4 | B | rise | fall | 1131 | 0 0 | 0 0 | 0 |  |
| 5 | B | rise | fall | 1184 | 0 0 | 0 0 | 0 |  |
| 6 | B | rise | fall | 1252 | 0 0 | 0 0 | 0 |  |
| 7 | B | rise | fall | 1304 | 0 0 | 0 0 | 0 |  |
| -7 | A | rise | rise | -500 | 1 1 | 1 1 | 0 |  |
| -6 | A | rise | rise | -450 | 1 1 | 1 1 | 0 |  |
| -5 | A | rise | rise | -382 | 1 1 | 1 1 | 0 |  |
| -4 | A | rise | rise | -329 | 1 1 | 1 1 | 0 |  |
| -3 | A | rise | rise | -258 | 1 1 | 1 1 | 0 |  |
| -2 | A | rise | rise | -206 | 1 1 | 1 1 | 0 |  |
| -1 | A | rise | rise | -148 | 1 1 | 1 1 | 0 |  |
| 0 | A | rise | rise | -107 | 0 0 | 1 1 | 1 |  |
| 1 | A | rise | rise | -66 | 0 0 | 1 1 | 1 |  |
| 2 | A | rise | rise | -13 | 0 0 | 1 1 | 1 |  |
| 3 | A | rise | rise | 26 | 0 0 | 1 1 | 1 |  |
| 4 | A | rise | rise | 83 | 0 0 | 1 1 | 1 |  |
| 5 | A | rise | rise | 136 | 0 0 | 1 1 | 1 |  |
| 6 | A | rise | rise | 221 | 0 0 | 1 1 | 1 |  |
| 7 | A | rise | rise | 271 | 0 0 | 1 1 | 1 |  |
| -7 | B | rise | rise | 595 | 0 0 | ? ? | 0 |  |
| -6 | B | rise | rise | 699 | 0 0 | ? ? | 0 |  |
| -5 | B | rise | rise | 783 | 0 0 | ? ? | 0 |  |
| -4 | B | rise | rise | 830 | 0 0 | ? ? | 0 |  |
| -3 | B | rise | rise | 889 | 0 0 | 0 0 | 0 |  |
| -2 | B | rise | rise | 941 | 0 0 | 0 0 | 0 |  |
| -1 | B | rise | rise | 1011 | 0 0 | 0 0 | 0 |  |
| 0 | B | rise | rise | 1059 | 0 0 | 0 0 | 0 |  |
| 1 | B | rise | rise | 1103 | 0 0 | 0 0 | 0 |  |
| 2 | B | rise | rise | 1158 | 0 0 | 0 0 | 0 |  |
| 3 | B | rise | rise | 1196 | 0 0 | 0 0 | 0 |  |
| 4 | B | rise | rise | 1245 | 0 0 | 0 0 | 0 |  |
| 5 | B | rise | rise | 1285 | 0 0 | 0 0 | 0 |  |
| 6 | B | rise | rise | 1345 | 0 0 | 0 0 | 0 |  |
| 7 | B | rise | rise | 1390 | 0 0 | 0 0 | 0 |  |


## ss (1.6 V, 100 C): pass

120 judged arrivals and 30 edges with no D transition in 15 runs (1196 s of ngspice); u = clock tap - data tap -7, -6, -5, -4, -3, -2, -1, 0, 1, 2, 3, 4, 5, 6, 7; arrivals from -1344 to 2003 ps; delay step per tap (measured) 67.8 ps; guard 68 ps. Shadow clock PP falls 1672 ps after a rising and 1400 ps after a falling CLK edge (mean over the runs).

| CLK edge | D | window start L (ps, from Q) | window end U (ps, from S1) | PP close (ps) | shadow set-up, PP close - U (ps) | char. hold (ps) | judged below / inside / above (in a guard; not judged) |
|---|---|---|---|---|---|---|---|
| fall | fall | -245 .. -182 | 1053 .. 1191 | 1400 | 278 | 1036 | 5 / 6 / 8 (11; 0) |
| fall | rise | -910 .. -833 | -482 .. 1144 | 1400 | 1070 | 836 | 5 / 5 / 11 (9; 0) |
| rise | fall | -48 .. 84 | 1284 .. 1492 | 1672 | 283 | 1197 | 8 / 11 / 5 (6; 0) |
| rise | rise | -763 .. -676 | 731 .. 1340 | 1672 | 636 | 998 | 5 / 7 / 8 (9; 1) |

Every edge. Not judged: hold-limited (D's next change came less than 500 ps after the shadow clock's fall) and previous bit late (the previous D change came less than 1000 ps before the edge).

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
| -7 | A | fall | fall | -531 | 1 1 | 1 1 | 0 |  |
| -6 | A | fall | fall | -472 | 1 1 | 1 1 | 0 |  |
| -5 | A | fall | fall | -432 | 1 1 | 1 1 | 0 |  |
| -4 | A | fall | fall | -375 | 1 1 | 1 1 | 0 |  |
| -3 | A | fall | fall | -338 | 1 1 | 1 1 | 0 |  |
| -2 | A | fall | fall | -284 | 1 1 | 1 1 | 0 |  |
| -1 | A | fall | fall | -245 | 1 1 | 1 1 | 0 |  |
| 0 | A | fall | fall | -182 | 0 0 | 1 1 | 1 |  |
| 1 | A | fall | fall | -128 | 0 0 | 1 1 | 1 |  |
| 2 | A | fall | fall | -100 | 0 0 | 1 1 | 1 |  |
| 3 | A | fall | fall | -61 | 0 0 | 1 1 | 1 |  |
| 4 | A | fall | fall | -36 | 0 0 | 1 1 | 1 |  |
| 5 | A | fall | fall | 1 | 0 0 | 1 1 | 1 |  |
| 6 | A | fall | fall | 26 | 0 0 | 1 1 | 1 |  |
| 7 | A | fall | fall | 66 | 0 0 | 1 1 | 1 |  |
| -5 | B | fall | fall | 1031 | 0 0 | 1 1 | 1 |  |
| -7 | B | fall | fall | 1053 | 0 0 | 1 1 | 1 |  |
| -4 | B | fall | fall | 1091 | 0 0 | ? ? | 1 |  |
| -6 | B | fall | fall | 1103 | 0 0 | ? ? | 0 |  |
| -3 | B | fall | fall | 1131 | 0 0 | ? ? | 0 |  |
| -2 | B | fall | fall | 1191 | 0 0 | 0 0 | 0 |  |
| -1 | B | fall | fall | 1231 | 0 0 | 0 0 | 0 |  |
| 0 | B | fall | fall | 1293 | 0 0 | 0 0 | 0 |  |
| 1 | B | fall | fall | 1354 | 0 0 | 0 0 | 0 |  |
| 2 | B | fall | fall | 1391 | 0 0 | 0 0 | 0 |  |
| 3 | B | fall | fall | 1444 | 0 0 | 0 0 | 0 |  |
| 4 | B | fall | fall | 1481 | 0 0 | 0 0 | 0 |  |
| 5 | B | fall | fall | 1536 | 0 0 | 0 0 | 0 |  |
| 6 | B | fall | fall | 1573 | 0 0 | 0 0 | 0 |  |
| 7 | B | fall | fall | 1629 | 0 0 | 0 0 | 0 |  |
| -7 | A | fall | rise | -1344 | 1 1 | 1 1 | 0 |  |
| -6 | A | fall | rise | -1260 | 1 1 | 1 1 | 0 |  |
| -5 | A | fall | rise | -1157 | 1 1 | 1 1 | 0 |  |
| -4 | A | fall | rise | -1075 | 1 1 | 1 1 | 0 |  |
| -3 | A | fall | rise | -980 | 1 1 | 1 1 | 0 |  |
| -2 | A | fall | rise | -910 | 1 1 | 1 1 | 0 |  |
| -1 | A | fall | rise | -833 | 0 0 | 1 1 | 1 |  |
| 0 | A | fall | rise | -768 | 0 0 | 1 1 | 1 |  |
| 1 | A | fall | rise | -719 | 0 0 | 1 1 | 1 |  |
| 2 | A | fall | rise | -688 | 0 0 | 1 1 | 1 |  |
| 3 | A | fall | rise | -642 | 0 0 | 1 1 | 1 |  |
| 4 | A | fall | rise | -611 | 0 0 | 1 1 | 1 |  |
| 5 | A | fall | rise | -563 | 0 0 | 1 1 | 1 |  |
| 6 | A | fall | rise | -531 | 0 0 | 1 1 | 1 |  |
| 7 | A | fall | rise | -482 | 0 0 | 1 1 | 1 |  |
| -7 | B | fall | rise | 768 | 0 0 | ? ? | 0 |  |
| -6 | B | fall | rise | 961 | 0 0 | ? ? | 0 |  |
| -5 | B | fall | rise | 1068 | 0 0 | ? ? | 0 |  |
| -4 | B | fall | rise | 1144 | 0 0 | 0 0 | 0 |  |
| -3 | B | fall | rise | 1240 | 0 0 | 0 0 | 0 |  |
| -2 | B | fall | rise | 1320 | 0 0 | 0 0 | 0 |  |
| -1 | B | fall | rise | 1410 | 0 0 | 0 0 | 0 |  |
| 0 | B | fall | rise | 1484 | 0 0 | 0 0 | 0 |  |
| 1 | B | fall | rise | 1530 | 0 0 | 0 0 | 0 |  |
| 2 | B | fall | rise | 1559 | 0 0 | 0 0 | 0 |  |
| 3 | B | fall | rise | 1598 | 0 0 | 0 0 | 0 |  |
| 4 | B | fall | rise | 1624 | 0 0 | 0 0 | 0 |  |
| 5 | B | fall | rise | 1665 | 0 0 | 0 0 | 0 |  |
| 6 | B | fall | rise | 1694 | 0 0 | 0 0 | 0 |  |
| 7 | B | fall | rise | 1741 | 0 0 | 0 0 | 0 |  |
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
| -7 | A | rise | fall | -445 | 1 1 | 1 1 | 0 |  |
| -6 | A | rise | fall | -405 | 1 1 | 1 1 | 0 |  |
| -5 | A | rise | fall | -378 | 1 1 | 1 1 | 0 |  |
| -4 | A | rise | fall | -334 | 1 1 | 1 1 | 0 |  |
| -3 | A | rise | fall | -301 | 1 1 | 1 1 | 0 |  |
| -2 | A | rise | fall | -249 | 1 1 | 1 1 | 0 |  |
| -1 | A | rise | fall | -206 | 1 1 | 1 1 | 0 |  |
| 0 | A | rise | fall | -146 | 1 1 | 1 1 | 0 |  |
| 1 | A | rise | fall | -48 | 1 1 | 1 1 | 0 |  |
| 2 | A | rise | fall | 84 | 0 0 | 1 1 | 1 |  |
| 3 | A | rise | fall | 195 | 0 0 | 1 1 | 1 |  |
| 4 | A | rise | fall | 281 | 0 0 | 1 1 | 1 |  |
| 5 | A | rise | fall | 352 | 0 0 | 1 1 | 1 |  |
| 6 | A | rise | fall | 448 | 0 0 | 1 1 | 1 |  |
| 7 | A | rise | fall | 535 | 0 0 | 1 1 | 1 |  |
| -7 | B | rise | fall | 1000 | 0 0 | 1 1 | 1 |  |
| -6 | B | rise | fall | 1038 | 0 0 | 1 1 | 1 |  |
| -5 | B | rise | fall | 1064 | 0 0 | 1 1 | 1 |  |
| -4 | B | rise | fall | 1104 | 0 0 | 1 1 | 1 |  |
| -3 | B | rise | fall | 1135 | 0 0 | 1 1 | 1 |  |
| -2 | B | rise | fall | 1185 | 0 0 | 1 1 | 1 |  |
| -1 | B | rise | fall | 1222 | 0 0 | 1 1 | 1 |  |
| 0 | B | rise | fall | 1284 | 0 0 | 1 1 | 1 |  |
| 1 | B | rise | fall | 1379 | 0 0 | ? ? | 0 |  |
| 2 | B | rise | fall | 1492 | 0 0 | 0 0 | 0 |  |
| 3 | B | rise | fall | 1582 | 0 0 | 0 0 | 0 |  |
| 4 | B | rise | fall | 1685 | 0 0 | 0 0 | 0 |  |
| 5 | B | rise | fall | 1771 | 0 0 | 0 0 | 0 |  |
| 6 | B | rise | fall | 1877 | 0 0 | 0 0 | 0 |  |
| 7 | B | rise | fall | 1965 | 0 0 | 0 0 | 0 |  |
| -7 | A | rise | rise | -1324 | 1 1 | 1 1 | 0 | hold-limited |
| -6 | A | rise | rise | -1241 | 1 1 | 1 1 | 0 |  |
| -5 | A | rise | rise | -1140 | 1 1 | 1 1 | 0 |  |
| -4 | A | rise | rise | -1055 | 1 1 | 1 1 | 0 |  |
| -3 | A | rise | rise | -952 | 1 1 | 1 1 | 0 |  |
| -2 | A | rise | rise | -866 | 1 1 | 1 1 | 0 |  |
| -1 | A | rise | rise | -763 | 1 1 | 1 1 | 0 |  |
| 0 | A | rise | rise | -676 | 0 1 | 1 1 | 1 |  |
| 1 | A | rise | rise | -587 | 0 0 | 1 1 | 1 |  |
| 2 | A | rise | rise | -476 | 0 0 | 1 1 | 1 |  |
| 3 | A | rise | rise | -383 | 0 0 | 1 1 | 1 |  |
| 4 | A | rise | rise | -271 | 0 0 | 1 1 | 1 |  |
| 5 | A | rise | rise | -193 | 0 0 | 1 1 | 1 |  |
| 6 | A | rise | rise | -109 | 0 0 | 1 1 | 1 |  |
| 7 | A | rise | rise | -42 | 0 0 | 1 1 | 1 |  |
| -7 | B | rise | rise | 731 | 0 0 | 1 1 | 1 |  |
| -6 | B | rise | rise | 806 | 0 0 | ? ? | 1 |  |
| -5 | B | rise | rise | 887 | 0 0 | ? ? | 0 |  |
| -4 | B | rise | rise | 962 | 0 0 | ? ? | 0 |  |
| -3 | B | rise | rise | 1148 | 0 0 | ? ? | 0 |  |
| -2 | B | rise | rise | 1244 | 0 0 | ? ? | 0 |  |
| -1 | B | rise | rise | 1340 | 0 0 | 0 0 | 0 |  |
| 0 | B | rise | rise | 1422 | 0 0 | 0 0 | 0 |  |
| 1 | B | rise | rise | 1507 | 0 0 | 0 0 | 0 |  |
| 2 | B | rise | rise | 1610 | 0 0 | 0 0 | 0 |  |
| 3 | B | rise | rise | 1693 | 0 0 | 0 0 | 0 |  |
| 4 | B | rise | rise | 1785 | 0 0 | 0 0 | 0 |  |
| 5 | B | rise | rise | 1853 | 0 0 | 0 0 | 0 |  |
| 6 | B | rise | rise | 1931 | 0 0 | 0 0 | 0 |  |
| 7 | B | rise | rise | 2003 | 0 0 | 0 0 | 0 |  |


