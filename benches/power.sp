power testbench

*------------------------------------------------------------------------------
* power.sp  analog and reference power at 1 MS/s, full-scale input
*------------------------------------------------------------------------------

.param vref=1.2
.param tper=20n
.csparam reference={vref}

.include $ROOT/benches/converter_bench.inc

* near full scale, so every row is raised and the fine search is longest
.param vin_0={250*1.2*0.95/256}
vpd_wake  pd_wake_src  0  0

*------------------------------------------------------------------------------
* Measurements
*------------------------------------------------------------------------------

* The second frame of two back to back is one conversion at 1 MS/s.
.control
save i(vvdda) i(vvref) i(vvddd) v(done)

* ngspice in HSPICE mode crashes on a let before the first analysis
tran 1p 2p
let t_end = (5.5 + 100 + 1)*tper
tran 2n $&t_end
let t_from = (5.5 + 50)*tper
let t_to = (5.5 + 100)*tper
meas tran vdda_current avg i(vvdda) from=$&t_from to=$&t_to
meas tran vref_current avg i(vvref) from=$&t_from to=$&t_to
meas tran vddd_current avg i(vvddd) from=$&t_from to=$&t_to
let vdda_uw = -vdda_current*supply*1e6
let vref_uw = -vref_current*reference*1e6
let vddd_uw = -vddd_current*supply*1e6
let analog_uw = vdda_uw + vref_uw
print analog_uw vdda_uw vref_uw vddd_uw
.endc
