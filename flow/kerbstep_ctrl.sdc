# ------------------------------------------------------------------------------
# kerbstep_ctrl.sdc  controller timing constraints
# ------------------------------------------------------------------------------

# Period, the comparator's slowest decision and the unit lines' budget. The
# stretch mode at 100 MHz runs with 10, 3 and 0.7 ns.
#
# A unit line must switch early enough for the ramp to settle to 0.05 LSB
# before the strobe. At ss the strobe reaches the comparator 10.66 ns after
# the clk pin's rising edge and the step-back settles in 5.53 ns from its
# line, so the line may switch until 5.13 ns after the pin, or 3.4 ns after
# the registers' clock (the tree takes 1.7 ns); 3 ns is allowed. At tt and
# 100 MHz the strobe comes at 5.4 ns and a step settles to 0.25 LSB in
# 3.5 ns, which leaves 0.7 ns after the registers' clock (tree 1.2 ns).
set period 20.0
set decide 6.5
set unit_budget 3.0
if {[info exists ::env(KERBSTEP_PERIOD)]} { set period $::env(KERBSTEP_PERIOD) }
if {[info exists ::env(KERBSTEP_DECIDE)]} { set decide $::env(KERBSTEP_DECIDE) }
if {[info exists ::env(KERBSTEP_UNIT_BUDGET)]} { set unit_budget $::env(KERBSTEP_UNIT_BUDGET) }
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

# unit lines within their budget of the registers' clock
set_output_delay {*}$outside -max [expr {$period - $unit_budget}] $unit_lines
set_output_delay {*}$outside -min 0.0                    $unit_lines

# analog controls within half a period
set_output_delay {*}$outside -max $half $analog_outputs
set_output_delay {*}$outside -min 0.0   $analog_outputs

# host outputs within the period, less a tenth for the host's wiring and setup
set_output_delay {*}$outside -max [expr {$period / 10.0}] $host_outputs
set_output_delay {*}$outside -min 0.0                     $host_outputs
