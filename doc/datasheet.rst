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

Every figure in this section comes from run F, the sign-off run of
``.ci/run`` on a clean clone of commit 0b9ccdb with an empty HOME, which
ran ``signoff run`` on signoff/kerbstep.toml and signoff/ramp_array.toml
at the tt (1.8 V, 25 C), ss (1.62 V, -40 C, high R and C) and ff (1.98 V,
105 C, low R and C) corners with VREF at 1.2 V. Each figure is the worst at its corner over the
mismatch samples and common modes of its row. A blank cell is a corner that
the row does not run. The flow's rows time the slow and fast Liberty
corners in one run, listed under tt. The specification's rows are listed in
the table below, generated from the run's values by
scripts/datasheet_results.py.

.. include:: datasheet_results.rst

INL, a stretch row, misses its limit and stands in the pending list
(section 6). The ramp-node parasitic, a row of the design's own, misses its
118 fF budget by 15 fF at ss after three drawings of the array's wiring.
The design's own rows, from the same run, are listed in the table below.

.. include:: datasheet_project_rows.rst

The plots of sections 6, 7 and 10 were drawn by ``make ramp-hist`` and
``make plots`` on the design of run F.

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

The linearity of the five mismatch samples at each corner in run F is
listed in the table below, each figure the worst of the five.

======  ===========  =============  ===========  ======================
Corner  DNL, LSB     Missing codes  INL, LSB     Sample of the worst INL
======  ===========  =============  ===========  ======================
tt      0.066        0              0.625        4
ss      0.066        0              0.70         4
ff      0.068        0              0.68         1
======  ===========  =============  ===========  ======================

DNL stays near 1/16 LSB, the step of the sweep, in every sample, because the
code width is set by the units' own weights and the comparator's offset
moves slowly across the range. INL misses the specification's 0.5 LSB
stretch limit in four of the fifteen samples. It follows the comparator's
offset against common mode, because the ramp meets the hold node near the
input level, so the offset's change across the range, where the PMOS and
NMOS pairs hand over, bows the transfer. In sample 4 at tt the offset read
3.42 mV at 0.05 V, 0.49 mV at 0.6 V and 2.05 mV at 1.1 V, a bow of
about 0.65 LSB, and the INL read 0.625 LSB.

7. Settling and wake-up
=======================

The plot below shows the ramp on the extracted array at the typical corner
around a coarse row step (240 to 256 units), the 31-unit step-back and a
fine step, with the strobe 10 ns after each edge and a band of 0.25 LSB
about the settled value (``make plots``, bench ramp_step_plot of
benches/array_plots.toml). The steps settle to 0.25 LSB in 3.32 ns, 2.37 ns
and 2.32 ns from their unit lines' edges.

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

The supply power at the typical corner, 1 MS/s and a full-scale input
(the second of two frames back to back, bench power, whole converter with
the extracted array) is listed in the table below. The figures come from
run F.

=================================  ==========  ==========================
Supply                             Power       Budget
=================================  ==========  ==========================
vdda, comparator and sampler       11.79 uW    12 uW comparator, 2 uW
                                               sampler and reset drivers
vref, ramp array                   4.57 uW     4 uW
Analog and reference, in all       16.36 uW    40 uW (specification)
=================================  ==========  ==========================

Nearly all of vdda is the comparator, which stops both of its stages once
its latch has decided and makes 29 decisions in a full-scale frame
(document *kerbstep comparator power and speed attempts*). The array draws
from VREF the charge of its units, their bottom plates and the coupling
between lanes that rise at different steps (document *kerbstep ramp array
VREF power attempts*). The figure of merit is 64 fJ a conversion step,
16.36 uW over 2^8 steps at 1 MS/s, taken with the nominal 8 bits because
no SNDR is measured.

The logic supply is not a row of the specification. In the power bench
the controller runs through d_cosim and draws no current, so the 7.26 uW
that the bench reads on vddd are the kit buffers of the clocks and the
XSPICE bridges, not the routed controller. In power-down the macro draws
the figure of the row powerdown_current in section 5, with the routed
controller as kit-cell transistors.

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
lane under a metal 3 VSS shield down to its inverter in the driver row. The units of each column in rows 0 to 14, with one unit of column 15, form one row of the thermometer and array row 15 is the last, so the lanes that share a column gap rise at the same coarse step and draw no charge from each other.
The VREF decoupling (25 pF of MOS capacitors) sits under the unit lines and
reaches the drivers through metal resistors, so that the capacitance-only
extraction keeps the rail between them. The array is 189.6 um by 108.6 um.
The picture below is generated from the GDS by ``make plots``.

.. image:: ramp_array_layout.png

The controller is placed and routed by the kit's stock OpenROAD flow on
sky130hd (``make flow``) on a 154 um square die at 30 % utilisation.

11. Verification
================

The converter is signed off by ``signoff run`` on two configurations,
each run by ``.ci/run`` at the tt, ss and ff corners of the specification.
signoff/kerbstep.toml holds every row of the specification and the
project's own rows, with the drawn array as its capacitance-only
extraction, and signoff/ramp_array.toml holds the drawn array alone with
DRC, LVS, extraction and its settling row. The benches are listed in the
table below.

======================  ======================================================
Bench                   What it runs
======================  ======================================================
comparator_offset       The comparator alone, 20 mismatch samples at three
                        common modes
comparator_kick         Kick residual and decision time at 0.1 LSB
ramp_step               Coarse step, step-back and fine step on the array
sampler                 On-resistance, acquisition, pedestal and droop
unit_map                Every unit line to its unit in the whole converter
conversion              Whole converter, cosimulated controller: endpoints,
                        wake-up frames and fixed inputs
fast_conversion         Whole converter at 100 MHz
power, powerdown        Supply currents of the whole converter; powerdown
                        runs the routed controller as kit-cell transistors
linearity               Block runs at the corner and seed, then the model
                        over a sweep at 1/16 LSB
model_check             Fixed inputs on the transistors and in the model
logic_bench             The controller's RTL around the model, self-checking
logic_reset             The controller's RTL in Icarus, four-state, after
                        reset with pd and start in each state
flow                    The controller through the stock OpenROAD flow
======================  ======================================================

Five faults, each a slip that a designer could make, are planted by
patches that sign-off applies to a copy of the project, and each must fail
the row listed in the table below.

===============================  ===========================================  ======================
Patch                            Slip                                         Caught by
===============================  ===========================================  ======================
sampler_wide_switch              Sampler switch drawn wide in lvt             sampler_pedestal
unit_row_bit_order               Unit lines mirrored within each row          unit_map
step_back_one_row_short          Coarse trip steps back one row only          logic_bench
comparator_small_tail_cap        PMOS stage's tail capacitor drawn small      missing_codes_nominal
array_top_plate_open             One unit's top-plate link left out           LVS
===============================  ===========================================  ======================

Run F ended SIGNOFF PASS for the drawn array and SIGNOFF OPEN for the
converter, whose only failing item was the ramp-node parasitic, in the
pending list. Every planted fault was caught by its row. The model check
matched the transistors' codes at every corner with nominal devices, and
within one code in the mismatch samples (ss, sample 1). The figures that
remain open, each with its best figure and its reason, are those of
signoff/pending, which CI prints.
