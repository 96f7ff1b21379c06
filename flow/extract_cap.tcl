# Magic extraction with C only (device parasitics, area/perimeter and coupling capacitance, no
# wire resistance), for simulating the test tile's larger blocks in CI time. Env: GDS, TOP, OUT.
# Run from a scratch dir (.ext files land in the current folder).
gds read $::env(GDS); load $::env(TOP); select top cell
extract do local
extract do capacitance
extract do coupling
extract all
ext2spice lvs            ;# before the threshold: it resets it
ext2spice cthresh 0
ext2spice -o $::env(OUT)
quit -noprompt
