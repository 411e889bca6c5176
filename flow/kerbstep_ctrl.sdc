# ------------------------------------------------------------------------------
# kerbstep_ctrl.sdc  controller timing constraints
# ------------------------------------------------------------------------------

# Period and the comparator's slowest decision. The stretch mode at 100 MHz
# runs with 10 and 3 ns.
set period 20.0
set decide 6.5
if {[info exists ::env(KERBSTEP_PERIOD)]} { set period $::env(KERBSTEP_PERIOD) }
if {[info exists ::env(KERBSTEP_DECIDE)]} { set decide $::env(KERBSTEP_DECIDE) }
set half [expr {$period / 2.0}]

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

create_clock -name clk -period $period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Drive and load
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {rst_n pd start cmp}]

# A unit line runs across the driver row to its inverter's 0.42 um gates
set_load 0.020 [get_ports {u_b[*]}]
set_load 0.010 [get_ports {smp rst comp_en code[*] done ready row[*] unit[*]}]

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

# Port budgets count from the mean clock arrival at the registers once the
# tree is built, and from the port before it.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# The comparator is strobed at the falling edge. It decides no sooner than
# 0.9 ns after its strobe (ff, -40 C, 1.98 V, full-scale input), and 0.5 ns
# is allowed.
set_input_delay {*}$outside -max [expr {$half + $decide}] [get_ports cmp]
set_input_delay {*}$outside -min [expr {$half + 0.5}]     [get_ports cmp]

set_input_delay {*}$outside -max $half [get_ports start]
set_input_delay {*}$outside -min 0.0   [get_ports start]

# rst_n and pd are asynchronous. Their release reaches registers whose gated
# clock stays stopped until the synchroniser clears, and the synchroniser's
# own flops are released asynchronously by design.
set_false_path -from [get_ports {rst_n pd}]

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------

set unit_lines     [get_ports {u_b[*]}]
set analog_outputs [get_ports {smp rst comp_en}]
set host_outputs   [get_ports {code[*] done ready row[*] unit[*]}]

# unit lines within 1 ns of the clock
set_output_delay {*}$outside -max [expr {$period - 1.0}] $unit_lines
set_output_delay {*}$outside -min 0.0                    $unit_lines

# analog controls within half a period
set_output_delay {*}$outside -max $half $analog_outputs
set_output_delay {*}$outside -min 0.0   $analog_outputs

# host outputs within the period, less a tenth for the host's wiring and setup
set_output_delay {*}$outside -max [expr {$period / 10.0}] $host_outputs
set_output_delay {*}$outside -min 0.0                     $host_outputs
