# The block's tap cells (TAPCELL_TCL in config.mk), in place of the platform's `tapcell -distance
# 14`.  The same pitch and pattern as that command gives (checked against it on this floorplan):
# a pitch of 2 x 14 um rounded down to whole sites (27.6 um); even rows have their taps from half
# a pitch past the core edge (A), odd rows from a whole pitch (B), so the rows are staggered; the
# first and last row have both (half the pitch).  No distance is loosened.
#
# One change: in every other pair of rows that share an n-well (rows 2-3, 6-7, 10-11, ...) both
# rows take the A columns, plus a tap at the right end of the row when the rest of the row is more
# than half a pitch from a tap.  Those two rows then leave a window of 27.14 um free in both, where
# the double-height timing monitor (rudet_sc__detff_monitor_*, unithddbl, 27.14 um) fits; the
# staggered rows leave at most 13.34 um free in two rows (issue 6).  Every diffusion is still
# within half a pitch (13.8 um) of a tap in its own well (LU.2 / LU.3 at 15 um): the shared n-well
# of the pair by the pair's own A taps and end taps, the substrate strips shared with the rows
# above and below by their taps as before.  The staggered rows keep the 27.6 um at the core edge
# that the widest one-row cell (rudet_sc__detff_nand_balanced_1) needs.
set distance_um 14
set block [ord::get_db_block]
set master [[ord::get_db] findMaster $::env(TAP_CELL_NAME)]
if { $master == "NULL" } { error "tapcell.tcl: no master $::env(TAP_CELL_NAME)" }
set dbu [$block getDefUnits]
set tap_w [$master getWidth]
# The tap cell's own rows (unithd); the double-height rows (unithddbl, ADDITIONAL_SITES) lie over
# the same area and take no taps of their own.
set tap_site [[$master getSite] getName]
set rows {}
foreach row [$block getRows] { if { [[$row getSite] getName] == $tap_site } { lappend rows $row } }
set rows [lsort -command { apply { {a b} { expr { [[$a getBBox] yMin] - [[$b getBBox] yMin] } } } } $rows]
set last [expr { [llength $rows] - 1 }]
set n 0
set i 0
foreach row $rows {
  set site_w [[$row getSite] getWidth]
  set pitch [expr { int(2 * $distance_um * $dbu / $site_w) * $site_w }]
  set half [expr { $pitch / 2 / $site_w * $site_w }]
  set box [$row getBBox]
  set x0 [$box xMin]
  set x1 [$box xMax]
  set y [$box yMin]
  set pair_aligned [expr { ($i / 2) % 2 == 1 && $i != 0 && $i != $last }]
  set xs {}
  if { $i == 0 || $i == $last } {
    for { set x [expr { $x0 + $half }] } { $x + $tap_w <= $x1 } { incr x $half } { lappend xs $x }
  } elseif { $i % 2 == 0 || $pair_aligned } {
    for { set x [expr { $x0 + $half }] } { $x + $tap_w <= $x1 } { incr x $pitch } { lappend xs $x }
    if { $pair_aligned && $x1 - ([lindex $xs end] + $tap_w) > $half } { lappend xs [expr { $x1 - $tap_w }] }
  } else {
    for { set x [expr { $x0 + $pitch }] } { $x + $tap_w <= $x1 } { incr x $pitch } { lappend xs $x }
  }
  foreach x $xs {
    set inst [odb::dbInst_create $block $master "TAP_ROW_${i}_[incr n]"]
    $inst setOrient [$row getOrient]
    $inst setLocation $x $y
    $inst setPlacementStatus LOCKED
  }
  incr i
}
puts "tapcell.tcl: $n tap cells"
