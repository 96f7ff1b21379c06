**Circuit.** The main flip-flop is the proposed DETFF. The timing monitor adds the following.
- **Delay line:** six inverters from CKB give CKD, which is CLK delayed by about 6 gate delays,
  plus its complement CKDB.
- **Window:** P = CLK xor CKD. It is a TG multiplexer (CLK = 0 passes CKD, CLK = 1 passes CKDB),
  buffered to PB and PP. P is high for Td after every clock edge, rising and falling.
- **Shadow latch:** a TG latch open while PP = 1. At the end of the window it holds
  SB = !D(edge + Td).
- **Compare:** E = Q xor SB, a TG multiplexer using X = !Q from inside the DETFF.
  ERR = nor(PP, E).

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

**Count:** 56 transistors: DETFF (20), delay line (12), window mux (4), buffers (4), shadow
latch (8), compare mux (4), NOR (4).
