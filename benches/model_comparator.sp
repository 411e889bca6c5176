model_comparator testbench

*------------------------------------------------------------------------------
* model_comparator.sp  offset, decision delay and kick of one comparator
*------------------------------------------------------------------------------

.param vcm            = 0.6
.param vd             = 0
.param timed          = 0
.param rin            = 1k
.param cycles         = 3
.param od_0           = 0.45m
.param od_1           = 2m
.param od_2           = 10m
.param od_3           = 50m
.param kick_vd        = 30m
.param charge_current = 0
.param charge_time    = 10n
.param t_charge       = 178n

.csparam charge   = {10u*charge_time}
.csparam kick_vd  = {kick_vd}
.csparam t_charge = {t_charge}
.csparam supply   = {vdd}

*------------------------------------------------------------------------------
* Comparator
*------------------------------------------------------------------------------

* One comparator serves every measurement, and it is the deck's first device
* with mismatch, as in the converter's core, so that a sample's seed gives it
* the converter's devices. ngspice draws for each resistor model that an R
* element names before any device, and the array's feeds name
* res_generic_m2, so this deck names it once too.
xdut     inp  inn  comp_clk  out  vdda  vss  comparator
rdraws   vss  draws  sky130_fd_pr__res_generic_m2  w=0.5  l=3

*------------------------------------------------------------------------------
* Supplies
*------------------------------------------------------------------------------

vvdda   vdda_pin  0     {vdd}
rvdda   vdda_pin  vdda  1
vvddd   vddd_pin  0     {vdd}
rvddd   vddd_pin  vddd  1
vhost   vhost     0     {vdd}
vvss    vss       0     0

*------------------------------------------------------------------------------
* Clock
*------------------------------------------------------------------------------

* Decisions while clk is low, from 1 ns in 20 ns cycles; clk stays high
* after the last. The macro's clock root and the comparator's own gate and
* buffer lie between clk and comp_clk, as in the converter. clk starts low
* and rises at 0.3 ns, because a clock gate's latch that the operating point
* leaves closed would drop the first decision.
vclk        clk_src  clk_low  pulse({vdd} 0 1n 0.2n 0.2n 9.8n 20n {cycles})
vclk_start  clk_low  0        pwl(0 {-vdd} 0.1n {-vdd} 0.3n 0)
xclk_drv    clk_src  0  0  vhost  vhost  clk  sky130_fd_sc_hd__clkbuf_4
xclk_gate   clk  vddd  vss  vss  vddd  vddd  clk_g  sky130_fd_sc_hd__dlclkp_1
xclk_buf    clk_g  vss  vss  vddd  vddd  clk_i  sky130_fd_sc_hd__clkbuf_4
xcomp_gate  clk_i  vddd  vss  vss  vddd  vddd  comp_clk_n  sky130_fd_sc_hd__nor2b_1
xcomp_buf   comp_clk_n  vss  vss  vddd  vddd  comp_clk  sky130_fd_sc_hd__clkbuf_4

* the output drives one flop's input, as in the controller
xflop       clk_i  out  vss  vss  vddd  vddd  flop  sky130_fd_sc_hd__dfxtp_1

*------------------------------------------------------------------------------
* Inputs
*------------------------------------------------------------------------------

* Through rin onto 2.4 pF each, at vcm +- vd/2. A decision depends on the
* ones before it by some tenths of a millivolt near 0 V at ss, so with timed
* set the difference steps at each rising clk edge as in the fine search:
* one decision far below (50 mV) to clear the latch from its operating
* point, then each decision under test at od_first, od_1, od_2 and od_3
* above vd after one at 4.5 mV (an LSB) below it. A bisection trial is the
* first three with od_first at 0. With rin at 1 TOhm the inputs float from
* their operating point, and a known charge goes onto each after the last
* decision, for its capacitance.
.param s = {timed/2}
.param od_first = {od_0}
.param below = 4.5m
.param clear = 50m
vpos     pos_src  0        {vcm + vd/2}
vneg     neg_src  0        {vcm - vd/2}
vstep_p  pos_mid  pos_src  pwl(0 {-s*clear} 11n {-s*clear} 11.2n {-s*below} 31n {-s*below} 31.2n {s*od_first}
+                              51n {s*od_first} 51.2n {-s*below} 71n {-s*below} 71.2n {s*od_1}
+                              91n {s*od_1} 91.2n {-s*below} 111n {-s*below} 111.2n {s*od_2}
+                              131n {s*od_2} 131.2n {-s*below} 151n {-s*below} 151.2n {s*od_3})
vstep_n  neg_mid  neg_src  pwl(0 {s*clear} 11n {s*clear} 11.2n {s*below} 31n {s*below} 31.2n {-s*od_first}
+                              51n {-s*od_first} 51.2n {s*below} 71n {s*below} 71.2n {-s*od_1}
+                              91n {-s*od_1} 91.2n {s*below} 111n {s*below} 111.2n {-s*od_2}
+                              131n {-s*od_2} 131.2n {s*below} 151n {s*below} 151.2n {-s*od_3})
rpos     pos_mid  inp  {rin}
rneg     neg_mid  inn  {rin}
xcp      inp  vss  sky130_fd_pr__cap_mim_m3_1  w=34  l=34
xcn      inn  vss  sky130_fd_pr__cap_mim_m3_1  w=34  l=34
ipos     0  inp  pwl(0 0 {t_charge} 0 {t_charge + 0.1n} {charge_current}
+                    {t_charge + charge_time} {charge_current} {t_charge + charge_time + 0.1n} 0)
ineg     0  inn  pwl(0 0 {t_charge} 0 {t_charge + 0.1n} {charge_current}
+                    {t_charge + charge_time} {charge_current} {t_charge + charge_time + 0.1n} 0)

* a looser reltol moves the trip point by up to 0.1 mV
.option reltol=1e-4

*------------------------------------------------------------------------------
* Measurements
*------------------------------------------------------------------------------

* Offsets first: at each of the seven common modes, eight halvings of
* +-25 mV leave 0.2 mV, each trial read just before the third clk rise. An
* offset outside the range ends at its edge. Then the delays at three common
* modes, of the rising decisions 2, 4, 6 and 8 about their offsets, decision
* m starting at the clk fall at 1 ns + 20 m ns, or 1 s for one that never
* came. Last the kick, the drift of the floating inputs over
* decisions 1 to 8 at 0.6 V, for a 0 and a 1 decision.
.control
save v(out) v(clk) v(comp_clk) v(inp) v(inn)

* ngspice in HSPICE mode crashes on a let before the first analysis
tran 1p 2p

* vectors of the const plot outlive the trials' plots
setplot const
alterparam timed = 1
alterparam od_first = 0
compose levels values 0.05 0.2 0.35 0.6 0.8 0.95 1.1
let found = vector(7)
let halvings = 8
let k = 0
while k < 7
  let low = -25m
  let high = 25m
  let step = 0
  while step < halvings
    let middle = (low + high)/2
    let level = levels[k]
    alterparam vcm = $&level
    alterparam vd = $&middle
    reset
    tran 0.5n 50.5n
    let last = length(v(out)) - 1
    if v(out)[last] > const.supply/2
      let const.high = const.middle
    else
      let const.low = const.middle
    end
    setplot const
    let step = step + 1
  end
  let found[k] = (low + high)/2
  let shown = 1000*found[k]
  echo "offset_mv_$&k = $&shown"
  let k = k + 1
end
print halvings

* delays at 0.05, 0.6 and 1.1 V
compose timed_levels values 0 3 6
let j = 0
while j < 3
  let index = timed_levels[j]
  let level = levels[index]
  let offset = found[index]
  alterparam vcm = $&level
  alterparam vd = $&offset
  alterparam od_first = 0.45m
  alterparam cycles = 9
  reset
  tran 0.5n 176n
  let half = const.supply/2
  if const.j = 1
    meas tran strobe_delay trig v(clk) val=$&half fall=2 targ v(comp_clk) val=$&half rise=2
    print strobe_delay
  end
  let m = 2
  while m < 9
    let t_from = 1n + 20n*m - 0.5n
    let delay = 1
    meas tran delay trig v(comp_clk) val=$&half td=$&t_from rise=1 targ v(out) val=$&half td=$&t_from rise=1
    let point = 4*const.j + m/2 - 1
    echo "delay_rise_$&point = $&delay"
    let m = m + 2
  end
  setplot const
  let j = j + 1
end

* kick of a 0 and of a 1 decision, ramp on the positive input
alterparam timed = 0
alterparam rin = 1T
alterparam vcm = 0.6
alterparam charge_current = 10u
let kick_decisions = 8
let decision = 0
while decision < 2
  let difference = (2*decision - 1)*kick_vd
  alterparam vd = $&difference
  reset
  tran 0.5n 196n
  let t_after = t_charge - 2n
  meas tran ramp_before find v(inp) at=20.5n
  meas tran hold_before find v(inn) at=20.5n
  meas tran ramp_after find v(inp) at=$&t_after
  meas tran hold_after find v(inn) at=$&t_after
  meas tran ramp_charged find v(inp) at=195n
  meas tran hold_charged find v(inn) at=195n
  let ramp_cap = charge/(ramp_charged - ramp_after)
  let hold_cap = charge/(hold_charged - hold_after)
  if const.decision = 0
    echo "kick_ramp_0_before = $&ramp_before"
    echo "kick_hold_0_before = $&hold_before"
    echo "kick_ramp_0_after = $&ramp_after"
    echo "kick_hold_0_after = $&hold_after"
    echo "kick_ramp_0_cap = $&ramp_cap"
    echo "kick_hold_0_cap = $&hold_cap"
  else
    echo "kick_ramp_1_before = $&ramp_before"
    echo "kick_hold_1_before = $&hold_before"
    echo "kick_ramp_1_after = $&ramp_after"
    echo "kick_hold_1_after = $&hold_after"
    echo "kick_ramp_1_cap = $&ramp_cap"
    echo "kick_hold_1_cap = $&hold_cap"
  end
  setplot const
  let decision = decision + 1
end
print kick_decisions
rusage all
.endc

.end
