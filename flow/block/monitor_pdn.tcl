# PRE_GLOBAL_ROUTE_TCL of the block (config.mk): the power grid's via stacks (met1 rail to the met4
# straps) must not land on the middle VPWR rail of a double-height timing monitor
# (rudet_sc__detff_monitor_*): the cell's own nets cross that rail on met2 (between its lower and
# upper row), and a stack's met2 / met3 pads there would short them to VPWR.  The generator
# cannot know where the block's straps cross the cell, so the stacks are taken out here, after the
# last placement change (CTS legalisation) and before routing.  The followpin under the rail stays,
# and it is joined to the grid by the stacks of the same rail outside the monitors (a row whose
# every strap crossing lies on a monitor would lose its rail: ORFS's power-grid check in the final
# report fails the run then, as it did for a wider core with two monitors side by side); the
# cell's outer VGND rails keep theirs (no met2 of the cell on them).
set block [ord::get_db_block]
set removed 0
foreach inst [$block getInsts] {
  if { ![string match "rudet_sc__detff_monitor_*" [[$inst getMaster] getName]] } { continue }
  set bb [$inst getBBox]
  set x0 [$bb xMin]
  set x1 [$bb xMax]
  set y0 [$bb yMin]
  set y1 [$bb yMax]
  set ymid [expr { ($y0 + $y1) / 2 }]
  set reach [expr { ($y1 - $y0) / 4 }]
  foreach net [$block getNets] {
    if { [lsearch {POWER GROUND} [$net getSigType]] < 0 } { continue }
    foreach swire [$net getSWires] {
      foreach box [$swire getWires] {
        # the stack's cuts up to met4 and its met2 / met3 pads; the followpin (met1), the straps
        # and the met4-met5 vias (a met5 strap may cross the cell) stay
        if { [$box isVia] } {
          set via [$box getTechVia]
          if { $via == "NULL" } { set via [$box getBlockVia] }
          if { [lsearch {met1 met2 met3} [[$via getBottomLayer] getName]] < 0 } { continue }
        } elseif { [lsearch {met2 met3} [[$box getTechLayer] getName]] < 0 } {
          continue
        }
        # on the middle rail only (not on the outer rails the cell shares with its neighbours)
        if { [$box xMax] > $x0 && [$box xMin] < $x1 && [$box yMin] > $ymid - $reach && [$box yMax] < $ymid + $reach } {
          odb::dbSBox_destroy $box
          incr removed
        }
      }
    }
  }
}
puts "monitor_pdn.tcl: $removed power-grid via and pad shapes removed from the middle rails of the timing monitors"
