powerdown testbench

*------------------------------------------------------------------------------
* powerdown.sp  supply current in power-down, routed controller in kit cells
*------------------------------------------------------------------------------

.include $ROOT/spice/kerbstep.spice
.include $ROOT/build/flow/kerbstep_ctrl_gates.spice

.param vref=1.2
.param tper=20n
.param tedge=0.2n
.param t_first={5.5*tper}
.param t_pd={t_first+20.25*tper}
.param t_stop={t_pd+2.5*tper}
.param t_restart={t_stop+14*tper}
.csparam tper={tper}
.csparam t_stop={t_stop}
.csparam t_restart={t_restart}

* KLU factors the kit-cell controller's large matrix faster
.option klu

*------------------------------------------------------------------------------
* Supplies
*------------------------------------------------------------------------------

vvdda   vdda_pin   0  {vdd}
rvdda   vdda_pin   vdda   1
vvddd   vddd_pin   0  {vdd}
rvddd   vddd_pin   vddd   1
vvref   vref_pin   0  {vref}
rvref   vref_pin   vref   1
vhost   vhost      0  {vdd}

*------------------------------------------------------------------------------
* Clock and controls
*------------------------------------------------------------------------------

* A conversion near zero ends its search by e19, and pd cuts the frame at
* e20, which leaves every register and analog node in a state the controller
* drove. The clock stops low two cycles later and runs again, with pd still
* high, 14 cycles after that. Each current is averaged over whole cycles
* once the nodes have settled.
vclk    clk_src    0  pulse(0 {vdd} {tper/2} {tedge} {tedge} {tper/2-tedge} {tper})
vgate   gate_src   0  pwl(0 {vdd} {t_stop} {vdd} {t_stop+tedge} 0 {t_restart} 0 {t_restart+tedge} {vdd})
vpd     pd_src     0  pwl(0 {vdd} {2*tper} {vdd} {2*tper+tedge} 0 {t_pd} 0 {t_pd+tedge} {vdd})
vstart  start_src  0  pwl(0 {vdd} {t_first+tper} {vdd} {t_first+tper+tedge} 0)

xclk_and    clk_src  gate_src  0  0  vhost  vhost  clk_gated  sky130_fd_sc_hd__and2_1
xclk_drv    clk_gated  0  0  vhost  vhost  clk    sky130_fd_sc_hd__clkbuf_4
xpd_drv     pd_src     0  0  vhost  vhost  pd     sky130_fd_sc_hd__buf_2
xrst_drv    vhost      0  0  vhost  vhost  rst_n  sky130_fd_sc_hd__buf_2
xstart_drv  start_src  0  0  vhost  vhost  start  sky130_fd_sc_hd__buf_2

*------------------------------------------------------------------------------
* Input and converter
*------------------------------------------------------------------------------

* near zero, so the search ends early and the gates are quiet for most of the frame
vvin    vin_src    0  {2.5*1.2*0.95/256}
rvin    vin_src    vin  1k

xdut vin vref vdda vddd 0 clk rst_n pd start
+ code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7 done ready kerbstep_gates

ccode_0  code_0  0  2f
ccode_1  code_1  0  2f
ccode_2  code_2  0  2f
ccode_3  code_3  0  2f
ccode_4  code_4  0  2f
ccode_5  code_5  0  2f
ccode_6  code_6  0  2f
ccode_7  code_7  0  2f
cdone    done    0  2f
cready   ready   0  2f

*------------------------------------------------------------------------------
* Measurements
*------------------------------------------------------------------------------

* The current is taken from the transient, after the conversion has run, so
* no node is left where a failed operating point would put it. The ramp's
* peak shows that the kit-cell controller raised the rows.
.control
save i(vvdda) i(vvddd) i(vvref) v(xdut.xcore.ramp)

* ngspice in HSPICE mode crashes on a let before the first analysis
tran 1p 2p
let t_end = t_restart + 8*tper
tran 2n $&t_end
meas tran ramp_peak max v(xdut.xcore.ramp)
let ramp_peak_mv = ramp_peak*1e3

let stopped_from = t_stop + 8*tper
let stopped_to = t_restart - tper
meas tran vdda_stopped avg i(vvdda) from=$&stopped_from to=$&stopped_to
meas tran vddd_stopped avg i(vvddd) from=$&stopped_from to=$&stopped_to
meas tran vref_stopped avg i(vvref) from=$&stopped_from to=$&stopped_to

let clocked_from = t_restart + 4*tper
let clocked_to = t_restart + 8*tper
meas tran vdda_clocked avg i(vvdda) from=$&clocked_from to=$&clocked_to
meas tran vddd_clocked avg i(vvddd) from=$&clocked_from to=$&clocked_to
meas tran vref_clocked avg i(vvref) from=$&clocked_from to=$&clocked_to

* The row takes the larger: a host may stop the clock or leave it running.
let supply_stopped_ua = -(vdda_stopped + vddd_stopped + vref_stopped)*1e6
let supply_clocked_ua = -(vdda_clocked + vddd_clocked + vref_clocked)*1e6
let supply_ua = supply_stopped_ua
if supply_clocked_ua > supply_stopped_ua
  let supply_ua = supply_clocked_ua
end
let vddd_ua = -vddd_stopped*1e6
print supply_ua supply_stopped_ua supply_clocked_ua vddd_ua ramp_peak_mv
rusage all
.endc
