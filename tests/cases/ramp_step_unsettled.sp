ramp_step_unsettled measurement case

*------------------------------------------------------------------------------
* ramp_step_unsettled.sp  step measurements, known-answer case
*------------------------------------------------------------------------------

* Case: the step-back at 340 ns is still outside both bands at the strobe.
.param tau_1  = 0.3n
.param tau_2  = 0.3n
.param tau_3  = 0.3n
.param tau_4  = 0.3n
.param tau_5  = 0.3n
.param tau_6  = 0.3n
.param tau_7  = 0.3n
.param tau_8  = 3n
.param tau_9  = 0.3n
.param tau_10 = 0.3n
.param tau_11 = 0.3n
.param tau_12 = 0.3n
.param tau_13 = 0.3n
.param tau_14 = 0.3n
.param cp_low  = 100f
.param cp_high = 112f
.param units_5 = -15

.include ramp_step_synthetic.spice

.control
tran 0.01n 620n
.endc

.include ../../benches/ramp_step_measure.spice

.end
