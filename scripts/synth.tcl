# ------------------------------------------------------------------------------
# synth.tcl  controller to sky130_fd_sc_hd gates by Yosys alone
# ------------------------------------------------------------------------------

yosys -import

set liberty [lindex $argv 0]
set out     [lindex $argv 1]

read_slang rtl/kerbstep_ctrl.sv rtl/kerbstep_clock_gate.sv --top kerbstep_ctrl
hierarchy -check -top kerbstep_ctrl
synth -top kerbstep_ctrl -flatten

# registers and latches, then logic
dfflibmap -liberty $liberty
abc -liberty $liberty -dont_use *lpflow*
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
stat -liberty $liberty

# cell pin directions for the SPICE writer
read_liberty -lib $liberty
write_json    $out/kerbstep_ctrl.json
write_verilog -noattr $out/kerbstep_ctrl_gates.v
