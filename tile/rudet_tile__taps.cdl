* rudet_tile__taps: tapped delay line, structural netlist written by hand from the circuit.
* 16 tapsel stages: line IN -> L1 -> ... -> L16 (stage k: A = L<k>, L0 = IN); the select chain
* starts high (stage 0 CI_B = VPWR) and C<k> = stage k's CO_B; TAP = C15.  Stage 15's Y is open.
.subckt rudet_tile__taps IN S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15 TAP VGND VPWR
XT0 IN S0 VPWR L1 C0 VPWR VGND rudet_sl__tapsel
XT1 L1 S1 C0 L2 C1 VPWR VGND rudet_sl__tapsel
XT2 L2 S2 C1 L3 C2 VPWR VGND rudet_sl__tapsel
XT3 L3 S3 C2 L4 C3 VPWR VGND rudet_sl__tapsel
XT4 L4 S4 C3 L5 C4 VPWR VGND rudet_sl__tapsel
XT5 L5 S5 C4 L6 C5 VPWR VGND rudet_sl__tapsel
XT6 L6 S6 C5 L7 C6 VPWR VGND rudet_sl__tapsel
XT7 L7 S7 C6 L8 C7 VPWR VGND rudet_sl__tapsel
XT8 L8 S8 C7 L9 C8 VPWR VGND rudet_sl__tapsel
XT9 L9 S9 C8 L10 C9 VPWR VGND rudet_sl__tapsel
XT10 L10 S10 C9 L11 C10 VPWR VGND rudet_sl__tapsel
XT11 L11 S11 C10 L12 C11 VPWR VGND rudet_sl__tapsel
XT12 L12 S12 C11 L13 C12 VPWR VGND rudet_sl__tapsel
XT13 L13 S13 C12 L14 C13 VPWR VGND rudet_sl__tapsel
XT14 L14 S14 C13 L15 C14 VPWR VGND rudet_sl__tapsel
XT15 L15 S15 C14 L16 TAP VPWR VGND rudet_sl__tapsel
.ends
