.. ----------------------------------------------------------------------------
.. comparator_offset_attempts.rst  attempts at the comparator's offset target
.. ----------------------------------------------------------------------------

===================================
kerbstep comparator offset attempts
===================================

1. Target and result
====================

The comparator is designed to 10 mV of input-referred offset at 3 sigma at
every common mode and sign-off corner, against the specification's 15 mV, so
that a 20-sample estimate does not fail on its seeds. The comparator as
kept misses that target near 0 V at ff and at vcm 1.1 V (figures in the
README, section 2), inside the specification's limit. Each design below met
the target on the comparator's own bench, but moved the whole converter's
decisions near 0 V at ff, so none was kept, and the target stays in the
pending list with the kept comparator's figure.

Every offset figure below comes from ``signoff sim signoff/kerbstep.toml
comparator_offset --corner tt,ss,ff`` (20 fixed-seed samples at vcm 0.05,
0.6 and 1.1 V, schematic). The converter runs are ``signoff sim
signoff/kerbstep.toml conversion --corner ff`` and ``signoff sim
benches/crossings.toml conversion --corner ff_low_supply`` (fast, 1.62 V,
105 C), on the extracted array. Levels are input voltages in mV, and p is a
position on the converter's own endpoint line.

The kept comparator converts the first frame at 6.68 mV (p = 1.5) to code 1
at both corners, and the wake-up frames into their own bins. Its transition
into code 1 at ff also moves with the frames before it, but by about 1 mV:
it lay between 3.12 mV and 3.62 mV in one run of the conversion deck and
between 4.12 mV and 4.62 mV in run D of the README, whose trials came in
another order. At ff, 1.62 V, 105 C it lay between 3.71 mV and 4.21 mV.

2. Attempt 1: larger NMOS pair and crossover, early stop
========================================================

The NMOS pair went from 8/1 um to 16/0.875 um in two fingers with a shared
drain (14 um2), the PMOS pair from 12/2.5 to 12/2.167 in two fingers
(26 um2), and the crossover devices from 3/1 to 4/1.5 in two fingers. The
NMOS tail went from 1 to 1.5 um wide, the latch pull-downs and the
set-reset inputs became lvt, the tail capacitor went from 295 fF to 167 fF,
the NMOS common source was precharged through an NMOS to a threshold below
vdda, and a NOR of the latch nodes cut both stages from their tails once
the latch had decided. The steps and their reasons are listed below.

Offset at vcm 1.1 V
   The NMOS pair works alone there, and at 8 um2 its own mismatch gave most
   of the 10.4 to 11.6 mV. Each um2 of that pair adds about 1.5 fF to the
   ramp node at ss at the top of the range, so the PMOS pair gave up 4 um2.
   The offset at 1.1 V read 8.1 to 9.4 mV, and the ramp parasitic 110.9 fF
   at ss on the schematic array (bench ramp_step).

Crossover and reset mismatch at ff near 0 V
   When the tail switch closes, the PMOS pair draws part of its channel
   charge from pd_p and pd_n, which dip 0.6 V below ground and turn the
   reset devices xp5 and xp6 on. The stage reaches the crossover gates with
   a gain of about 1.5, so the crossover devices, xp5, xp6 and the latch
   inputs added as much as the pair's own mismatch. At 6 um2 the crossover
   devices held the dip to 0.45 V, and the offset read 9.05 mV.

Slow decisions at ss near mid-range
   With the larger devices the decision at 0.1 LSB took 7 to 8 ns at ss,
   vcm 0.6 V. Both stages work in weak inversion there, and the triode drop
   of the 1 um tail cut the pair's current several times over. The wider
   tail, a W/L of 18 and the lvt latch devices brought it to 6.01 ns (bench
   comparator_kick).

Energy of the larger devices
   The larger devices raised a decision's energy at tt by up to a third. The
   early stop, the smaller tail capacitor and the NMOS precharge brought it
   to 605 fJ with 1 mV of overdrive and 547 fJ with 200 mV, averaged over
   the three common modes, against 624 fJ and 619 fJ (bench
   comparator_energy, tt). Devices of the stop gate that are off in reset
   are 0.25 um long, because at 0.15 um they added about 0.1 uA at ff,
   105 C.

The figures of attempt 1 are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset at 0.05 V (mV)
     - At 0.6 V (mV)
     - At 1.1 V (mV)
   * - tt
     - 7.80
     - 7.71
     - 8.12
   * - ss
     - 8.10
     - 8.20
     - 8.29
   * - ff
     - 9.05
     - 6.65
     - 9.36

The kick residual was at most 6.4e-5 LSB and the decision at most 6.01 ns.
In the converter at ff the frame at 6.68 mV converted to code 2, and the
transition into code 1 lay between 6.13 mV (code 0) and 6.63 mV (code 2),
so code 1 was narrower than 0.11 LSB. At ff, 1.62 V, 105 C the frame at
6.68 mV converted to 0 while 4.69 mV converted to 2, and code 1 was again
narrower than 0.11 LSB.

3. Attempt 2: the NMOS common source precharged to vdda
=======================================================

The precharge through an NMOS leaves the common source a threshold below
vdda, where it settles slowly, so attempt 1 was run again with the PMOS
precharge to vdda of the kept comparator. The offset read 9.35 mV at most
(ff, 1.1 V). At ff the frame at 6.68 mV still converted to 2, with the
transition into code 1 between 3.62 mV and 4.12 mV. At ff, 1.62 V, 105 C
the transition into code 1 fell to between 0.69 mV and 1.19 mV, 0.6 LSB
below the estimate from the strobe difference and 0.7 LSB below that of
the kept comparator.

4. Attempt 3: the new sizes without the early stop
==================================================

Attempt 2 was run again without the stop gate and with the tail capacitor
back at 295 fF, which keeps only the new device sizes. The offset read
9.44 mV at most (ff, 1.1 V), the decision 6.08 ns at ss (vcm 0.6 V) and
the kick residual 7e-6 LSB at ss. At ff the frame at 6.68 mV converted to 1
and the transition into code 1 lay between 4.61 mV and 5.11 mV, 0.3 LSB
above its estimate. At ff, 1.62 V, 105 C the frame at 6.68 mV converted to
0 while 4.19 mV converted to 2, and the wake-up frames converted to 128 and
144, 0.5 LSB and 0.25 LSB outside their bins.

5. What the attempts leave
==========================

In all three attempts the larger input devices give the offset margin, and
in all three the first decisions of a frame near 0 V at ff move by up to
3 mV, in a direction that depends on the frames before. The comparator's
own bench strobes at a steady input and sees none of this. The cause was
not isolated further, and no row of the specification depends on the 10 mV
target, which the kept comparator misses inside the 15 mV limit.
