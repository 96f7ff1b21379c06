**Circuit.** The main flip-flop is the proposed DETFF. The timing monitor adds the following.
- **Delay line:** six inverters from CKB give CKD, which is CLK delayed by about 6 gate delays,
  plus its complement CKDB.
- **Window:** P = CLK xor CKD. It is a TG multiplexer (CLK = 0 passes CKD, CLK = 1 passes CKDB),
  buffered to PB and PP. P is high for Td after every clock edge, rising and falling.
- **Shadow latch:** a TG latch open while PP = 1. At the end of the window it holds
  SB = !D(edge + Td).
- **Compare:** EN = !(Q xor SB) from a static AOI22 on Q, QB = !Q, S1 and SB, then
  ERR = PB and EN (NAND2 and an inverter). Only gate inputs touch Q. A first version used a
  pass-gate compare on Q and X, and it failed at ss: while S1 sat mid-rail, both of its gates
  conducted and tied Q to its complement.

**Behaviour:**
- **When ERR is valid:** from the end of each window (edge + Td + the NOR delay) to the next clock
  edge.
- **During the window** ERR is held at 0.
- **What ERR means:** the value captured at the edge differs from D at edge + Td, so the data
  arrived late, inside the window.
- **Clearing:** none is needed. ERR is re-evaluated after every edge, so it clears itself on the
  next edge whose data is on time, and there is no clear pin. A system that must remember an
  error latches ERR outside the cell.
- **Measured window** (the tile's ERR sweep, `reports/tile_err_sweep.md`: two monitors in the
  monitor row behind its input buffers, C-extracted, D and CLK edges 0.07-0.19 ns at the pins).
  Arrival of D relative to the CLK edge at the monitor's pins; ERR = 1 for arrivals between the
  start (the flip-flop no longer takes the new bit) and the end (the shadow no longer takes it);
  each boundary is a band between the last arrival taken and the first missed:

  | corner | CLK edge | D | window start (ps) | window end (ps) | PP falls (edge + Td, ps) |
  |---|---|---|---|---|---|
  | tt | fall | fall | -96 .. -52 | 679 .. 735 | 813 |
  | tt | fall | rise | -349 .. -309 | 436 .. 665 | 813 |
  | tt | rise | fall | 13 .. 80 | 785 .. 870 | 936 |
  | tt | rise | rise | -226 .. -179 | 607 .. 813 | 936 |
  | ss | fall | fall | -80 .. -28 | 1070 .. 1181 | 1302 |
  | ss | fall | rise | -1239 .. -1157 | 736 .. 1108 | 1302 |
  | ss | rise | fall | 21 .. 125 | 1281 .. 1371 | 1512 |
  | ss | rise | rise | -904 .. -821 | 962 .. 1247 | 1512 |

  So the window does not end at edge + Td: it ends 80-150 ps before PP falls for a falling D
  (the shadow's own set-up) and 150-400 ps before for a rising D, whose end band is wider (the
  shadow passes a rising D through its NMOS half at the end). For a rising D at ss it also
  starts long before the edge (the proposed DETFF's NMOS-pass input is slow to pass a high).
  A slow D edge widens the end band a lot (0.5-0.9 ns D edges gave a 0.6-0.8 ns band at tt):
  drive D and CLK with sharp edges.
- **Hold cost:** D must stay stable for Td after every edge, or the shadow sees the next bit and
  ERR fires falsely. Td is the hold time this cell pays.

**Count:** 64 transistors: DETFF (20), delay line (12), window mux (4), buffers (4), shadow
latch (8), QB inverter (2), AOI22 (8), NAND2 (4), output inverter (2).
