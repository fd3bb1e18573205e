# Per-corner figures

# Runs in the flow's final step, after extraction: the one OpenRCX rule set
# of the platform annotates every corner.
set rpt [file join $::env(REPORTS_DIR) 6_corners.rpt]
set fh [open $rpt w]
puts $fh "# per-corner figures of the routed block, 5% derate from the SDC"
close $fh

proc append_line { rpt text } {
  set fh [open $rpt a]
  puts $fh $text
  close $fh
}

# Report worst paths per corner
foreach corner {slow fast} {
  append_line $rpt "== setup $corner"
  report_checks -path_delay max -scenes $corner -group_path_count 1 \
    -format full_clock_expanded -digits 4 >> $rpt
  append_line $rpt "== hold $corner"
  report_checks -path_delay min -scenes $corner -group_path_count 1 \
    -format full_clock_expanded -digits 4 >> $rpt
}

# Report power at the typical corner
# every input toggles on 10% of the clocks; the clock runs at 20 MHz
set_power_activity -input -activity 0.1
append_line $rpt "== power typ"
report_power -scene typ -digits 6 >> $rpt

# Report the block's area
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set die [$block getDieArea]
set die_um2 [expr {double([$die dx]) * [$die dy] / $dbu / $dbu}]
set cell_um2 0.0
set logic 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  # skip fill and tap cells
  if {[$master getType] in {CORE_SPACER CORE_WELLTAP ENDCAP}} { continue }
  incr logic
  set cell_um2 [expr {$cell_um2 + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
append_line $rpt "== area"
append_line $rpt [format "die_area_um2 %.2f" $die_um2]
append_line $rpt [format "cell_area_um2 %.2f" $cell_um2]
append_line $rpt [format "logic_cells %d" $logic]

# Mark the report complete
append_line $rpt "== end"
