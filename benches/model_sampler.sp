model_sampler testbench

*------------------------------------------------------------------------------
* model_sampler.sp  held voltage at five levels and hold-node capacitance
*------------------------------------------------------------------------------

.include $ROOT/spice/liberty_timing.spice
.include $ROOT/spice/wire_loads.spice

*------------------------------------------------------------------------------
* Timing
*------------------------------------------------------------------------------

* Five frames of 12 cycles of track and 3 of hold, one a level. The short
* hold before the first frame charges the boost capacitor, which the
* operating point leaves empty.
.param frame    = 300n
.param track    = 240n
.param t_first  = 60n
.param settle   = 25n
.param charge_current = 25u
.param charge_time    = 10n

.csparam frame    = {frame}
.csparam track    = {track}
.csparam t_first  = {t_first}
.csparam settle   = {settle}
.csparam charge   = {charge_current*charge_time}
.csparam charge_time = {charge_time}
.csparam t_end    = {t_first + 5*frame}

*------------------------------------------------------------------------------
* Supplies
*------------------------------------------------------------------------------

vvdda   vdda_pin  0     {vdd}
rvdda   vdda_pin  vdda  1
vvddd   vddd_pin  0     {vdd}
rvddd   vddd_pin  vddd  1
vvss    vss       0     0

*------------------------------------------------------------------------------
* Blocks
*------------------------------------------------------------------------------

* The blocks are the deck's first devices with mismatch, in the order of the
* converter's core, so that a sample's seed gives them the converter's
* devices. ngspice draws for each resistor model that an R element names
* before any device, and the array's feeds name res_generic_m2, so this deck
* names it once too.
xcomparator  ramp  vhold  comp_clk  decision  vdda  vss  comparator
xsampler     vin   vhold  smp  vdda  vss  sampler
xreset       ramp  rst  vss  reset_switch
rdraws       vss   draws  sky130_fd_pr__res_generic_m2  w=0.5  l=3

*------------------------------------------------------------------------------
* Controls
*------------------------------------------------------------------------------

* Sample and reset from the controller's flop, through their buffers
.param rise = {flop_rise_transition}
.param fall = {flop_fall_transition}
vcontrol  control_d  0  pwl(0 {vdd}  20n {vdd}  {20n + fall} 0
+   {t_first} 0  {t_first + rise} {vdd}  {t_first + track} {vdd}  {t_first + track + fall} 0
+   {t_first + frame} 0  {t_first + frame + rise} {vdd}
+   {t_first + frame + track} {vdd}  {t_first + frame + track + fall} 0
+   {t_first + 2*frame} 0  {t_first + 2*frame + rise} {vdd}
+   {t_first + 2*frame + track} {vdd}  {t_first + 2*frame + track + fall} 0
+   {t_first + 3*frame} 0  {t_first + 3*frame + rise} {vdd}
+   {t_first + 3*frame + track} {vdd}  {t_first + 3*frame + track + fall} 0
+   {t_first + 4*frame} 0  {t_first + 4*frame + rise} {vdd}
+   {t_first + 4*frame + track} {vdd}  {t_first + 4*frame + track + fall} 0)
xsmp_buf  control_d  vss  vss  vddd  vddd  smp  sky130_fd_sc_hd__buf_2
xrst_buf  control_d  vss  vss  vddd  vddd  rst  sky130_fd_sc_hd__buf_2

* comparator clock held low by its gate, as at the hold edge
vclk       clk  0  {vdd}
xcomp_gate clk  vss  vss  vss  vddd  vddd  comp_clk_n  sky130_fd_sc_hd__nor2b_1
xcomp_buf  comp_clk_n  vss  vss  vddd  vddd  comp_clk  sky130_fd_sc_hd__clkbuf_4

*------------------------------------------------------------------------------
* Input
*------------------------------------------------------------------------------

* each level steps in at the start of its track
vvin  vin_src  0  pwl(0 0.05  {t_first + frame} 0.05  {t_first + frame + 1n} 0.3
+   {t_first + 2*frame} 0.3  {t_first + 2*frame + 1n} 0.6
+   {t_first + 3*frame} 0.6  {t_first + 3*frame + 1n} 0.9
+   {t_first + 4*frame} 0.9  {t_first + 4*frame + 1n} 1.1)
rvin  vin_src  vin  1k

*------------------------------------------------------------------------------
* Hold node and its loads
*------------------------------------------------------------------------------

xwires       ramp  vhold  vss  wire_loads

* an array-sized MIM in place of the array on the ramp side
xramp        ramp  vss  sky130_fd_pr__cap_mim_m3_1  w=34  l=34

* Known charge into the hold node in the third frame's hold, for the
* capacitance that a kick sees there
.param t_charge = {t_first + 2*frame + track + settle + 5n}
icharge  0  vhold  pwl(0 0  {t_charge} 0  {t_charge + 0.1n} {charge_current}
+                    {t_charge + charge_time} {charge_current}  {t_charge + charge_time + 0.1n} 0)
.csparam t_charge = {t_charge}

* the pedestal is tens of uV, which the default reltol moves
.options reltol=1e-5

*------------------------------------------------------------------------------
* Measurements
*------------------------------------------------------------------------------

.control
save v(vhold) v(vin_src)
tran 1p 2p
tran 1n $&t_end

let k = 0
while k < 5
  let t_held = t_first + k*frame + track + settle
  meas tran held_$&k find v(vhold) at=$&t_held
  let k = k + 1
end
let t_after = t_charge + charge_time + 10n
meas tran charged find v(vhold) at=$&t_after
let hold_cap_ff = charge/(charged - held_2)*1e15
print held_0 held_1 held_2 held_3 held_4 hold_cap_ff
rusage all
.endc

.end
