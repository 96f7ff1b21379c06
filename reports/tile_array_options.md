# DETFF array: write through the addressing, read through the scan chain (C-extracted, Magic)

Bench: `spice/array_scan.py` (protocol in `docs/tile.md`). Ideal sources with 100 ps ramps; inputs change a quarter period before a clock edge; one bit per edge while scanning; SO loaded with 5fF and read 0.3 ns before each edge. Corners: tt 1.8 V 25 C, CLK period 4 ns; ss 1.6 V 100 C, CLK period 8 ns. Models `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`; max step 50ps. Bits are in chain order, last bit first (the order SO gives them).

| part | rows x cols | corner | CLK period (ns) | pattern | expected (SO order) | read | wrong chain bits | ngspice (s) |
|---|---|---|---|---|---|---|---|---|
| `rudet_tile__array_row_hossain` | 1 x 8 | tt | 4 | checkerboard | `10101010` | `10101010` | none | 35 |
| `rudet_tile__array_row_hossain` | 1 x 8 | tt | 4 | inverse | `01010101` | `01010101` | none | 35 |
| `rudet_tile__array_row_blair` | 1 x 8 | tt | 4 | checkerboard | `10101010` | `10101010` | none | 40 |
| `rudet_tile__array_row_blair` | 1 x 8 | tt | 4 | inverse | `01010101` | `01010101` | none | 40 |
| `rudet_tile__array_row_khan` | 1 x 8 | tt | 4 | checkerboard | `10101010` | `10101010` | none | 39 |
| `rudet_tile__array_row_khan` | 1 x 8 | tt | 4 | inverse | `01010101` | `01010101` | none | 39 |
| `rudet_tile__array_row_pedram` | 1 x 8 | tt | 4 | checkerboard | `10101010` | `10101010` | none | 37 |
| `rudet_tile__array_row_pedram` | 1 x 8 | tt | 4 | inverse | `01010101` | `01010101` | none | 37 |
| `rudet_tile__array_row_celement` | 1 x 8 | tt | 4 | checkerboard | `10101010` | `10101010` | none | 35 |
| `rudet_tile__array_row_celement` | 1 x 8 | tt | 4 | inverse | `01010101` | `01010101` | none | 35 |
| `rudet_tile__array_row_celement_balanced` | 1 x 8 | tt | 4 | checkerboard | `10101010` | `10101010` | none | 45 |
| `rudet_tile__array_row_celement_balanced` | 1 x 8 | tt | 4 | inverse | `01010101` | `01010101` | none | 45 |
| `rudet_tile__array_row_nand` | 1 x 8 | tt | 4 | checkerboard | `10101010` | `10101010` | none | 30 |
| `rudet_tile__array_row_nand` | 1 x 8 | tt | 4 | inverse | `01010101` | `01010101` | none | 30 |
| `rudet_tile__array_row_nand_balanced` | 1 x 8 | tt | 4 | checkerboard | `10101010` | `10101010` | none | 37 |
| `rudet_tile__array_row_nand_balanced` | 1 x 8 | tt | 4 | inverse | `01010101` | `01010101` | none | 37 |
| `rudet_tile__array_row_hossain` | 1 x 8 | ss | 8 | checkerboard | `10101010` | `10101010` | none | 45 |
| `rudet_tile__array_row_hossain` | 1 x 8 | ss | 8 | inverse | `01010101` | `01010101` | none | 45 |
| `rudet_tile__array_row_blair` | 1 x 8 | ss | 8 | checkerboard | `10101010` | `10101010` | none | 37 |
| `rudet_tile__array_row_blair` | 1 x 8 | ss | 8 | inverse | `01010101` | `01010101` | none | 37 |
| `rudet_tile__array_row_khan` | 1 x 8 | ss | 8 | checkerboard | `10101010` | `10101010` | none | 42 |
| `rudet_tile__array_row_khan` | 1 x 8 | ss | 8 | inverse | `01010101` | `01010101` | none | 42 |
| `rudet_tile__array_row_pedram` | 1 x 8 | ss | 8 | checkerboard | `10101010` | `10101010` | none | 37 |
| `rudet_tile__array_row_pedram` | 1 x 8 | ss | 8 | inverse | `01010101` | `01010101` | none | 37 |
| `rudet_tile__array_row_celement` | 1 x 8 | ss | 8 | checkerboard | `10101010` | `10101010` | none | 52 |
| `rudet_tile__array_row_celement` | 1 x 8 | ss | 8 | inverse | `01010101` | `01010101` | none | 52 |
| `rudet_tile__array_row_celement_balanced` | 1 x 8 | ss | 8 | checkerboard | `10101010` | `10101010` | none | 61 |
| `rudet_tile__array_row_celement_balanced` | 1 x 8 | ss | 8 | inverse | `01010101` | `01010101` | none | 61 |
| `rudet_tile__array_row_nand` | 1 x 8 | ss | 8 | checkerboard | `10101010` | `10101010` | none | 55 |
| `rudet_tile__array_row_nand` | 1 x 8 | ss | 8 | inverse | `01010101` | `01010101` | none | 55 |
| `rudet_tile__array_row_nand_balanced` | 1 x 8 | ss | 8 | checkerboard | `10101010` | `10101010` | none | 50 |
| `rudet_tile__array_row_nand_balanced` | 1 x 8 | ss | 8 | inverse | `01010101` | `01010101` | none | 50 |
