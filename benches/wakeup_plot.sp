wakeup_plot testbench

*------------------------------------------------------------------------------
* wakeup_plot.sp  first frame after a power-down release, for the datasheet
*------------------------------------------------------------------------------

.param vref=1.2
.param tper=20n

.include $ROOT/benches/converter_bench.inc

*------------------------------------------------------------------------------
* Power-down pulse
*------------------------------------------------------------------------------

* Raised while the bench's own reset pulse is still high, so that pd is one
* pulse from a quarter cycle to t_wake. The release falls at a falling clock
* edge, as in the converter's other benches, and e0 comes 3.5 cycles later.
.param t_wake={8*tper}
vpd_wake  pd_wake_src  0  pwl(0 0 {tper} 0 {tper+tedge} {vdd} {t_wake} {vdd} {t_wake+tedge} 0)

*------------------------------------------------------------------------------
* Waveforms
*------------------------------------------------------------------------------

* Mid-scale input, p = 127.5 on the typical endpoints of run D (transition
* into code 1 at 4.07 mV, LSB 4.453 mV). The run ends three quarters of a cycle
* after e49 of the first frame, at 61.25 cycles.
.control
set wr_singlescale
set wr_vecnames
save v(pd) v(clk) v(xdut.clk_i) v(ready) v(done) v(code_value) v(xdut.xcore.ramp) v(xdut.xcore.vhold) v(vin_src)
alter vvin dc = 0.5674
tran 2n 1225n
wrdata wakeup_frame.txt v(pd) v(clk) v(xdut.clk_i) v(ready) v(done) v(code_value) v(xdut.xcore.ramp) v(xdut.xcore.vhold) v(vin_src)
rusage all
.endc

.end
