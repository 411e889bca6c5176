comparator_kick testbench

*------------------------------------------------------------------------------
* comparator_kick.sp  kick of decisions on the ramp and hold nodes
*------------------------------------------------------------------------------

.param vcm   = 0.6
.param units = {floor(vcm/4.45m + 0.5)}
.param level = {units*vref*0.952/256}

* unit line drive, low for each set bit of the unit count
.param drive0 = {vdd*(1 - (floor(units/1) - 2*floor(units/2)))}
.param drive1 = {vdd*(1 - (floor(units/2) - 2*floor(units/4)))}
.param drive2 = {vdd*(1 - (floor(units/4) - 2*floor(units/8)))}
.param drive3 = {vdd*(1 - (floor(units/8) - 2*floor(units/16)))}
.param drive4 = {vdd*(1 - (floor(units/16) - 2*floor(units/32)))}
.param drive5 = {vdd*(1 - (floor(units/32) - 2*floor(units/64)))}
.param drive6 = {vdd*(1 - (floor(units/64) - 2*floor(units/128)))}
.param drive7 = {vdd*(1 - (floor(units/128) - 2*floor(units/256)))}

.include $ROOT/spice/wire_loads.spice

*------------------------------------------------------------------------------
* Supplies
*------------------------------------------------------------------------------
vvdd   vdd_pin    0       {vdd}
rvdd   vdd_pin    vdda    1
vvref  vref_pin   0       {vref}
rvref  vref_pin   reference  1
vvdl   logic_pin  0       {vdd}
rvdl   logic_pin  vlogic  1
vss    vss        0       0

*------------------------------------------------------------------------------
* Controls
*------------------------------------------------------------------------------
* track until 200 ns, units raised at 220 ns, 32 idle cycles from 260 ns to
* take the leakage drift, then 32 decisions from 900 ns
vtrack  track_src  0  pwl(0 {vdd} 200n {vdd} 200.2n 0)
xsmp    track_src  vss  vss  vlogic  vlogic  smp  sky130_fd_sc_hd__buf_2
xrst    track_src  vss  vss  vlogic  vlogic  rst  sky130_fd_sc_hd__buf_2

vunits0  units_src0  0  pwl(0 {vdd} 220n {vdd} 220.2n {drive0})
vunits1  units_src1  0  pwl(0 {vdd} 220n {vdd} 220.2n {drive1})
vunits2  units_src2  0  pwl(0 {vdd} 220n {vdd} 220.2n {drive2})
vunits3  units_src3  0  pwl(0 {vdd} 220n {vdd} 220.2n {drive3})
vunits4  units_src4  0  pwl(0 {vdd} 220n {vdd} 220.2n {drive4})
vunits5  units_src5  0  pwl(0 {vdd} 220n {vdd} 220.2n {drive5})
vunits6  units_src6  0  pwl(0 {vdd} 220n {vdd} 220.2n {drive6})
vunits7  units_src7  0  pwl(0 {vdd} 220n {vdd} 220.2n {drive7})
vidle   idle_src  0  {vdd}

* the unit count as a node, for the measurements
vcount  count  0  {units}

xunits0  units_src0  vss  vss  vlogic  vlogic  units_b0  sky130_fd_sc_hd__buf_2
xunits1  units_src1  vss  vss  vlogic  vlogic  units_b1  sky130_fd_sc_hd__buf_2
xunits2  units_src2  vss  vss  vlogic  vlogic  units_b2  sky130_fd_sc_hd__buf_2
xunits3  units_src3  vss  vss  vlogic  vlogic  units_b3  sky130_fd_sc_hd__buf_2
xunits4  units_src4  vss  vss  vlogic  vlogic  units_b4  sky130_fd_sc_hd__buf_2
xunits5  units_src5  vss  vss  vlogic  vlogic  units_b5  sky130_fd_sc_hd__buf_2
xunits6  units_src6  vss  vss  vlogic  vlogic  units_b6  sky130_fd_sc_hd__buf_2
xunits7  units_src7  vss  vss  vlogic  vlogic  units_b7  sky130_fd_sc_hd__buf_2
xidle   idle_src  vss  vss  vlogic  vlogic  units_idle  sky130_fd_sc_hd__buf_2

vclock  clock_in  0  pulse(0 {vdd} 900n 0.2n 0.2n 9.8n 20n)
xclock  clock_in  vss  vss  vlogic  vlogic  clk  sky130_fd_sc_hd__buf_2

*------------------------------------------------------------------------------
* Ramp node
*------------------------------------------------------------------------------
xarray  ramp
+ units_b0  units_b1  units_b1  units_b2  units_b2  units_b2  units_b2  units_b3
+ units_b3  units_b3  units_b3  units_b3  units_b3  units_b3  units_b3  units_b4
+ units_b4  units_b4  units_b4  units_b4  units_b4  units_b4  units_b4  units_b4
+ units_b4  units_b4  units_b4  units_b4  units_b4  units_b4  units_b4  units_b5
+ units_b5  units_b5  units_b5  units_b5  units_b5  units_b5  units_b5  units_b5
+ units_b5  units_b5  units_b5  units_b5  units_b5  units_b5  units_b5  units_b5
+ units_b5  units_b5  units_b5  units_b5  units_b5  units_b5  units_b5  units_b5
+ units_b5  units_b5  units_b5  units_b5  units_b5  units_b5  units_b5  units_b6
+ units_b6  units_b6  units_b6  units_b6  units_b6  units_b6  units_b6  units_b6
+ units_b6  units_b6  units_b6  units_b6  units_b6  units_b6  units_b6  units_b6
+ units_b6  units_b6  units_b6  units_b6  units_b6  units_b6  units_b6  units_b6
+ units_b6  units_b6  units_b6  units_b6  units_b6  units_b6  units_b6  units_b6
+ units_b6  units_b6  units_b6  units_b6  units_b6  units_b6  units_b6  units_b6
+ units_b6  units_b6  units_b6  units_b6  units_b6  units_b6  units_b6  units_b6
+ units_b6  units_b6  units_b6  units_b6  units_b6  units_b6  units_b6  units_b6
+ units_b6  units_b6  units_b6  units_b6  units_b6  units_b6  units_b6  units_b7
+ units_b7  units_b7  units_b7  units_b7  units_b7  units_b7  units_b7  units_b7
+ units_b7  units_b7  units_b7  units_b7  units_b7  units_b7  units_b7  units_b7
+ units_b7  units_b7  units_b7  units_b7  units_b7  units_b7  units_b7  units_b7
+ units_b7  units_b7  units_b7  units_b7  units_b7  units_b7  units_b7  units_b7
+ units_b7  units_b7  units_b7  units_b7  units_b7  units_b7  units_b7  units_b7
+ units_b7  units_b7  units_b7  units_b7  units_b7  units_b7  units_b7  units_b7
+ units_b7  units_b7  units_b7  units_b7  units_b7  units_b7  units_b7  units_b7
+ units_b7  units_b7  units_b7  units_b7  units_b7  units_b7  units_b7  units_b7
+ units_b7  units_b7  units_b7  units_b7  units_b7  units_b7  units_b7  units_b7
+ units_b7  units_b7  units_b7  units_b7  units_b7  units_b7  units_b7  units_b7
+ units_b7  units_b7  units_b7  units_b7  units_b7  units_b7  units_b7  units_b7
+ units_b7  units_b7  units_b7  units_b7  units_b7  units_b7  units_b7  units_b7
+ units_b7  units_b7  units_b7  units_b7  units_b7  units_b7  units_b7  units_b7
+ units_b7  units_b7  units_b7  units_b7  units_b7  units_b7  units_b7  units_b7
+ units_b7  units_b7  units_b7  units_b7  units_b7  units_b7  units_b7  units_b7
+ units_b7  units_b7  units_b7  units_b7  units_b7  units_b7  units_b7  units_idle
+ reference  vss  ramp_array
xreset  ramp  rst  vss  reset_switch
xwires  ramp  vhold  vss  wire_loads

*------------------------------------------------------------------------------
* Hold node
*------------------------------------------------------------------------------
vin      in_src  0      {level}
rin      in_src  vin    1k
xsample  vin     vhold  smp  vdda  vss  sampler

*------------------------------------------------------------------------------
* Comparator on the floating nodes
*------------------------------------------------------------------------------
xdut    ramp  vhold  clk  out  vdda  vss  comparator
xclinv  clk   vss    vss  vlogic  vlogic  clock_bar  sky130_fd_sc_hd__inv_2
xflop   clock_bar  out  vss  vss  vlogic  vlogic  flop_q  sky130_fd_sc_hd__dfxtp_1

*------------------------------------------------------------------------------
* Decision time
*------------------------------------------------------------------------------
* A second comparator on driven inputs, 0.45 mV (0.1 LSB) apart and swapped
* every cycle, so its output toggles at each decision
vpos    pos_src  0  pulse({vcm+0.225m} {vcm-0.225m} 915n 0.2n 0.2n 19.8n 40n)
vneg    neg_src  0  pulse({vcm-0.225m} {vcm+0.225m} 915n 0.2n 0.2n 19.8n 40n)
rpos    pos_src  inp  100
rneg    neg_src  inn  100
xcpos   inp  vss  sky130_fd_pr__cap_mim_m3_1  w=34  l=34
xcneg   inn  vss  sky130_fd_pr__cap_mim_m3_1  w=34  l=34
xtimed  inp  inn  clk  timed_out  vdda  vss  comparator
xflop2  clock_bar  timed_out  vss  vss  vlogic  vlogic  flop2_q  sky130_fd_sc_hd__dfxtp_1

*------------------------------------------------------------------------------
* Unit capacitance
*------------------------------------------------------------------------------
* one unit on its own, swept at 1 V/us, to turn the ramp step into charge
vsweep  sweep  0  pwl(0 0 1u 1)
xunit   sweep  vss  sky130_fd_pr__cap_mim_m3_1  w=2  l=2

*------------------------------------------------------------------------------
* Measurements
*------------------------------------------------------------------------------
* Node capacitance from the raised ramp step, N units of the measured unit at
* the measured VREF. Kick is the 16th decision, the end of its evaluation
* against the end of the reset just before. Drift is over 32 decisions, less
* the drift over the same time idle, so leakage is not counted as kick.
.option reltol=1e-4

.control
save v(ramp) v(vhold) v(reference) v(clk) v(timed_out) i(vsweep) v(count) v(vdd_pin)
tran 0.5n 1540n

meas tran unit_current  avg i(vsweep)  from=100n to=900n
meas tran ramp_reset    find v(ramp)   at=215n
meas tran ramp_raised   find v(ramp)   at=255n
meas tran vref_raised   find v(reference)   at=255n

meas tran idle_ramp_0   find v(ramp)   at=259.5n
meas tran idle_hold_0   find v(vhold)  at=259.5n
meas tran idle_ramp_1   find v(ramp)   at=899.5n
meas tran idle_hold_1   find v(vhold)  at=899.5n
meas tran busy_ramp_1   find v(ramp)   at=1539.5n
meas tran busy_hold_1   find v(vhold)  at=1539.5n

meas tran kick_ramp_0   find v(ramp)   at=1199.5n
meas tran kick_hold_0   find v(vhold)  at=1199.5n
meas tran kick_ramp_1   find v(ramp)   at=1209.5n
meas tran kick_hold_1   find v(vhold)  at=1209.5n

let half = v(vdd_pin)[0]/2
meas tran decide_rise   trig v(clk) val=$&half td=1000n rise=1 targ v(timed_out) val=$&half td=1000n cross=1
meas tran decide_fall   trig v(clk) val=$&half td=1020n rise=1 targ v(timed_out) val=$&half td=1020n cross=1

let units     = v(count)[0]
let unit_ff   = -unit_current/1e6*1e15
let node_ff   = units*unit_ff*vref_raised/(ramp_raised - ramp_reset)
let ramp_fc   = abs(kick_ramp_1 - kick_ramp_0)*node_ff
let hold_fc   = abs(kick_hold_1 - kick_hold_0)*node_ff
let kick = ramp_fc
if hold_fc > ramp_fc
  let kick = hold_fc
end
let idle_diff = (idle_ramp_1 - idle_hold_1) - (idle_ramp_0 - idle_hold_0)
let busy_diff = (busy_ramp_1 - busy_hold_1) - (idle_ramp_1 - idle_hold_1)
let residual  = abs(busy_diff - idle_diff)/32/4.47m
let idle_sum  = (idle_ramp_1 + idle_hold_1) - (idle_ramp_0 + idle_hold_0)
let busy_sum  = (busy_ramp_1 + busy_hold_1) - (idle_ramp_1 + idle_hold_1)
let common    = (busy_sum - idle_sum)/2/32/4.47m

let decide = decide_rise*1e9
if decide_fall > decide_rise
  let decide = decide_fall*1e9
end

echo node_ff = $&node_ff
echo kick_ramp_fc = $&ramp_fc
echo kick_hold_fc = $&hold_fc
echo kick_fc = $&kick
echo kick_residual_lsb = $&residual
echo kick_common_lsb = $&common
echo decide_ns = $&decide
.endc

.end
