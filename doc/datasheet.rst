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

LINEARITY

7. Settling and wake-up
=======================

SETTLING

8. Power
========

POWER

9. Noise
========

NOISE

10. Layout
==========

LAYOUT

11. Verification
================

VERIFICATION
