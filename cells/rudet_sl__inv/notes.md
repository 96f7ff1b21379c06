**Circuit:** the slice inverter, with A -> Y, one nmos (0.66) and one pmos (1.0). It is the ring
oscillator's stage in the tile. Both devices fill their slice rows, so every contact takes two
cuts.
