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

Every figure in this document comes from the schematic (transistors with
junction areas and estimated wire loads), with the comparator as it stands
after its offset was brought within the 10 mV design target. Each run is
one ``signoff sim`` call of the form

::

    signoff sim benches/crossings.toml BENCH --corner CORNER -j 2 --out /tmp/comparator_runs/x_BENCH_CORNER

with BENCH and CORNER as named in each section.

2. Comparator offset
====================

The bench is comparator_offset, with 20 fixed-seed mismatch samples at each
of vcm 0.05, 0.6 and 1.1 V. The figure is the larger magnitude of the mean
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
     - 8.10
     - 8.20
     - 8.29
     - met
     - met
   * - ff_low_supply
     - 11.07
     - 10.25
     - 9.35
     - met
     - missed at 0.05 and 0.6 V
   * - ff_cold
     - 6.89
     - 5.93
     - 7.97
     - met
     - met
   * - ss_low_rc
     - 8.16
     - 8.07
     - 8.31
     - met
     - met
   * - ff_high_rc
     - 8.91
     - 5.95
     - 9.32
     - met
     - met
   * - sf
     - 8.26
     - 8.75
     - 8.36
     - met
     - met
   * - fs
     - 10.17
     - 5.74
     - 8.32
     - met
     - missed at 0.05 V

The specification's limit holds at every crossing. The design target is
missed at ff_low_supply near 0 V and near mid-range, and at fs near 0 V.
Near 0 V at both, the fast PMOS stage reaches the crossover gates with
little gain, so the crossover devices and the latch inputs add to the PMOS
pair's own mismatch. Near mid-range at ff_low_supply the NMOS pair works
alone. The comparator is not changed for these, because the target is set
for the sign-off corners, where it holds (9.36 mV at most, at ff and
1.1 V).

3. Sampler
==========

The bench is sampler. Its four figures are held by the project's own rows,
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
     - 2.70
     - 0.00004
     - 0.0073
     - 0.0003
     - met
   * - ff_low_supply
     - 2.63
     - 0.0003
     - 0.020
     - 0.0024
     - met
   * - ff_cold
     - 1.48
     - 0.00004
     - 0.035
     - 0.0005
     - met
   * - ss_low_rc
     - 2.83
     - 0.00004
     - 0.010
     - 0.0004
     - met
   * - ff_high_rc
     - 2.11
     - 0.0003
     - 0.019
     - 0.0014
     - met
   * - sf
     - 2.06
     - 0.00004
     - 0.026
     - 0.0004
     - met
   * - fs
     - 2.55
     - 0.00005
     - 0.018
     - 0.0003
     - met

The sampler holds all four rows at every crossing. The largest pedestal
spread, 0.035 LSB, is at ff_cold, which also has the lowest on-resistance.

4. Comparator decision and kick
===============================

The bench is comparator_kick, run at two crossings: slow transistors with
low capacitors, and fast transistors at the cold end. It prints the decision time at 0.1 LSB
overdrive (project row comparator_decide, at most 6.5 ns) and the
differential kick residual a decision (project row comparator_kick, at most
0.01 LSB). The figures are given in the table below.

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
     - 6.17
     - 0.00002
     - met
   * - ss_low_rc
     - 0.6
     - 5.89
     - 0.000002
     - met
   * - ss_low_rc
     - 1.1
     - 3.23
     - below resolution (printed as 0)
     - met
   * - ff_cold
     - 0.05
     - 2.42
     - 0.00002
     - met
   * - ff_cold
     - 0.6
     - 2.86
     - 0.00006
     - met
   * - ff_cold
     - 1.1
     - 1.30
     - 0.000007
     - met

Both rows hold. The decision near 0 V at ss_low_rc is the slowest of all
the comparator_kick runs made, 0.33 ns inside its limit (5.33 ns at ss).
Near 0 V the PMOS stage runs on the charge of its tail capacitor alone, and
low capacitors leave it about a third less charge than at ss.

5. Ramp array and whole converter
=================================

The ramp array's bench (ramp_step) and the whole-converter benches have not
been run at these crossings yet. Their results will be added in this
section.
