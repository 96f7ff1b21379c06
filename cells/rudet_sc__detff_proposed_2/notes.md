**Row cell of the proposed DETFF, drive 2** (the circuit of `rudet_sl__detff_proposed`, paper Fig. 6, with a second output-inverter finger) on
the kit's unithd site, 2.72 um high. Rails, wells and implants abut sky130_fd_sc_hd cells on
both sides and when flipped; VPB/VNB body pins, no taps (the kit's tap cells provide them).

**Count:** 22 transistors: the slice's 20 and a second INV5 finger (n 0.56, p 0.91) in parallel, which doubles the Q drive.

**Sizing:** the slice's sizes limited to the unithd rows: n devices at most 0.56 um (MN1/MN2,
INV1/INV3 n, TG n, INV5 n and the clock inverter n are 0.56), p devices at most 0.91 um (INV5 p
and the clock inverter p); TG p 0.66, keepers and the skewed inverters' p 0.42, as the slice.

**Layout:** devices placed automatically (gate columns shared by the n and p halves of a gate,
shared diffusion, an ordering search for the fewest nets crossing a column) and routed inside
the cell on li1, met1 and met2 (met2 is OBS in the LEF; pins D, CLK, Q on met1).

**Known limit (ss):** at ss (1.6 V, 100 C) the worst set-up time is about 1.6 ns (the NMOS pass
master with the row's 0.56 um n devices). The slices' 80-bit function bench at 250 MHz (one bit
per 2 ns half period) fails on this cell at ss (first wrong sample at 13.9 ns); it passes at
tt. The row cells are therefore not in `test_func`; the next step is a wider master switch (two
fingers) or a faster skewed inverter after it.
