# Magic extraction with R and C for simulation (recipe). Env: GDS, TOP, OUT.
# Run from a scratch dir (.ext/.sim/.res files land in the current folder).
gds read $::env(GDS); load $::env(TOP); select top cell
extract do local
extract do capacitance
extract do coupling
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs            ;# before the thresholds: it resets them
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice extresist on
ext2spice -o $::env(OUT)
quit -noprompt
