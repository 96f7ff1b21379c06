**Circuit:** the slice or2, X = A | B: a nor2 (parallel nmos 0.66, series pmos 1.0 with A next to
VPWR) and an inverter (0.66 / 1.0). It collects the ERR flags of the test tile's monitor row.
A enters on routing row 2 and B on the data track.
