**Circuit:** one stage of the test tile's tapped delay line. The line inverter (A -> Y, 0.66 /
1.0) is the delay element; the tap select is an active-low OR chain, CO_B = CI_B & !(S & A),
from a nand2 on S and A, a nand2 on CI_B and that, and an inverter (all 0.66 / 1.0). With one S
high, the chain's end is !A of that stage. Stages abut through A/Y on the data track and
CI_B/CO_B on routing row 6; S enters on row 2. A tap k stages later passes k more line
inverters and k fewer chain stages, so the delay per tap is (chain stage - line inverter): the
step is negative and about one gate delay.
