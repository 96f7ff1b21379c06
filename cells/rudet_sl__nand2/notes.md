**Circuit:** the slice nand2, Y = !(A & B): two series nmos (0.66, A next to Y) and two parallel
pmos (1.0). It is the ring oscillator's enable stage in the test tile (A = EN, B = the ring's
last node). A enters on routing row 2 and B on the data track, so a chain of slices runs through
B while the enable comes in from below. The n and p gate columns line up, so each input gets one
poly line and a two-cut poly contact; every diffusion contact takes two cuts.
