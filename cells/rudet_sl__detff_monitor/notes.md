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
- **Hold cost:** D must stay stable for Td after every edge, or the shadow sees the next bit and
  ERR fires falsely. Td is the hold time this cell pays.

**Count:** 64 transistors: DETFF (20), delay line (12), window mux (4), buffers (4), shadow
latch (8), QB inverter (2), AOI22 (8), NAND2 (4), output inverter (2).
