noise testbench

*------------------------------------------------------------------------------
* noise.sp  sampled noise of the sampler, input noise of the comparator
*------------------------------------------------------------------------------

* Estimates only. ngspice has no periodic noise analysis, so each block's
* .noise runs at one operating point that stands for a phase of its clock,
* and KLU, which breaks .noise, is left off.

.include $ROOT/spice/wire_loads.spice

.param vcm = 0.6
.csparam supply = {vdd}

*------------------------------------------------------------------------------
* Supplies
*------------------------------------------------------------------------------

vvdda   vdda_pin  0     {vdd}
rvdda   vdda_pin  vdda  1
vvddd   vddd_pin  0     {vdd}
rvddd   vddd_pin  vddd  1
vvss    vss       0     0

*------------------------------------------------------------------------------
* Sampler in track
*------------------------------------------------------------------------------

* In track the switch, its 1 kOhm source and the hold node make one RC, whose
* output noise over all frequencies is the kT/C that the hold edge samples.
* The bootstrap capacitor's plates float in the operating point, so .nodeset
* starts them from the track state; the gate then settles near vdda rather
* than vin + vdda, which raises the switch's resistance and lowers the RC's
* corner but leaves its total. Note that the kit's channel-noise model gives
* an on switch less than 4kT/R at zero drain-source voltage (a 0.5/0.15 um
* nfet fully on, 0.87 of the kT/C that a resistor gives), so this figure
* reads below kT/C.
vvin         vin_src  0      dc {vcm} ac 1
rvin         vin_src  vin    1k
vtrack       track_d  0      {vdd}
xsmp_buf     track_d  vss  vss  vddd  vddd  smp  sky130_fd_sc_hd__buf_2
xsampler     vin  vhold  smp  vdda  vss  sampler
.nodeset v(xsampler.gate)={vcm + vdd} v(xsampler.top)={vcm + vdd} v(xsampler.bottom)={vcm}
xwires       ramp  vhold  vss  wire_loads
xcomparator  ramp  vhold  comp_clk  decision  vdda  vss  comparator
vcomp_clk    comp_clk  0  0

* ramp side in reset: an array-sized MIM on the closed reset switch
xreset       ramp  smp  vss  reset_switch
xramp        ramp  vss  sky130_fd_pr__cap_mim_m3_1  w=34  l=34

*------------------------------------------------------------------------------
* Comparator at the start of evaluation
*------------------------------------------------------------------------------

* In reset both input pairs are off, so no small-signal gain reaches any
* node and the input-referred noise has no meaning. The evaluation starts
* with the pairs on and their outputs at the reset levels: first-stage
* outputs at vdda, PMOS-stage outputs at vss, tail capacitor at vdda. The
* copy xheld is held in that state by sense sources on its inner nodes, and
* the current noise into them, referred to the input, is each pair's noise.
* Its inputs are ideal, so that only the comparator's own noise is referred
* to them.
vdiff    diff  0  dc 0 ac 1
epos     inp  0  value={vcm + 0.5*v(diff)}
eneg     inn  0  value={vcm - 0.5*v(diff)}
vheld_clk  held_clk  0  {vdd}
xheld    inp  inn  held_clk  held_out  vdda  vss  comparator
vfirst_p   vdda  xheld.nd_p      0
vfirst_n   vdda  xheld.nd_n      0
vsecond_p  xheld.pd_p  vss       0
vsecond_n  xheld.pd_n  vss       0
vtail      vdda  xheld.tail_cap  0
* differences of the held currents, 1 V an ampere
hfirst_p   first        first_n   vfirst_p   1
hfirst_n   first_n      0         vfirst_n   -1
hsecond_p  second       second_n  vsecond_p  1
hsecond_n  second_n     0         vsecond_n  -1

* A free copy on the same inputs times the integration: from its clock edge
* until its first-stage outputs have fallen 0.4 V, where the latch's lvt
* PMOS inputs turn on. An integration of T has a noise bandwidth of 1/(2 T).
vfree_clk  free_clk_src  0  pwl(0 0 1n 0 1.1n {vdd})
xfree_buf  free_clk_src  vss  vss  vddd  vddd  free_clk  sky130_fd_sc_hd__clkbuf_4
xfree      inp  inn  free_clk  free_out  vdda  vss  comparator

*------------------------------------------------------------------------------
* Analyses
*------------------------------------------------------------------------------

.control
tran 10p 6n
let half = supply/2
let common = (v(xfree.nd_p) + v(xfree.nd_n))/2
let fallen = supply - 0.4
meas tran integration trig v(free_clk) val=$&half rise=1 targ common val=$&fallen fall=1
let bandwidth = 1/(2*integration)
print integration bandwidth
set bandwidth = "$&bandwidth"

* sampler, over every frequency the RC passes
noise v(vhold) vvin dec 20 1 100g
let sampled_uv = onoise_total*1e6
print sampled_uv

* comparator pairs, from 1 MHz (slower noise reads as offset drift)
noise v(first) vdiff dec 20 1meg $bandwidth
let first_stage_uv = inoise_total*1e6
print first_stage_uv
set first_stage = "$&first_stage_uv"
noise v(second) vdiff dec 20 1meg $bandwidth
let second_stage_uv = inoise_total*1e6
print second_stage_uv

* Both pairs feed the decision, so the comparator's noise is at most the
* larger of the two
let comparator_uv = max($first_stage, second_stage_uv)
print comparator_uv
rusage all
.endc

.end
