# Magic extraction for LVS (recipe). Env: GDS (a .gds, or a .mag view), TOP, OUT. Run from a scratch dir:
# Magic writes .ext files into the current folder.
# GDS may also name a Magic .mag view: then the cell is loaded from its folder instead.
if {[string match *.mag $::env(GDS)]} {
    addpath [file dirname $::env(GDS)]; load $::env(TOP)
} else {
    gds read $::env(GDS); load $::env(TOP)
}
select top cell
extract do local
extract all
ext2spice lvs
ext2spice -o $::env(OUT)
quit -noprompt
