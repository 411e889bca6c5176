ramp_step_plot testbench

*------------------------------------------------------------------------------
* ramp_step_plot.sp  ramp step waveforms for the datasheet plot
*------------------------------------------------------------------------------

.include $ROOT/benches/ramp_step_bench.inc

*------------------------------------------------------------------------------
* Waveforms
*------------------------------------------------------------------------------

* The transient is the ramp_step bench's own, so that the plotted steps are
* the ones it measures.
.control
set wr_singlescale
set wr_vecnames
save v(ramp) v(vhold)
tran 0.5n 620n
wrdata ramp_step.txt v(ramp) v(vhold)
rusage all
.endc

.end
