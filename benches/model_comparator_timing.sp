model_comparator_timing testbench

*------------------------------------------------------------------------------
* model_comparator_timing.sp  decision delay, kick and strobe delay
*------------------------------------------------------------------------------

* offset_0, offset_3 and offset_6 (V) are the offsets that
* model_comparator.sp found for the comparators at 0.05, 0.6 and 1.1 V.
* Those three and the clock roots come first, exactly as there, so that a
* sample gives them the same devices. Comparators with other devices would
* miss the 0.45 mV decisions, and a decision that does not toggle within
* its evaluation is refused.

.param od_0 = 0.45m
.param od_1 = 2m
.param od_2 = 10m
.param od_3 = 50m
.param kick_vd = 30m
.param cycles  = 9
.param charge_current = 10u
.param charge_time    = 10n
.param t_charge       = 178n

.csparam charge   = {charge_current*charge_time}
.csparam t_charge = {t_charge}
.csparam supply   = {vdd}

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
* after the last
vclk      clk_src  0  pulse({vdd} 0 1n 0.2n 0.2n 9.8n 20n {cycles})
xclk_drv  clk_src  0  0  vhost  vhost  clk  sky130_fd_sc_hd__clkbuf_4

* macro clock root, its own for the comparator whose strobe is timed
xclk_gate    vss  clk  vss  vss  vddd  vddd  clk_g  sky130_fd_sc_hd__and2b_1
xclk_buf     clk_g  vss  vss  vddd  vddd  clk_i  sky130_fd_sc_hd__clkbuf_4
xstrobe_gate vss  clk  vss  vss  vddd  vddd  strobe_g  sky130_fd_sc_hd__and2b_1
xstrobe_buf  strobe_g  vss  vss  vddd  vddd  strobe_i  sky130_fd_sc_hd__clkbuf_4

*------------------------------------------------------------------------------
* Comparators with their clock gates and buffers
*------------------------------------------------------------------------------

* Inputs through 1 kOhm onto 2.4 pF each. The difference steps at each
* rising clk edge, so that the output toggles: -od_0 (warm-up), +od_0,
* -od_0, +od_1, -od_1 and so on to -od_3, about the offset vd.
.subckt slice clk_i out vdda vddd vss vcm=0.6 vd=0 timed=0
.param s = {timed/2}
vpos     pos_src  0        {vcm + vd/2}
vneg     neg_src  0        {vcm - vd/2}
vstep_p  pos_mid  pos_src  pwl(0 {-s*od_0} 11n {-s*od_0} 11.2n {s*od_0} 31n {s*od_0} 31.2n {-s*od_0}
+                              51n {-s*od_0} 51.2n {s*od_1} 71n {s*od_1} 71.2n {-s*od_1}
+                              91n {-s*od_1} 91.2n {s*od_2} 111n {s*od_2} 111.2n {-s*od_2}
+                              131n {-s*od_2} 131.2n {s*od_3} 151n {s*od_3} 151.2n {-s*od_3})
vstep_n  neg_mid  neg_src  pwl(0 {s*od_0} 11n {s*od_0} 11.2n {-s*od_0} 31n {-s*od_0} 31.2n {s*od_0}
+                              51n {s*od_0} 51.2n {-s*od_1} 71n {-s*od_1} 71.2n {s*od_1}
+                              91n {s*od_1} 91.2n {-s*od_2} 111n {-s*od_2} 111.2n {s*od_2}
+                              131n {s*od_2} 131.2n {-s*od_3} 151n {-s*od_3} 151.2n {s*od_3})
rpos     pos_mid  inp  1k
rneg     neg_mid  inn  1k
xcp      inp  vss  sky130_fd_pr__cap_mim_m3_1  w=34  l=34
xcn      inn  vss  sky130_fd_pr__cap_mim_m3_1  w=34  l=34
xgate    clk_i  vddd  vss  vss  vddd  vddd  comp_clk_n  sky130_fd_sc_hd__nor2b_1
xbuf     comp_clk_n  vss  vss  vddd  vddd  comp_clk  sky130_fd_sc_hd__clkbuf_4
xdut     inp  inn  comp_clk  out  vdda  vss  comparator
.ends slice

xoffset_0  clk_i     out_0  vdda  vddd  vss  slice  vcm=0.05  vd={offset_0}  timed=1
xoffset_3  strobe_i  out_3  vdda  vddd  vss  slice  vcm=0.6   vd={offset_3}  timed=1
xoffset_6  clk_i     out_6  vdda  vddd  vss  slice  vcm=1.1   vd={offset_6}  timed=1

* the outputs drive a flop's input, as in the controller
xflop_0    clk_i     out_0  vss  vss  vddd  vddd  flop_0  sky130_fd_sc_hd__dfxtp_1
xflop_3    strobe_i  out_3  vss  vss  vddd  vddd  flop_3  sky130_fd_sc_hd__dfxtp_1
xflop_6    clk_i     out_6  vss  vss  vddd  vddd  flop_6  sky130_fd_sc_hd__dfxtp_1

* Floating inputs: 1 TOhm sets them to vcm +- vd/2 in the operating point
* and lets less than 0.1 % of a kick leak away during the run. After the
* last decision a known charge goes onto each node, for its capacitance.
.subckt kick_slice clk_i out vdda vddd vss vcm=0.6 vd=0
vpos     pos_src  0  {vcm + vd/2}
vneg     neg_src  0  {vcm - vd/2}
rpos     pos_src  inp  1T
rneg     neg_src  inn  1T
xcp      inp  vss  sky130_fd_pr__cap_mim_m3_1  w=34  l=34
xcn      inn  vss  sky130_fd_pr__cap_mim_m3_1  w=34  l=34
ipos     0  inp  pwl(0 0 {t_charge} 0 {t_charge + 0.1n} {charge_current}
+                    {t_charge + charge_time} {charge_current} {t_charge + charge_time + 0.1n} 0)
ineg     0  inn  pwl(0 0 {t_charge} 0 {t_charge + 0.1n} {charge_current}
+                    {t_charge + charge_time} {charge_current} {t_charge + charge_time + 0.1n} 0)
xgate    clk_i  vddd  vss  vss  vddd  vddd  comp_clk_n  sky130_fd_sc_hd__nor2b_1
xbuf     comp_clk_n  vss  vss  vddd  vddd  comp_clk  sky130_fd_sc_hd__clkbuf_4
xdut     inp  inn  comp_clk  out  vdda  vss  comparator
.ends kick_slice

* kick of a 0 and of a 1 decision at mid-scale, ramp on the positive input
xkick_0    clk_i  kick_out_0  vdda  vddd  vss  kick_slice  vcm=0.6  vd={-kick_vd}
xkick_1    clk_i  kick_out_1  vdda  vddd  vss  kick_slice  vcm=0.6  vd={kick_vd}

.option reltol=1e-4

*------------------------------------------------------------------------------
* Measurements
*------------------------------------------------------------------------------

* Decision m starts at the clk fall at 1 ns + 20 m ns. Decisions 1 to 8 are
* timed, rising for +od and falling for -od.
.control
save v(out_0) v(out_3) v(out_6) v(clk)
+ v(xoffset_0.comp_clk) v(xoffset_3.comp_clk) v(xoffset_6.comp_clk)
+ v(xkick_0.inp) v(xkick_0.inn) v(xkick_1.inp) v(xkick_1.inn)
tran 0.5n 196n

let half = supply/2
meas tran strobe_delay trig v(clk) val=$&half fall=2 targ v(xoffset_3.comp_clk) val=$&half rise=2
print strobe_delay
let m = 1
while m < 9
  let t_from = 1n + 20n*m - 0.5n
  meas tran delay_0 trig v(xoffset_0.comp_clk) val=$&half td=$&t_from rise=1 targ v(out_0) val=$&half td=$&t_from cross=1
  meas tran delay_3 trig v(xoffset_3.comp_clk) val=$&half td=$&t_from rise=1 targ v(out_3) val=$&half td=$&t_from cross=1
  meas tran delay_6 trig v(xoffset_6.comp_clk) val=$&half td=$&t_from rise=1 targ v(out_6) val=$&half td=$&t_from cross=1
  let point = floor((m - 1)/2)
  let index_0 = point
  let index_3 = 4 + point
  let index_6 = 8 + point
  if m - 2*floor(m/2) > 0.5
    echo "delay_rise_$&index_0 = $&delay_0"
    echo "delay_rise_$&index_3 = $&delay_3"
    echo "delay_rise_$&index_6 = $&delay_6"
  else
    echo "delay_fall_$&index_0 = $&delay_0"
    echo "delay_fall_$&index_3 = $&delay_3"
    echo "delay_fall_$&index_6 = $&delay_6"
  end
  let m = m + 1
end

* kick over decisions 1 to 8, then the known charge on each node
let kick_decisions = 8
meas tran kick_ramp_0_before find v(xkick_0.inp) at=20.5n
meas tran kick_hold_0_before find v(xkick_0.inn) at=20.5n
meas tran kick_ramp_1_before find v(xkick_1.inp) at=20.5n
meas tran kick_hold_1_before find v(xkick_1.inn) at=20.5n
let t_after = t_charge - 2n
meas tran kick_ramp_0_after find v(xkick_0.inp) at=$&t_after
meas tran kick_hold_0_after find v(xkick_0.inn) at=$&t_after
meas tran kick_ramp_1_after find v(xkick_1.inp) at=$&t_after
meas tran kick_hold_1_after find v(xkick_1.inn) at=$&t_after
meas tran ramp_0_charged find v(xkick_0.inp) at=195n
meas tran hold_0_charged find v(xkick_0.inn) at=195n
meas tran ramp_1_charged find v(xkick_1.inp) at=195n
meas tran hold_1_charged find v(xkick_1.inn) at=195n
let kick_ramp_0_cap = charge/(ramp_0_charged - kick_ramp_0_after)
let kick_hold_0_cap = charge/(hold_0_charged - kick_hold_0_after)
let kick_ramp_1_cap = charge/(ramp_1_charged - kick_ramp_1_after)
let kick_hold_1_cap = charge/(hold_1_charged - kick_hold_1_after)
print kick_decisions kick_ramp_0_cap kick_hold_0_cap kick_ramp_1_cap kick_hold_1_cap
rusage all
.endc

.end
