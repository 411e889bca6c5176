.. ----------------------------------------------------------------------------
.. comparator_power_attempts.rst  comparator energy and decision time attempts
.. ----------------------------------------------------------------------------

============================================
kerbstep comparator power and speed attempts
============================================

1. Targets and result
=====================

The comparator is budgeted at 12 uW at tt, 1 MS/s and a full-scale input,
which is 375 fJ a decision at 32 decisions a frame, and at 6.5 ns from clock
edge to output for a decision at 0.1 LSB overdrive at ss. The comparator
used in run D of the README misses both. The analog supply draws 15.7 uW at tt,
and at the crossing of ss transistors with low R and C the comparator
decides at vcm 0.6 V in 6.97 ns (6.28 ns at ss). The power figure is the
energy of a decision times the decisions of a frame times 1 MHz, so
sections 2 to 4 take these three factors in turn, and sections 5 to 7
record three designs.

Attempt 1 (lighter nodes and a wider NMOS tail) met the decision time but
drew 14.98 uW. Attempt 2 added an early stop of both stages and met both
figures, 6.09 ns at ss and 6.00 ns at the crossing, and 11.79 uW at tt,
with every block row and the converter at ff clean. It is the comparator
now kept. Attempt 3, a smaller tail capacitor on top of attempt 2, failed
on the offset at ff near 0 V (22.5 mV).

The commands behind the figures are listed in the table below. Each
``signoff sim`` run was made on the worktree with the attempt's netlist in
place of the comparator, one ngspice run at a time (``-j 1``).

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Command
   * - Energy a decision
     - ``signoff sim signoff/kerbstep.toml comparator_energy --corner tt --at vcm=0.05,0.6,1.1``
       (1 mV overdrive, output toggling)
   * - Offset, 3 sigma of 20 samples
     - ``signoff sim signoff/kerbstep.toml comparator_offset --corner tt,ss,ff``
   * - Decision time and kick residual
     - ``signoff sim benches/crossings.toml comparator_kick --corner ss,ss_low_rc``
   * - Whole converter at ff
     - ``signoff sim signoff/kerbstep.toml conversion --corner ff``
   * - Analog supply at 1 MS/s
     - ``signoff sim signoff/kerbstep.toml power --corner tt`` (figure vdda_uw)

The energy by node group comes from working copies of two decks, in which
the comparator's vdda is split into one 0 V source a group of devices,
counting each PMOS body with its device. The groups are listed in the table
below.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Group
     - Devices
   * - Clock
     - Clock inverter (xck1)
   * - nd
     - Precharge of nd_p and nd_n (xn4, xn5)
   * - ntail
     - Precharge of the NMOS common source (xn6)
   * - Tail capacitor
     - Recharge of the PMOS stage's tail capacitor (xp3, xp4)
   * - Latch
     - Latch inputs and pull-ups (xl1 to xl4)
   * - Output
     - Set-reset latch and output buffer (xs1, xs2, xs5, xs6, xo1)
   * - Stop
     - Early-stop gate of attempts 2 and 3

2. Where a decision's energy goes
=================================

The comparator_energy deck at tt, with its comparator split into the groups
above, gives the energies in the table below (fJ a decision, 1 mV of
overdrive). The totals are those of the bench itself.

.. list-table::
   :header-rows: 1

   * - Group
     - vcm 0.05 V
     - vcm 0.6 V
     - vcm 1.1 V
   * - Clock
     - 32
     - 34
     - 36
   * - nd
     - 144
     - 181
     - 198
   * - ntail
     - 56
     - 74
     - 108
   * - Tail capacitor
     - 340
     - 225
     - 82
   * - Latch
     - 76
     - 87
     - 90
   * - Output
     - 36
     - 35
     - 36
   * - Total
     - 684
     - 637
     - 550

Every decision discharges nd_p and nd_n to ground and the NMOS common
source from vdda to ground, and the next reset charges them again, so the
NMOS stage takes 200 to 306 fJ whatever the input. The inversion charge of
the NMOS pair is part of it, which is why it grows with the common mode.
The PMOS stage's tail capacitor (295 fF) falls to about the lower input
plus a threshold, so it takes 82 fJ at 1.1 V and 340 fJ at 0.05 V. The
latch, clock inverter and output take a further 144 to 162 fJ together.

The converter itself was measured in a working copy of the power deck at
tt, with the comparator split in the same way and comp_clk, ramp, hold and
the comparator output recorded over the measured frame (input at
p = 250). The power of each group is listed in the table below.

.. list-table::
   :header-rows: 1

   * - Group
     - Power (uW)
     - Share of the comparator
   * - Clock
     - 1.02
     - 7 %
   * - nd
     - 5.15
     - 33 %
   * - ntail
     - 3.12
     - 20 %
   * - Tail capacitor
     - 3.83
     - 25 %
   * - Latch
     - 2.32
     - 15 %
   * - Output
     - 0.14
     - 1 %
   * - Comparator
     - 15.58
     - 

The comparator draws 15.58 uW of the 15.68 uW of vdda. Its decisions cost
502 fJ to 610 fJ each, 534 fJ on average. The first coarse decisions, with
the ramp near 0 V, cost most, because the tail capacitor then falls
furthest. The fine decisions near 1.1 V cost about 506 fJ.

3. Decisions a frame
====================

comp_clk is the system clock's low half gated by comp_en, and comp_en
follows the search: it rises for e13 and falls at the edge that acts on the
deciding trip (phase Found) or after e45. No decision is made after the
result is known. With the input at p = 250 the frame makes 29 decisions:
17 coarse strobes (e13 to e29) and 12 fine ones (e30 to e41). Two of them
are never used. The strobe in cycle e29 repeats level 256, because the last
row is already up when its trip is captured, and the strobe in cycle e41
follows the fine trip. Skipping them would need the captured decision in the
comparator clock's gate, a change of the controller, so it was not made.

At 29 decisions the 12 uW budget allows 414 fJ a decision, and at 32
decisions 375 fJ. The comparator of run D takes 534 fJ in the converter,
29 % above the first figure.

4. Floor set by the offset target
=================================

The offset target of 10 mV at 3 sigma (the design plan, section 4.3) sets
the input pairs' area. The NMOS pair works alone near 1.1 V, where its
8 um2 gave 10.4 to 11.6 mV in run D of the README. Offset scales as one
over the square root of the area, and 14 um2 gave 8.1 to 9.4 mV in the
document *kerbstep comparator offset attempts* (attempt 1), so the target
needs about 11 um2 for each NMOS device. The PMOS pair sets the offset near
0 V, and 30 um2 already misses the target at ff (12.4 mV).

The comparator_energy deck was run with the NMOS pair at 4, 8 and 11 um2
and the PMOS pair at 15 um2, all else kept, and gave the energies in the
table below (fJ a decision, tt, 1 mV).

.. list-table::
   :header-rows: 1

   * - Input pairs
     - vcm 0.05 V
     - vcm 0.6 V
     - vcm 1.1 V
   * - NMOS 4 um2, PMOS 30 um2
     - 646
     - 570
     - 421
   * - NMOS 8 um2, PMOS 30 um2 (run D)
     - 684
     - 637
     - 550
   * - NMOS 11 um2, PMOS 30 um2
     - 712
     - 688
     - 642
   * - NMOS 8 um2, PMOS 15 um2
     - 653
     - 610
     - 533

The NMOS stage's energy grows by about 28 fJ for each um2 of each device at
1.1 V, and the PMOS pair's area moves the energy by only 1 to 2 fJ a um2,
because its tail capacitor sets the charge. At the 11 um2 that the target
needs, the NMOS stage alone took 386 fJ at 1.1 V, because nd_p, nd_n and
the common source discharge fully. That is more than the whole 375 fJ
budget. A comparator that meets both the offset target and the power
budget must therefore stop its first stage once it has decided, as
attempts 2 and 3 do. With the specification's 15 mV instead,
the NMOS pair could shrink to about 5 um2, which leaves no margin for a
20-sample estimate.

5. Attempt 1: lighter nodes and a wider NMOS tail
=================================================

The NMOS pair kept its 8/1 um devices but was drawn as two fingers with a
shared drain, which halves the drain junction on nd_p and nd_n. The
precharge devices xn4, xn5 and xn6 went from 1 um to 0.42 um wide. The
latch inputs xl1 and xl2 and the cross-coupled PMOS xl3 and xl4 went from
2 um to 1 um, the latch pull-downs xl5 and xl6 from 1 um to 0.5 um and the
latch resets xl7 and xl8 from 0.5 um to 0.42 um. The NMOS tail xn3 went
from 1 um to 1.5 um wide at 2 um long.

The lighter nodes alone brought the decision at ss_low_rc and vcm 0.6 V from
6.94 ns to 6.46 ns in a reduced copy of the comparator_kick deck (the timed
comparator alone with a second one loading the clock, which reads
6.94 ns and 6.26 ns for the comparator of run D against the bench's 6.97 ns and
6.28 ns). Both input pairs work in weak inversion there, the tail is in
triode with the common source near 10 mV, and the tail alone sets how fast
nd_p and nd_n fall. A pair of 11.2/0.72 um at the same area gained only
0.09 ns, while the 1.5 um tail gained 0.89 ns. Its energy at tt is given in
the table below (fJ a decision, 1 mV).

.. list-table::
   :header-rows: 1

   * - Design
     - vcm 0.05 V
     - vcm 0.6 V
     - vcm 1.1 V
   * - Run D
     - 684
     - 637
     - 550
   * - Attempt 1
     - 642
     - 585
     - 533

The offset of attempt 1 is listed in the table below (mV, 3 sigma).

.. list-table::
   :header-rows: 1

   * - Corner
     - vcm 0.05 V
     - vcm 0.6 V
     - vcm 1.1 V
   * - tt
     - 7.35
     - 7.93
     - 10.87
   * - ss
     - 7.74
     - 11.75
     - 12.12
   * - ff
     - 12.74
     - 6.99
     - 12.21

The wider tail costs gain at the top of the range, so the offset at
vcm 1.1 V rose to 12.1 to 12.2 mV at ss and ff, and at ss and 0.6 V to
11.75 mV. All of it lies inside the specification's 15 mV. The decision
times and kick residuals are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Corner
     - vcm (V)
     - Decision (ns)
     - Kick residual (LSB)
   * - ss
     - 0.05
     - 4.00
     - 0.0000009
   * - ss
     - 0.6
     - 5.67
     - 0.000004
   * - ss
     - 1.1
     - 3.51
     - 0
   * - ss_low_rc
     - 0.05
     - 4.12
     - 0.000004
   * - ss_low_rc
     - 0.6
     - 5.53
     - 0.000003
   * - ss_low_rc
     - 1.1
     - 3.49
     - 0.000007

Attempt 1 met every block figure, and in the whole converter at ff it
converted every fixed input and both wake-up frames into their bins
(error 0 LSB, code changes in power-down 0, compare margin 7.61 ns). The
frame at 6.68 mV converted to code 1, and the transition into code 1 lay
between 3.63 mV and 4.14 mV (placed at 3.88 mV), within the spread of
the comparator of run D (document *kerbstep comparator offset attempts*,
section 1). The analog supply drew 14.98 uW at tt (analog and
reference power 21.13 uW), 0.70 uW less than with the comparator of run D and still
2.98 uW over the budget. Attempt 1 meets the decision time but not the
power budget.

6. Attempt 2: early stop of both stages
=======================================

Attempt 1 was given an early stop. A NOR of the two latch nodes and an
inverter, all of 0.42 um devices, drive two switches in series with the
tails: a 2/0.15 um NMOS below xn3 and a 2/0.15 um PMOS between xp3 and the
tail capacitor. Once either latch node has risen, both stages are cut from
their tails, so the losing side of nd_p and nd_n and the tail capacitor
keep part of their charge. The steps and their reasons are listed below.

Size of the stop gate
   The gate of the offset attempts (document *kerbstep comparator offset
   attempts*, attempt 1), with 4 um switches and 1 um gates, drew
   1.4 uW of its own in the converter (49 fJ a decision, charging the
   switch gates at every decision and reset), and the converter drew
   13.16 uW. With 0.42 um gates and 2 um switches it drew 11.80 uW.

Decision at ss
   With the gate of the offset attempts the decision at ss_low_rc and
   0.6 V took 6.19 ns in the reduced deck, against 5.57 ns for attempt 1,
   and with a 1 um NMOS switch and 0.42 um gates 6.31 ns (11.65 uW). The
   switch adds resistance under the tail and the NOR loads the latch nodes.
   A 2 um switch and NOR inputs 0.15 um long brought it to 5.96 ns. A 2 um
   tail with the 1 um switch gave 5.92 ns but 12.31 uW, because the stages
   then discharged further before the stop.

Where the stop acts
   At 0.1 LSB overdrive the NOR falls only after a latch node has passed
   half the supply, when nd_p and nd_n have fallen to about 0.3 V, so the
   stop saves little in the energy bench at 1 mV. In the converter most
   decisions have an overdrive of millivolts to hundreds of millivolts and
   decide early, and there the stop saves most.

The power figures of the converter above come from the working copy of the
power deck at tt. The energy of attempt 2 is given in the table below
(fJ a decision, 1 mV).

.. list-table::
   :header-rows: 1

   * - Design
     - vcm 0.05 V
     - vcm 0.6 V
     - vcm 1.1 V
   * - Attempt 1
     - 642
     - 585
     - 533
   * - Attempt 2
     - 560
     - 566
     - 429

The offset of attempt 2 is listed in the table below (mV, 3 sigma).

.. list-table::
   :header-rows: 1

   * - Corner
     - vcm 0.05 V
     - vcm 0.6 V
     - vcm 1.1 V
   * - tt
     - 7.69
     - 10.13
     - 10.92
   * - ss
     - 7.74
     - 11.47
     - 12.15
   * - ff
     - 11.39
     - 9.29
     - 12.26

The decision times and kick residuals are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Corner
     - vcm (V)
     - Decision (ns)
     - Kick residual (LSB)
   * - ss
     - 0.05
     - 4.68
     - 0.00007
   * - ss
     - 0.6
     - 6.09
     - 0.00001
   * - ss
     - 1.1
     - 3.94
     - 0.00002
   * - ss_low_rc
     - 0.05
     - 4.78
     - 0.00004
   * - ss_low_rc
     - 0.6
     - 6.00
     - 0.000007
   * - ss_low_rc
     - 1.1
     - 3.99
     - 0.00002

The kick residual rose to 7e-5 LSB, because the stopped stages return a
charge that depends on the decision, and stays far inside the 0.01 LSB row.

In the whole converter at ff attempt 2 converted every fixed input and both
wake-up frames into their bins (error 0 LSB, code changes in power-down 0,
compare margin 7.22 ns). The frame at 6.68 mV converted to code 1, and the
transition into code 1 lay between 3.64 mV and 4.14 mV (placed at
3.89 mV), as with attempt 1. The analog supply drew 11.79 uW at tt
(analog and reference power 17.95 uW), within the 12 uW budget. Attempt 2
meets every figure and every row it was run against, and it is the
comparator now kept.

7. Attempt 3: smaller tail capacitor and reset devices
======================================================

Attempt 2 leaves 0.21 uW of margin on the power budget, so attempt 3
drew the tail capacitor 10 um square (about 205 fF) instead of 12 um, and
the PMOS stage's reset devices xp5, xp6 and xp7, which load clk_b, 0.42 um
wide instead of 1 um. Its kick bench, converter and power runs were not made. Its energy at tt was 519, 530 and 415 fJ a
decision at vcm 0.05, 0.6 and 1.1 V, 41, 36 and 14 fJ below attempt 2. In
the reduced decision deck it decided in 5.96 ns at ss_low_rc and 0.6 V,
4.90 ns at 0.05 V and 6.03 ns at ss and 0.6 V.

The offset of attempt 3 is listed in the table below (mV, 3 sigma).

.. list-table::
   :header-rows: 1

   * - Corner
     - vcm 0.05 V
     - vcm 0.6 V
     - vcm 1.1 V
   * - tt
     - 7.67
     - 10.96
     - 10.96
   * - ss
     - 7.73
     - 11.11
     - 12.00
   * - ff
     - 22.51
     - 10.79
     - 12.16

At ff and vcm 0.05 V the offset reached 22.5 mV, over the specification's
15 mV, with two of the 20 samples outside it. The smaller capacitor gives
the PMOS pair, which alone decides near 0 V, less charge before it stops,
as in the planted fault of a 4 um capacitor. Attempt 3 failed on the offset
and was not run further.

8. What the attempts leave
==========================

The decision time is set at ss near mid-range by the NMOS tail, which is in
triode there, and a 1.5 um tail meets the 6.5 ns with about 0.4 ns of
margin at the crossing. The energy is set by the full discharge of the
first stages, whose NMOS part grows with the pair's area, so the power
budget is met only with the early stop. The stop costs about 0.45 ns of
decision time at ss. The offset
target of 10 mV stays missed at vcm 1.1 V and at ff near 0 V, as before,
inside the specification's 15 mV, and a larger NMOS pair for that target
would take back much of the energy that the stop saves. The two strobes a
frame that the controller never uses (section 3) remain a further 7 % of
the comparator's power.

