# ------------------------------------------------------------------------------
# typical.tcl  routed controller at tt in the 100 MHz stretch mode
# ------------------------------------------------------------------------------

set results $::env(KERBSTEP_RESULTS)
set library $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

read_liberty $library
read_verilog [file join $results 6_final.v]
link_design kerbstep_ctrl

# The SDC measures the tree's mean arrival, so the parasitics come first,
# and they are read again after its loads.
read_spef [file join $results 6_final.spef]
set ::clock_tree_built 1
source $::env(KERBSTEP_ROOT)/flow/kerbstep_ctrl.sdc
read_spef [file join $results 6_final.spef]

report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4

set period [get_property [get_clocks clk] period]
foreach {check side} {setup max hold min} {
  puts [format "tt at %.1f ns: worst %s slack %.4f ns" $period $check \
    [sta::time_sta_ui [sta::worst_slack_cmd $side]]]
}
