* rudet_sl__tap: rails with an n-well tap (to VPWR) and a substrate tap (to VGND); no devices.
.subckt rudet_sl__tap VPWR VGND
.ends
