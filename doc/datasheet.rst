.. ----------------------------------------------------------------------------
.. datasheet.rst  kerbstep 8-bit two-step single-slope ADC macro
.. ----------------------------------------------------------------------------

=====================================================
kerbstep 8-bit 1 MS/s two-step single-slope ADC macro
=====================================================

1. Design
=========

kerbstep is an 8-bit analog-to-digital converter hard macro for SKY130
microcontrollers. It converts at 1 MS/s from a 50 MHz clock (a 50-cycle
frame), runs from 1.62 V to 1.98 V and from -40 C to 105 C, takes a 1.2 V
VREF from the board, and has a power-down mode with a defined wake-up.

The input is sampled by a bootstrapped transmission gate onto a hold
capacitor of 256 units of the ramp array's own geometry. The ramp is the
floating top plate of 256 cap_mim_m3_1 units in 16 rows of 16, each unit's
bottom plate driven by its own inverter from VREF. A complementary-input
double-tail comparator compares the ramp with the hold node once a clock,
in the low half of the clock. The controller raises one row of 16 units a
cycle until the comparator sees the ramp above the input, returns that row
to ground and raises its units one at a time. The code is the count of
raised units less one, so the transfer is monotonic by construction, and
its gain is ratiometric to VREF, shrunk by the parasitic capacitance of
the ramp node to 0.95 of VREF.

The comparator's decision is captured in one flop and acted on one edge
later, so the controller raises the next row or unit before it knows the
last decision. A coarse trip therefore steps back over two rows (31 units)
at once, and a decision that arrives late can never steer two registers
apart. A coarse and a fine decision that disagree cost one code at most,
and never a missing code.

The block diagram is shown below.

::

          vin --[sampler]--+-- vhold --------------------(-)
                    C_hold (256 units)               comparator --> cmp
  vref --[256 inverters]--[256 x Cu]-- ramp ---------(+)      ^        |
               ^                          |                   | comp_clk
               | u_b[255:0]        [reset switch]             |        v
               +--------------------------+--- rst ----- controller
                                                  clk rst_n pd start
                                                  code[7:0] done ready

2. Pins
=======

The macro's pins are listed in the table below.

=========  ==========  ===========================================================
Pin        Direction   Description
=========  ==========  ===========================================================
vin        analog in   Input, 0 V to about 1.14 V (VREF times the gain)
vref       supply      1.2 V reference, feeds the unit inverters
vdda       supply      Analog supply, 1.62 V to 1.98 V
vddd       supply      Logic supply, 1.62 V to 1.98 V
vss        ground      Common ground
clk        in          50 MHz conversion clock (100 MHz in the 2 MS/s mode)
rst_n      in          Asynchronous reset, active low
pd         in          Power-down, asynchronous, active high
start      in          Starts a frame at the next rising edge while ready is high
code[7:0]  out         Result of the last completed frame
done       out         One-cycle pulse at e48 of every completed frame
ready      out         High when a start at the next edge begins a frame
=========  ==========  ===========================================================

3. Timing
=========

A frame is 50 rising clock edges, e0 to e49, listed in the table below. The
comparator is clocked in the low half of a decision cycle.

============  ==========  ====================================================
Edges         Phase       Action
============  ==========  ====================================================
e0 to e11     Track       Sampler and reset switch on, every unit at VSS
e12           Hold        Sampler and reset switch open
e13 on        Coarse      One more row of 16 units a cycle
e(14+K)       Step-back   K rows saw the ramp above the input: back to K-1
                          rows and unit 0 of row K-1
to e47        Fine        One more unit a cycle until a trip is acted on
e48           Result      code loaded, done pulses, units return to VSS
============  ==========  ====================================================

With start held high, frames follow back to back. A comparator decision
that has not resolved when the capturing edge arrives is lost, and the
comparator's output latch gives the previous decision. The 2 MS/s mode
runs the same frame from a 100 MHz clock.

pd stops the clock at the macro's clock input, ahead of every buffer, with
the kit's latched clock gate, and puts the analog blocks in their reset
state (sampler off, reset switch on, every bottom plate at VSS, comparator
clock low). pd is released through a two-flop synchroniser. ready rises at
the third rising edge after release and a start held high is taken at the
fourth, which is e0 of the first frame, whichever half of the clock pd
falls in. A frame cut short by pd or rst_n gives no done.

4. Output registers
===================

The outputs are registered, as listed in the table below.

=========  ========  ====================================================
Register   Reset     Behaviour
=========  ========  ====================================================
code       0         Loaded at e48 of every completed frame; held through
                     power-down and cut frames; cleared by rst_n only
done       0         High for the cycle after e48 of a completed frame,
                     repeated codes included
ready      0         High from the third edge after release while idle,
                     and at e49 of a frame
=========  ========  ====================================================

5. Characteristics
==================

RESULTS

6. Linearity
============

The linearity rows come from the behavioural model, model/kerbstep_model.sv,
a timed SystemVerilog model with real-valued vin and vref ports around the
controller's own RTL. Its parameters come from short block runs at the same
corner and seed (bench linearity and model_check, decks
benches/model_sampler.sp, model_ramp.sp and model_comparator.sp), which
instantiate the comparator, the sampler, the reset switch and the extracted
array in the order of the converter's core, so that a mismatch sample draws
the devices of the converter itself. The model takes the quantities in the
table below.

==============================  ============================================
Quantity                        Model
==============================  ============================================
Sampler                         Held voltage at five input levels: gain and
                                a piecewise-linear pedestal
Ramp                            Each unit's own weight from a staircase on
                                the extracted array; the charge balance
                                (C_units + C_par0) V + C_slope V^2/2 =
                                VREF sum(C_raised) + Q_kick, from the ramp's
                                reset level
Settling                        One time constant, the worst of a coarse
                                step, the step-back and a fine step, after
                                the clock-to-step delay
Comparator offset               Seven common modes from 0.05 V to 1.1 V,
                                shape-preserving cubic between them, taken
                                after a clear 0 decision
Comparator delay                Against overdrive (0.45 to 50 mV) at three
                                common modes; a decision not resolved by the
                                capture edge is lost and the previous one
                                captured
Kick                            Charge left on the ramp and on the hold node
                                by a 0 and by a 1 decision
==============================  ============================================

The model converts a sweep from 8 LSB below zero to 8 LSB above full scale
in steps of 1/16 LSB, and the code histogram gives DNL and INL on the line
through the transitions into codes 1 and 255. The plots below come from
``make ramp-hist`` (the typical corner, nominal devices).

.. image:: transfer.png

.. image:: linearity.png

LINEARITY_FIGURES

7. Settling and wake-up
=======================

The plot below shows the ramp on the extracted array at the typical corner
around a coarse row step (240 to 256 units), the 31-unit step-back and a
fine step, with the strobe 10 ns after each edge and a band of 0.25 LSB
about the settled value (``make plots``, bench ramp_step_plot of
benches/array_plots.toml). The steps settle to 0.25 LSB in 3.51 ns, 2.59 ns
and 2.40 ns from their unit lines' edges.

.. image:: ramp_step.png

The plot below shows the first conversion after a power-down at the typical
corner, whole converter with the extracted array and the cosimulated
controller, for a mid-scale input of 0.5674 V (``make plots``, bench
wakeup_plot of benches/converter_plots.toml). pd is released at 160.3 ns,
ready rises at the third edge and e0 is the fourth, the search steps back
at e22 and done comes at e48 with code 127, the input's own bin.

.. image:: wakeup_frame.png

8. Power
========

POWER

9. Noise
========

ngspice has no periodic noise analysis and its devices are silent in
transient, so the noise figures are estimates from ``.noise`` in the
blocks' static states (bench noise, ``signoff sim signoff/kerbstep.toml
noise --corner tt``, schematic), listed in the table below.

======================================  ===========  ====================
Source                                  rms          In LSB (4.45 mV)
======================================  ===========  ====================
Sampler, track state, sampled on hold   36.5 uV      0.008
Comparator, input-referred, NMOS pair   315 uV       0.071
Comparator, input-referred, PMOS pair   197 uV       0.044
======================================  ===========  ====================

The sampler's figure is integrated over all frequencies with the switch on,
against 39.0 uV for kT/C of the 2720 fF hold node; the kit's channel-noise
model gives an on switch less than 4kT/R. The comparator's is taken at the
start of its evaluation, with its inner nodes held at their reset levels,
over a 206 MHz noise bandwidth that follows from its 2.43 ns integration
time. Each pair alone is listed, and the larger is taken as the estimate.

10. Layout
==========

The array and its driver row are drawn by layout/ramp_array.tcl in Magic
from the kit's device generators: 16 by 16 units at a pitch of 10.6 um by
3.6 um in a ring of dummy units, one metal 4 strap over each column joined
in a bus beyond the north dummies, and each unit's bottom plate on its own
lane under a metal 3 VSS shield down to its inverter in the driver row.
The VREF decoupling (25 pF of MOS capacitors) sits under the unit lines and
reaches the drivers through metal resistors, so that the capacitance-only
extraction keeps the rail between them. The array is 189.6 um by 108.6 um.
The picture below is generated from the GDS by ``make plots``.

.. image:: ramp_array_layout.png

The controller is placed and routed by the kit's stock OpenROAD flow on
sky130hd (``make flow``) on a 154 um square die at 30 % utilisation.

11. Verification
================

VERIFICATION
