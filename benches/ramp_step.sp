ramp_step testbench

*------------------------------------------------------------------------------
* ramp_step.sp  ramp step settling up to the strobe
*------------------------------------------------------------------------------

.include $ROOT/benches/ramp_step_bench.inc

*------------------------------------------------------------------------------
* Measurements
*------------------------------------------------------------------------------

.control
save v(ramp) v(vhold) v(reference) v(unit_cap)
tran 0.5n 620n
.endc

.include $ROOT/benches/ramp_step_measure.spice

.end
