# Magic full-style DRC (recipe in /work/shared/recipes.md). Env: GDS, TOP.
# Prints MAGIC_DRC_COUNT / MAGIC_DRC_RULE lines on stdout; drc_magic.sh collects them.
gds read $::env(GDS)
# "load" of a cell that is not in the GDS silently creates an empty (clean) cell.
if {[lsearch -exact [cellname list allcells] $::env(TOP)] < 0} {
    puts "MAGIC_DRC_ERROR top cell $::env(TOP) not in GDS"; quit -noprompt
}
load $::env(TOP)
select top cell
drc style drc(full)
drc check
drc catchup
# [drc list count total] returns the number; "drc count total" only prints it.
puts "MAGIC_DRC_COUNT [drc list count total]"
foreach {msg boxes} [drc listall why] { puts "MAGIC_DRC_RULE [llength $boxes] :: $msg" }
quit -noprompt
