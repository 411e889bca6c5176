# ------------------------------------------------------------------------------
# config.mk  stock OpenROAD flow settings for the controller
# ------------------------------------------------------------------------------

export DESIGN_NAME        = kerbstep_ctrl
export DESIGN_NICKNAME    = kerbstep_ctrl
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(KERBSTEP_ROOT)/rtl/kerbstep_ctrl.sv \
                            $(KERBSTEP_ROOT)/rtl/kerbstep_clock_gate.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(KERBSTEP_ROOT)/flow/kerbstep_ctrl.sdc
export KERBSTEP_SDC       = $(SDC_FILE)

# The SDC takes its period from a variable, which the flow's own reader of
# create_clock cannot follow.
export ABC_CLOCK_PERIOD_IN_PS = 20000

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

KIT_LIB                   = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

# The 306 pins and the unit decode's wiring route in about two minutes at
# 30 % utilisation; at 45 % the detailed router took eleven.
export CORE_UTILIZATION   = 30
export CORE_MARGIN        = 4
export PLACE_DENSITY      = 0.45

# Port buffering puts a delay cell (clkdlybuf4s15_1) on every unit line
export DONT_BUFFER_PORTS  = 1

# ------------------------------------------------------------------------------
# Timing repair
# ------------------------------------------------------------------------------

export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(KERBSTEP_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1

# Every unit line misses its 1 ns budget at the slow corner. Repairing all
# 256 took five minutes and ended 0.5 ns worse than repairing the worst
# tenth, which the flow does instead.
export SKIP_LAST_GASP         = 1
export TNS_END_PERCENT        = 10

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

export POST_FINAL_REPORT_TCL  = $(KERBSTEP_ROOT)/flow/final_report.tcl

# no supply drop analysis
export PWR_NETS_VOLTAGES      =
export GND_NETS_VOLTAGES      =
