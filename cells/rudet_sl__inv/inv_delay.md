# rudet_sl__inv delay (RC-extracted, Magic)

Bench: spice/inv_tran.sh. A driven by a second rudet_sl__inv from a 50 ps-edge pulse, Y loaded with 5 fF;
delays 50%-50%; models: $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice; ngspice transient 4 ns, max step 5 ps.

| corner | vdd (V) | temp (C) | tphl (ps) | tplh (ps) | Y min (V) | Y max (V) | rail to rail | status |
|---|---|---|---|---|---|---|---|---|
| tt | 1.8 | 25 | 55.20 | 65.79 | -0.0808 | 1.8885 | yes | ok |
| ss | 1.6 | 100 | 83.34 | 88.50 | -0.0744 | 1.6866 | yes | ok |
