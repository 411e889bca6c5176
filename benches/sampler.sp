sampler testbench

*------------------------------------------------------------------------------
* sampler.sp  on-resistance, acquisition, pedestal and droop
*------------------------------------------------------------------------------

.include $ROOT/spice/wire_loads.spice

*------------------------------------------------------------------------------
* Supplies
*------------------------------------------------------------------------------

vvdd      vdd_pin    0          {vdd}
rvdd      vdd_pin    vdda       1

* Own feed for the sampler, so that its drivers' power reads alone
vvsmp     smp_pin    0          {vdd}
rvsmp     smp_pin    vdda_smp   1

*------------------------------------------------------------------------------
* Input
*------------------------------------------------------------------------------

* Frame A steps the input full scale at the start of track. The droop steps,
* 5 ns after the hold edges of A and B, also give frame B the reverse step in
* track. Frames C to E take the pedestal levels, and a staircase of 13 levels
* under one long track follows for the on-resistance.
vvin      vin_src    0          pwl(0 0
+                                   100n  0      101n  1.14
+                                   345n  1.14   346n  0
+                                   1345n 0      1346n 1.14
+                                   2050n 1.14   2051n 0.05
+                                   2350n 0.05   2351n 0.6
+                                   3350n 0.6    3351n 1.1
+                                   4350n 1.1    4351n 0
+                                   5420n 0      5421n 0.1
+                                   5640n 0.1    5641n 0.2
+                                   5860n 0.2    5861n 0.3
+                                   6080n 0.3    6081n 0.4
+                                   6300n 0.4    6301n 0.5
+                                   6520n 0.5    6521n 0.6
+                                   6740n 0.6    6741n 0.7
+                                   6960n 0.7    6961n 0.8
+                                   7180n 0.8    7181n 0.9
+                                   7400n 0.9    7401n 1.0
+                                   7620n 1.0    7621n 1.1
+                                   7840n 1.1    7841n 1.2)
rvin      vin_src    vin        1k

*------------------------------------------------------------------------------
* Clocks
*------------------------------------------------------------------------------

* Track 240 ns (12 cycles) in a 1 us frame. The short hold before frame A
* charges the boost capacitor, which the operating point leaves empty.
vsmp      smp_in     0          pwl(0 {vdd}
+                                   20n   {vdd}  20.2n   0
+                                   100n  0      100.2n  {vdd}
+                                   340n  {vdd}  340.2n  0
+                                   1100n 0      1100.2n {vdd}
+                                   1340n {vdd}  1340.2n 0
+                                   2100n 0      2100.2n {vdd}
+                                   2340n {vdd}  2340.2n 0
+                                   3100n 0      3100.2n {vdd}
+                                   3340n {vdd}  3340.2n 0
+                                   4100n 0      4100.2n {vdd}
+                                   4340n {vdd}  4340.2n 0
+                                   5100n 0      5100.2n {vdd})
xsmpbuf   smp_in     0  0  vdda  vdda  smp  sky130_fd_sc_hd__buf_2

*------------------------------------------------------------------------------
* Device under test and its loads
*------------------------------------------------------------------------------

xdut      vin        vhold      smp       vdda_smp  0     sampler
xwires    ramp       vhold      0         wire_loads

* Stand-in for the comparator's inverting input held in reset, a few tens of fF
xcomp     vhold      0          sky130_fd_pr__cap_mim_m3_1  w=5  l=5

* Ramp node at its reset level
rramp     ramp       0          1k

* Test current for the on-resistance, 1 uA in the last 100 ns of each level
itest     0          vhold      pulse(0 1u 5320n 1n 1n 99n 220n)

*------------------------------------------------------------------------------
* Measurements
*------------------------------------------------------------------------------

* The pedestal spread is tens of uV on a 1 V node, and the default reltol
* moves it by about 0.1 LSB
.options reltol=1e-5

.control
save v(vin_src) v(vin) v(vhold) v(smp_pin) i(vvsmp)
tran 0.2n 8060n

* Supply charge is integrated first, because the grid below would miss the
* sub-ns current spikes at the clock edges
let charge = integ(i(vvsmp))

* Sample every waveform on one grid, so that times become indices
linearize
let step = 0.2e-9
let lsb  = 4.47e-3
let hold = v(vhold)
let src  = v(vin_src)

* Acquisition at the hold edges of frames A and B
let acq_rise = abs(hold[floor(340e-9/step + 0.5)] - src[floor(340e-9/step + 0.5)])
let acq_fall = abs(hold[floor(1340e-9/step + 0.5)] - src[floor(1340e-9/step + 0.5)])
let acq_error_lsb = max(acq_rise, acq_fall) / lsb

* Pedestal 4 ns after the hold edges of frames C to E
let ped_low  = hold[floor(2344e-9/step + 0.5)] - src[floor(2344e-9/step + 0.5)]
let ped_mid  = hold[floor(3344e-9/step + 0.5)] - src[floor(3344e-9/step + 0.5)]
let ped_high = hold[floor(4344e-9/step + 0.5)] - src[floor(4344e-9/step + 0.5)]
let ped_top  = max(ped_low, max(ped_mid, ped_high))
let ped_bot  = min(ped_low, min(ped_mid, ped_high))
let pedestal_spread_lsb = (ped_top - ped_bot) / lsb

* Droop from 4 ns after the hold edge to 700 ns later, frames A and B
let droop_down = abs(hold[floor(1044e-9/step + 0.5)] - hold[floor(344e-9/step + 0.5)])
let droop_up   = abs(hold[floor(2044e-9/step + 0.5)] - hold[floor(1344e-9/step + 0.5)])
let droop_lsb  = max(droop_down, droop_up) / lsb

* On-resistance at each level: switch voltage with and without the test current
let across = v(vhold) - v(vin)
let ron_worst = -1e9
let k = 0
while k < 13
  let quiet  = across[floor((5318e-9 + k*220e-9)/step + 0.5)]
  let loaded = across[floor((5418e-9 + k*220e-9)/step + 0.5)]
  let ron = (loaded - quiet) / 1e-6
  if ron > ron_worst
    let ron_worst = ron
  end
  let k = k + 1
end
let ron_kohm = ron_worst / 1000

* Sampler supply over frame B
let frame = 1e-6
let frame_charge = charge[floor(1100e-9/step + 0.5)] - charge[floor(2100e-9/step + 0.5)]
let driver_uw = frame_charge * v(smp_pin)[0] / frame * 1e6

* A transient cut short prints no figure, so every row on this bench fails
if length(hold) < 8060e-9/step + 1
  echo "sampler: transient stopped early, no figures"
else
  echo "ron_kohm = $&ron_kohm"
  echo "acq_error_lsb = $&acq_error_lsb"
  echo "pedestal_spread_lsb = $&pedestal_spread_lsb"
  echo "droop_lsb = $&droop_lsb"
  echo "driver_uw = $&driver_uw"
end
.endc

.end
