# ------------------------------------------------------------------------------
# final_report.tcl  corner checks and the netlist with every cell
# ------------------------------------------------------------------------------

# Worst paths of each corner
set report [file join $::env(REPORTS_DIR) 6_corner_checks.rpt]
close [open $report w]
foreach corner $::env(CORNERS) {
  foreach {check side} {setup max hold min} {
    set stream [open $report a]
    puts $stream "=========================================================================="
    puts $stream "$check $corner"
    puts $stream "--------------------------------------------------------------------------"
    close $stream
    report_checks -path_delay $side -scenes $corner -format full_clock_expanded -digits 4 >> $report
  }
}

# The flow's own netlist leaves out fill and tap cells, which leak too
write_verilog [file join $::env(RESULTS_DIR) 6_final_cells.v]
