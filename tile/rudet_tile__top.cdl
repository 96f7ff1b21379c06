* rudet_tile__top: the test tile, structural netlist written by hand from the circuit.
* The parts (tile/<part>.cdl) on one VGND and one VPWR.  The data-path tap line's TAP (TAPD) is the
* monitor row's D, the clock-path tap line's TAP (TAPC) its CLK.  Every other part pin is a tile
* pin named by the part's prefix: RING_, CHAIN_, DTAP_ (data tap line), CTAP_ (clock tap line),
* MON_ (monitor row), ARR_ (array).
.subckt rudet_tile__top RING_EN RING_OUT CHAIN_IN CHAIN_OUT DTAP_IN DTAP_S0 DTAP_S1 DTAP_S2 DTAP_S3 DTAP_S4 DTAP_S5 DTAP_S6 DTAP_S7 DTAP_S8 DTAP_S9 DTAP_S10 DTAP_S11 DTAP_S12 DTAP_S13 DTAP_S14 DTAP_S15 CTAP_IN CTAP_S0 CTAP_S1 CTAP_S2 CTAP_S3 CTAP_S4 CTAP_S5 CTAP_S6 CTAP_S7 CTAP_S8 CTAP_S9 CTAP_S10 CTAP_S11 CTAP_S12 CTAP_S13 CTAP_S14 CTAP_S15
+ MON_Q0 MON_Q1 MON_ERR ARR_DATA0 ARR_DATA1 ARR_DATA2 ARR_DATA3 ARR_DATA4 ARR_DATA5 ARR_DATA6 ARR_DATA7 ARR_WE0 ARR_WE1 ARR_WE2 ARR_WE3 ARR_WE4 ARR_WE5 ARR_WE6 ARR_WE7 ARR_SE ARR_CLK ARR_SI ARR_SO VGND VPWR
XRING RING_EN RING_OUT VGND VPWR rudet_tile__ring
XCHAIN CHAIN_IN CHAIN_OUT VGND VPWR rudet_tile__chain
XDTAP DTAP_IN DTAP_S0 DTAP_S1 DTAP_S2 DTAP_S3 DTAP_S4 DTAP_S5 DTAP_S6 DTAP_S7 DTAP_S8 DTAP_S9 DTAP_S10 DTAP_S11 DTAP_S12 DTAP_S13 DTAP_S14 DTAP_S15 TAPD VGND VPWR rudet_tile__taps
XCTAP CTAP_IN CTAP_S0 CTAP_S1 CTAP_S2 CTAP_S3 CTAP_S4 CTAP_S5 CTAP_S6 CTAP_S7 CTAP_S8 CTAP_S9 CTAP_S10 CTAP_S11 CTAP_S12 CTAP_S13 CTAP_S14 CTAP_S15 TAPC VGND VPWR rudet_tile__taps
XMON TAPD TAPC MON_ERR MON_Q0 MON_Q1 VGND VPWR rudet_tile__monrow
XARR ARR_DATA0 ARR_DATA1 ARR_DATA2 ARR_DATA3 ARR_DATA4 ARR_DATA5 ARR_DATA6 ARR_DATA7 ARR_WE0 ARR_WE1 ARR_WE2 ARR_WE3 ARR_WE4 ARR_WE5 ARR_WE6 ARR_WE7 ARR_SE ARR_CLK ARR_SI ARR_SO VGND VPWR rudet_tile__array
.ends
