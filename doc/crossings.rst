.. ----------------------------------------------------------------------------
.. crossings.rst  block benches at the crossings of the ranges
.. ----------------------------------------------------------------------------

==================
kerbstep crossings
==================

1. Crossing set
===============

The sign-off corners move process, supply, temperature and passives
together: ss is slow, 1.62 V, -40 C with high resistors and capacitors, and
ff is fast, 1.98 V, 105 C with low ones. The crossing set breaks those
pairings where the specification's ranges allow it. Fast transistors meet
the low supply, and the cold end. Slow transistors meet low passives, and
fast transistors meet high ones. The skewed processes sf and fs run at the
typical supply and temperature. Each block's shortest bench runs once at
each crossing, outside CI, from a configuration that includes the sign-off
configuration and adds only these corners. VREF is 1.2 V at every corner.

The figures of sections 2 to 5 were made before the comparator's early
stop and the array's column-ordered thermometer, and were not run again
with them, except the comparator's decision at ss_low_rc in section 4.

The corners are listed in the table below. The ss corner is the sign-off
corner itself, run again under the same command for comparison.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 14 18 18

   * - Corner
     - Process
     - Supply (V)
     - Temp (C)
     - Resistors
     - Capacitors
   * - ss
     - ss
     - 1.62
     - -40
     - high
     - high
   * - ff_low_supply
     - ff
     - 1.62
     - 105
     - low
     - low
   * - ff_cold
     - ff
     - 1.98
     - -40
     - low
     - low
   * - ss_low_rc
     - ss
     - 1.62
     - -40
     - low
     - low
   * - ff_high_rc
     - ff
     - 1.98
     - 105
     - high
     - high
   * - sf
     - sf
     - 1.8
     - 25
     - nominal
     - nominal
   * - fs
     - fs
     - 1.8
     - 25
     - nominal
     - nominal

Every figure in sections 2 to 4 comes from the schematic (transistors with
junction areas and estimated wire loads), with the comparator as kept (the
document *kerbstep comparator offset attempts* gives the designs that were
not). Section 5 simulates the extracted array. Each section gives its
command.

2. Comparator offset
====================

The bench is comparator_offset, with 20 fixed-seed mismatch samples at each
of vcm 0.05, 0.6 and 1.1 V, run as ``signoff sim benches/crossings.toml
comparator_offset --corner ss,ff_low_supply,ff_cold,ss_low_rc,ff_high_rc,sf,fs
-j 4 --out /tmp/runs/xo_off``. The figure is the larger magnitude of the mean
plus or minus 3 sigma, as the specification's row judges it. The table below
gives it at every crossing, against the specification's 15 mV and the
design's own target of 10 mV.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 14 16 20

   * - Corner
     - 0.05 V (mV)
     - 0.6 V (mV)
     - 1.1 V (mV)
     - 15 mV limit
     - 10 mV target
   * - ss
     - 7.60
     - 6.82
     - 10.54
     - met
     - missed at 1.1 V
   * - ff_low_supply
     - 13.45
     - 7.81
     - 11.68
     - met
     - missed at 0.05 V and 1.1 V
   * - ff_cold
     - 6.34
     - 5.18
     - 10.25
     - met
     - missed at 1.1 V
   * - ss_low_rc
     - 7.61
     - 9.16
     - 10.54
     - met
     - missed at 1.1 V
   * - ff_high_rc
     - 12.37
     - 6.50
     - 11.54
     - met
     - missed at 0.05 V and 1.1 V
   * - sf
     - 7.42
     - 6.96
     - 10.47
     - met
     - missed at 1.1 V
   * - fs
     - 12.07
     - 5.32
     - 10.75
     - met
     - missed at 0.05 V and 1.1 V

The specification's limit holds at every crossing, with 13.45 mV at most
(ff_low_supply, 0.05 V). The design target is missed at 1.1 V everywhere,
where the NMOS pair works alone, and near 0 V with fast PMOS devices
(ff_low_supply, ff_high_rc and fs), where the PMOS stage reaches the
crossover gates with little gain, as it is at the sign-off corners. The
designs that met the target, and why none was kept, are given in the
document *kerbstep comparator offset attempts*.

3. Sampler
==========

The bench is sampler, with the hold node's wiring estimate that follows the
extracted ramp, run as ``signoff sim benches/crossings.toml sampler --corner
ss,ff_low_supply,ff_cold,ss_low_rc,ff_high_rc,sf,fs -j 6 --out
/tmp/runs/xo_sampler``. Its four figures are held by the project's own rows,
whose limits are given in the header of the table below.

.. list-table::
   :header-rows: 1
   :widths: 22 18 20 18 16 10

   * - Corner
     - On-resistance, max 12 kOhm
     - Acquisition error, max 0.25 LSB
     - Pedestal spread, max 0.1 LSB
     - Droop, max 0.5 LSB
     - Rows
   * - ss
     - 2.71
     - 0.00004
     - 0.0071
     - 0.0002
     - met
   * - ff_low_supply
     - 2.63
     - 0.0003
     - 0.018
     - 0.0021
     - met
   * - ff_cold
     - 1.48
     - 0.00004
     - 0.031
     - 0.0004
     - met
   * - ss_low_rc
     - 2.83
     - 0.00004
     - 0.0090
     - 0.0003
     - met
   * - ff_high_rc
     - 2.11
     - 0.0003
     - 0.017
     - 0.0012
     - met
   * - sf
     - 2.06
     - 0.00004
     - 0.024
     - 0.0003
     - met
   * - fs
     - 2.55
     - 0.00005
     - 0.016
     - 0.0003
     - met

The sampler holds all four rows at every crossing. The largest pedestal
spread, 0.031 LSB, is at ff_cold, which also has the lowest on-resistance.

4. Comparator decision and kick
===============================

The bench is comparator_kick, run at two crossings, slow transistors with
low capacitors and fast transistors at the cold end, as ``signoff sim
benches/crossings.toml comparator_kick --corner ss_low_rc,ff_cold -j 2 --out
/tmp/runs/xo_kick``. It prints the decision time at 0.1 LSB overdrive
(project row comparator_decide, at most 6.5 ns) and the differential kick
residual a decision (project row comparator_kick, at most 0.01 LSB). The
figures are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 22 14 22 26 16

   * - Corner
     - vcm (V)
     - Decision (ns)
     - Kick residual (LSB)
     - Rows
   * - ss_low_rc
     - 0.05
     - 4.09
     - 0.000002
     - met
   * - ss_low_rc
     - 0.6
     - 6.97
     - 0.000006
     - decision missed
   * - ss_low_rc
     - 1.1
     - 3.58
     - 0.000007
     - met
   * - ff_cold
     - 0.05
     - 1.85
     - 0.000004
     - met
   * - ff_cold
     - 0.6
     - 2.22
     - 0.00002
     - met
   * - ff_cold
     - 1.1
     - 1.39
     - 0.000007
     - met

The decision at 0.1 LSB overdrive misses its 6.5 ns budget at ss_low_rc,
vcm 0.6 V, with 6.97 ns. Near mid-range both input stages work in weak
inversion at ss, and low capacitors leave the PMOS stage's tail capacitor a
third less charge, so the stage adds little there. The case stands in the
pending list. The designs of the offset attempts decided faster there
(6.17 ns at most), but none of them was kept.

The figures above are those of the comparator before its early stop. The
comparator now kept decides there in 6.00 ns, within the budget, by
``signoff sim benches/crossings.toml comparator_kick --corner
ss,ss_low_rc`` (document *kerbstep comparator power and speed attempts*,
section 6). The ff_cold rows of this section were not run again with it.

5. Ramp array and whole converter
=================================

The ramp array's bench, ramp_step, ran on the extracted array at the
crossings that move its drivers and passives, with the command

::

    signoff sim benches/crossings.toml ramp_step --corner ss,ff_low_supply,ff_cold,ss_low_rc,ff_high_rc -j 2 --out /tmp/runs/xo_rs

Its figures are given in the table below. Settling is to 0.25 LSB (row
ramp_settle, at most 8 ns) and to 0.05 LSB (project row ramp_settle_tight,
at most 8 ns); the strobe error is held to 0.05 LSB, the parasitic to
118 fF and its voltage-dependent part to 12 fF.

.. list-table::
   :header-rows: 1

   * - Corner
     - Settle (ns)
     - Settle to 0.05 LSB (ns)
     - Strobe error (LSB)
     - Parasitic (fF)
     - Swing (fF)
   * - ss
     - 4.57
     - 5.53
     - 0.0010
     - 133.1
     - 5.93
   * - ff_low_supply
     - 2.93
     - 3.66
     - 0.0008
     - 121.4
     - 2.40
   * - ff_cold
     - 2.71
     - 3.30
     - 0.0012
     - 120.4
     - 1.39
   * - ss_low_rc
     - 4.28
     - 5.11
     - 0.0009
     - 128.2
     - 5.35
   * - ff_high_rc
     - 3.06
     - 3.79
     - 0.0007
     - 121.7
     - 0.74

Every row is met at every crossing but the ramp parasitic, which misses its
118 fF budget here as at the sign-off corners and stands in the pending list
with its three recorded drawings. The slowest step is at ss, so no crossing
is slower than the sign-off corners.

The whole converter ran once at ff, 1.62 V, 105 C, with the command

::

    signoff sim benches/crossings.toml conversion --corner ff_low_supply -j 1 --out /tmp/runs/old_conv_ffls

on the extracted array, with the controller cosimulated. Its codes are
listed in the table below, with each input's position on the converter's
own endpoint line.

.. list-table::
   :header-rows: 1

   * - Frame
     - Input (mV)
     - Position p
     - Code
     - Error (LSB)
   * - Locate, code 1
     - 6.680
     - 1.62
     - 1
     - 0
   * - Locate, code 255
     - 1103.88
     - 250.3
     - 250
     - 0
   * - Wake-up, mid-scale
     - 562.04
     - 127.5
     - 127
     - 0
   * - Wake-up, below a row boundary
     - 633.73
     - 143.75
     - 143
     - 0

The endpoint search took seven trials. The transition into code 1 lay at
3.96 mV and into code 255 at 1124.5 mV, an LSB of 4.412 mV (a gain of 0.941
of VREF). The code was held through both power-down pulses, and the
smallest time from a comparator output change to the next rising clock edge
was 6.12 ns. The rows convert, wakeup_mid and wakeup_row and the project
rows code_held and compare_margin hold there.
