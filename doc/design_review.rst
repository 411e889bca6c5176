.. ----------------------------------------------------------------------------
.. design_review.rst  faults found in the plan, their fixes and tests
.. ----------------------------------------------------------------------------

=======================
kerbstep design review
=======================

1. Result
=========

The plan was reviewed before design from the specification and the plan
alone, by reading and hand arithmetic. Each fault below was shown by a
concrete failing case, and the plan was changed. A second review later added
the cases C1 to C3, and a review of the first cut and of the plan for the
drawn array and the model added R1 to R9. No limit of the specification was
eased. The table gives each fault, its severity, the fix and the test or run
that covers it. Run F is the sign-off run of .ci/run recorded in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A 256-flop thermometer leaks about 4.6 uA at ff, 1.98 V, 105 C,
       against 5 uA for the whole macro; a d_cosim controller draws no
       current, so no bench could see it.
     - high
     - Row and unit thermometers (32 flops) with one a21oi decode gate a
       unit. The powerdown deck runs the controller's routed netlist as
       kit-cell transistors and sums vdda, vddd and vref with the clock
       stopped and running.
     - Row powerdown_current, bench powerdown (1.37 uA at ff in run F).
   * - DR2
     - ngspice's Verilator shim sets port bits with an int shift, so a
       269-bit output port reads wrong bits or does not compile; an input
       between the bridge thresholds is dropped.
     - high
     - The cosimulated wrapper has ports of at most 16 bits (one a row of
       units). Bridge thresholds are both at half the supply. A late
       decision counts as the previous one (the comparator's output latch).
     - Project row unit_map (bench unit_map walks all 256 lines through
       the wrapper and bridges); row logic_bench, whose late file loses
       every decision under about 1.3 mV at the capture edge and checks the
       codes that the previous decision then gives.
   * - DR3
     - done pulsed only on a changed code, so a repeated code gave no done.
     - medium
     - done pulses at e48 of every completed frame; a frame cut by pd or
       rst_n gives none.
     - Bench conversion (codes read at each frame end, repeated levels in
       the search); row logic_bench (done at e48 of every completed frame,
       777 repeated codes, none for nine cut frames).
   * - DR4
     - Error taken as code minus position counted quantisation (0.75 LSB
       for a perfect converter at p = 143.75), and an endpoint line on the
       ramp node charged offset and pedestal as error.
     - medium
     - Error is max(0, code - p, p - code - 1) on the converter's own
       endpoint line, through its transitions into codes 1 and 255, found
       to 1/8 LSB.
     - Rows convert_typical, convert, wakeup_mid, wakeup_row; tests of
       scripts/conversion_figures.py.
   * - DR5
     - At ss, 1.62 V, -40 C a regular pfet never turns on below about
       1.15 V in the sampler, and leaves no overdrive from a 1.2 V VREF or
       in a mid-range comparator pair.
     - high
     - lvt pfet in the sampler, the unit drivers and the comparator's
       input pairs; the sampler's NMOS is gate-bootstrapped.
     - Project rows sampler_ron and sampler_acquisition; rows convert (ss)
       and ramp_settle (ss).
   * - DR6
     - d_cosim samples with zero setup, so a comparator deciding late
       passes every transistor bench.
     - medium
     - The comparator is captured in one flop and acted on an edge later
       (see C1); the comparator's budget is 6.5 ns. The conversion deck
       prints the smallest margin from a comparator output change to the
       next rising edge.
     - Figure conversion.compare_margin_ns; rows flow_setup_slack and
       flow_hold_slack with cmp's input delay of 16.5 ns; the 10 ns
       typical case is reported by make flow.
   * - DR7
     - A comparator pair sized for offset kicks about 21 fC into each
       floating node; a 10 % node mismatch leaves 0.19 LSB differential,
       and a residual that accumulates with the number of decisions puts a
       step of DNL at every row boundary.
     - medium
     - C_hold is 256 units of the array's own geometry with a replica of
       the reset switch junction and of the ramp wiring, so the two nodes
       match. The kick is budgeted per decision.
     - Bench comparator_kick (project figures); rows dnl and
       missing_codes, whose model takes each decision's kick on both nodes
       from the block runs.
   * - DR8
     - A whole-converter frame costs minutes of CPU, so the planned frame
       counts overran 30 minutes on 8 cores.
     - medium
     - The conversion and wake-up figures come from one transient a
       corner; frame counts are set from the measured CPU time of a frame.
     - CPU time of each bench and CI wall time in the README. Run D, the
       last full run of .ci/run, took 22.5 minutes on 8 cores.
   * - DR9
     - A design at 12 mV true 3 sigma reaches a 20-sample estimate of
       15 mV in about 6 % of seed sets at each common mode.
     - medium
     - The comparator is designed to 10 mV at 3 sigma.
     - Row comparator_offset. Run D gave 5.8 to 12.4 mV, so the 10 mV
       target is still missed at vcm 1.1 V and at ff, vcm 0.05 V; three
       designs that met it moved the converter's decisions near 0 V at ff
       (document kerbstep comparator offset attempts; pending
       comparator_offset_margin).
   * - DR10
     - At cap high C_hold is about 3 pF; a wide NMOS switch breaks the
       hold leakage budget at ff.
     - low
     - The sampler is budgeted on the track window (source and switch
       below 13 kOhm) and its switch is held to the leakage budget.
     - Project rows sampler_ron and sampler_droop.
   * - C1
     - At ss a 0.1 LSB decision can take the whole low half, so cmp
       changes inside the flops' setup windows. With p = 143.95 the row
       flops miss the trip and raise a tenth row while the state and unit
       flops take it, and the code comes out 160.
     - high
     - cmp is captured in one flop and every register is steered from it
       an edge later. The next row or unit is raised speculatively, so a
       coarse trip steps back two rows (31 LSB). Track is 12 cycles, hold
       at e12 and the first row at e13.
     - RTL in rtl/kerbstep_ctrl.sv; bench conversion; ramp_step takes the
       31 LSB step-back.
   * - C2
     - Fixed-input benches leave the open sampler switch with almost no
       voltage across it, so a switch leaking tens of nA at ff with 1.1 V
       across it passes every row.
     - medium
     - The sampler bench samples full scale and steps vin to 0 V just
       after the hold edge, then the reverse, and holds the change of
       vhold over 700 ns to 0.5 LSB at every corner.
     - Project row sampler_droop.
   * - C3
     - Settling budgeted to 0.25 LSB at the strobe together with
       decisions below 0.1 LSB counted as the previous one give code 144 a
       width of about 1.68 LSB at a row boundary.
     - medium
     - Coarse steps and the step-back are held to settle within 0.05 LSB
       in the same 8 ns.
     - Project row ramp_settle_tight (bench ramp_step); row dnl, whose
       model takes each step's settling.
   * - R1
     - The power-down figure was taken with the clock stopped (0.58 uA at
       ff); with the clock left running for a 4-cycle wake-up it read
       4.46 uA, against 5 uA, and no row held it.
     - medium
     - The clock is stopped at the macro's clock input, ahead of every
       buffer, while pd is high. The powerdown deck prints both currents
       and the row takes the larger.
     - Row powerdown_current (bench powerdown, figures supply_stopped_ua
       and supply_clocked_ua).
   * - R2
     - The bridges' Liberty corner was picked from the supply alone, so ff
       at 1.62 V ran with ss delays and ss at 1.98 V with ff delays.
     - low
     - The corner follows the process, the temperature and the supply,
       among every Liberty file of the kit.
     - Tests of scripts/liberty_timing.py, which run ngspice on the
       generated file at eight crossings of process, temperature and
       supply; crossing runs in doc/crossings.rst.
   * - R3
     - pd and rst_n cleared the code register, while the port table said
       that the code is held until the next done.
     - low
     - The code is held through power-down and cleared by rst_n only, as
       the README's port table states.
     - Project row code_held (bench conversion reads the code during and
       after both power-down pulses); row logic_bench (code held through
       pd, cleared by rst_n).
   * - R4
     - The conversion deck ran 15 frames a corner, about 15 minutes
       alone, before the extracted array and the model's benches were
       added.
     - medium
     - The endpoints are placed from the ramp minus the hold node at their
       deciding strobes, and the locate and wake-up frames serve as the
       fixed inputs, so the deck runs 9 to 11 frames; KLU factors the
       matrix; the powerdown deck cuts its frame at e20.
     - CPU table and CI wall time in the README.
   * - R5
     - .ci/run ran the drawn array's configuration only after the
       converter's, adding DRC, LVS, extraction and three settling runs to
       the tail.
     - high
     - Both configurations start side by side, the array's on two cores.
     - .ci/run; run D took 22.5 minutes, the array's configuration about
       2 minutes of it beside the converter's.
   * - R6
     - The kit draws mismatch in netlist order, so a comparator deck and
       the whole converter at one seed are different chips, and a model
       check with mismatch fails on most seed sets.
     - high
     - The locked model_agreement row runs at nominal. The block decks
       instantiate the comparator, the sampler, the reset switch and the
       array first, in the order of the converter's core, which itself
       comes first in the converter's deck, and name the feed resistors'
       model, whose draws ngspice takes before any device's.
     - Project row model_agreement_mismatch (two samples a corner, the
       fewest that signoff draws); tests/test_mismatch_draws.py prints the
       drawn threshold shifts of five devices in every block deck and in
       the converter at one seed and finds them equal, and unequal for a
       deck in another order.
   * - R7
     - Capacitance-only extraction merges the VREF decoupling and the
       drivers into one node, so a bench misses the rail resistance that
       delays the 31 LSB step-back's recovery.
     - medium
     - Rails sized and the decoupling placed by hand calculation; the
       estimated rail resistance is simulated between decoupling and
       drivers.
     - Bench ramp_step on the extracted array (rows ramp_settle,
       ramp_settle_tight and ramp_strobe_error).
   * - R8
     - Bottom-plate wires of the far rows passing under the metal 4
       straps add up to 1.2 fF to each unit in row order, 3.6 LSB in all.
     - high
     - No bottom-plate wire runs under ramp metal other than its own
       unit's plate, or it is shielded there by VSS metal.
     - Project rows unit_deviation and unit_weight_inl (bench
       unit_weights on the extracted array); rows wakeup_mid and
       wakeup_row on the extracted array.
   * - R9
     - Three common-mode points miss the handover between the
       comparator's input pairs, about 1.1 LSB of INL error near code 210
       at ss.
     - medium
     - Offset at seven common modes with shape-preserving interpolation;
       model_check inputs near 0.35 V and 0.9 V.
     - Rows dnl, inl (stretch) and model_agreement; the model's Fritsch
       and Carlson interpolation in model/kerbstep_model.sv.
