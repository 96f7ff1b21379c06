**Tap slice:** rails with an n-well tap (to VPWR) and a substrate tap (to VGND). It has no
devices. Slices carry their own taps; this one closes rows and gives the sign-off contexts their
ends.
