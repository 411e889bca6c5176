*------------------------------------------------------------------------------
* ramp_step_synthetic.spice  known ramp waveforms for the step measurements
*------------------------------------------------------------------------------

* Each step k settles as an exponential with time constant tau_k, 1 ns after
* its edge, and moves the ramp as many units on a node of 256 units plus
* cp_low (cp_high for the fourth step). A 50 mV bounce with a 2 ns decay is
* added to both nodes at every edge, so only a measurement of the difference
* ignores it.

.param unit = 9.245f
.param reference_level = 1.2

.param step_1  = {16*unit*reference_level/(256*unit + cp_low)}
.param step_2  = {16*unit*reference_level/(256*unit + cp_low)}
.param step_3  = {208*unit*reference_level/(256*unit + cp_low)}
.param step_4  = {16*unit*reference_level/(256*unit + cp_high)}
.param step_5  = {units_5*unit*reference_level/(256*unit + cp_low)}
.param step_6  = {1*unit*reference_level/(256*unit + cp_low)}
.param step_7  = {14*unit*reference_level/(256*unit + cp_low)}
.param step_8  = {-31*unit*reference_level/(256*unit + cp_low)}
.param step_9  = {14*unit*reference_level/(256*unit + cp_low)}
.param step_10 = {1*unit*reference_level/(256*unit + cp_low)}
.param step_11 = {1*unit*reference_level/(256*unit + cp_low)}
.param step_12 = {-209*unit*reference_level/(256*unit + cp_low)}
.param step_13 = {-31*unit*reference_level/(256*unit + cp_low)}
.param step_14 = {1*unit*reference_level/(256*unit + cp_low)}

vreference  reference  0  {reference_level}
vunit_cap   unit_cap   0  9.245

bbounce     bounce     0  V = 0
+ + 50m*u(time-60n)*exp(-max(time-60n, 0)/2n)
+ + 50m*u(time-100n)*exp(-max(time-100n, 0)/2n)
+ + 50m*u(time-140n)*exp(-max(time-140n, 0)/2n)
+ + 50m*u(time-180n)*exp(-max(time-180n, 0)/2n)
+ + 50m*u(time-220n)*exp(-max(time-220n, 0)/2n)
+ + 50m*u(time-260n)*exp(-max(time-260n, 0)/2n)
+ + 50m*u(time-300n)*exp(-max(time-300n, 0)/2n)
+ + 50m*u(time-340n)*exp(-max(time-340n, 0)/2n)
+ + 50m*u(time-380n)*exp(-max(time-380n, 0)/2n)
+ + 50m*u(time-420n)*exp(-max(time-420n, 0)/2n)
+ + 50m*u(time-460n)*exp(-max(time-460n, 0)/2n)
+ + 50m*u(time-500n)*exp(-max(time-500n, 0)/2n)
+ + 50m*u(time-540n)*exp(-max(time-540n, 0)/2n)
+ + 50m*u(time-580n)*exp(-max(time-580n, 0)/2n)

bhold       vhold      0  V = 0.2 + v(bounce)
bramp       ramp       0  V = 0.2 + v(bounce)
+ + {step_1}*(1 - exp(-max(time-61n, 0)/{tau_1}))
+ + {step_2}*(1 - exp(-max(time-101n, 0)/{tau_2}))
+ + {step_3}*(1 - exp(-max(time-141n, 0)/{tau_3}))
+ + {step_4}*(1 - exp(-max(time-181n, 0)/{tau_4}))
+ + {step_5}*(1 - exp(-max(time-221n, 0)/{tau_5}))
+ + {step_6}*(1 - exp(-max(time-261n, 0)/{tau_6}))
+ + {step_7}*(1 - exp(-max(time-301n, 0)/{tau_7}))
+ + {step_8}*(1 - exp(-max(time-341n, 0)/{tau_8}))
+ + {step_9}*(1 - exp(-max(time-381n, 0)/{tau_9}))
+ + {step_10}*(1 - exp(-max(time-421n, 0)/{tau_10}))
+ + {step_11}*(1 - exp(-max(time-461n, 0)/{tau_11}))
+ + {step_12}*(1 - exp(-max(time-501n, 0)/{tau_12}))
+ + {step_13}*(1 - exp(-max(time-541n, 0)/{tau_13}))
+ + {step_14}*(1 - exp(-max(time-581n, 0)/{tau_14}))
