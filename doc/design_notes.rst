.. ----------------------------------------------------------------------------
.. design_notes.rst  design failures met, their causes and fixes
.. ----------------------------------------------------------------------------

======================
kerbstep design notes
======================

1. Failures and fixes
=====================

Each entry gives what failed, its cause and its fix, in the order met. The
figures in the entries come from single development runs of the bench that
each entry names, on the schematic, at the corner it gives (tt where none is
given); they are not sign-off figures, which are in the README.

1.1 Top level and simulation
----------------------------

Wide bridge crashed ngspice
   One dac_bridge instance for all 256 unit lines made ngspice crash while
   parsing. The parser does not take that many ports on one XSPICE
   instance. The top level now has one bridge a row of 16 lines.

Reference node read as 0 V
   The array's supply read 0 V inside the converter, so no unit was ever
   raised. ngspice reads a node named like a parameter (vref), placed late
   in a long instance line, as that parameter's value. Inside the analog
   core the net is called ``reference``.

Start-up transient with every unit raised
   d_cosim starts every output at 0, so the operating point had all 256
   units raised and the reset switch open, and the first 100 ns pushed the
   ramp to about -1.1 V. That start-up also cost most of a frame's CPU
   time. The wrapper now sends the reset and unit lines inverted, and
   XSPICE inverters (the a21oi decode gates, with their Liberty delays)
   turn them back, so the operating point is the reset state.

Time step tolerance moved a code
   ngspice drops trtol to 1 for circuits with XSPICE devices. Restoring 7
   at the default reltol (1e-3) moved a mid-scale code from 110 to 112 in a
   one-frame run at tt; reltol 1e-4 with trtol 1 or 7, and the defaults
   (reltol 1e-3, trtol 1), all gave 110. The whole-converter decks keep
   ngspice's defaults, with a 2 ns largest step, which was the fastest of
   those that agreed.

HSPICE mode crashed on control lines
   Under signoff's start-up file (ngbehavior hsa) ngspice crashed on a
   ``let`` before the first analysis, and on the second ``reset`` of the
   whole converter. The decks run a 2 ps analysis first, and the
   conversion decks run every frame in one transient that pauses after
   each frame (``stop when``, ``alter``, ``resume``) instead of one run a
   frame.

Kit-cell decode too slow for every deck
   With the 256 a21oi decode gates as kit-cell transistors, one frame ran
   more than ten times slower than with XSPICE gates. The conversion decks
   model the decode gates as XSPICE inverters with the kit's Liberty
   delays and edges at the corner; the powerdown deck, where their leakage
   counts, runs them as transistors.

Library named after the first Verilog file
   ``ngspice vlnggen`` names its shared library after the first ``.v``
   argument and found none among ``.sv`` files, so it wrote a hidden
   ``.so``. The Makefile links the wrapper as ``kerbstep_cosim.v`` in the
   build folder.

Isolation cells from synthesis
   Yosys's ABC mapped plain logic onto sky130_fd_sc_hd__lpflow isolation
   cells, which need a switched supply. They are excluded from mapping.

Glitch on ready
   In a gate-level simulation of the synthesised controller (Icarus with the
   kit's cell models) ready pulsed for a moment in mid-frame, because it was
   decoded from the frame counter. It is now a register.

Kit-cell controller never finished a frame
   In the powerdown deck the synthesised controller, as kit-cell
   transistors, never raised done, where its gate-level Verilog finished
   every frame. Yosys leaves no buffer tree: the gated clock drove 84
   flops from one and2_0, and the reset 86 flops from one nor2b_1, so
   their edges were nanoseconds long and the flops raced. The SPICE writer
   now splits every net of more than 40 loads over clkbuf_4 buffers, one
   a 40 loads, in place of the flow's buffering and clock tree. done then
   rose at 1.071 us at ff, e48 as in the RTL, and the power-down current
   after that frame read 0.58 uA instead of 0.76 uA.

1.2 Sampler
-----------

Plain lvt transmission gate
   With an nfet_01v8_lvt of 3/0.15 um and a pfet_01v8_lvt of 6/0.35 um the
   hold step spread by 6.2 mV across the input at ff, and half-size dummies
   brought it only to 2.2 mV, because both devices' channel charge moves the
   same way with vin. The NMOS is now a small regular device with its gate
   bootstrapped to vin + vdda, with a small lvt PMOS and its dummy.

Boost capacitor too small
   With a 53 fF boost capacitor the spread was 0.73 mV at ff: the boost was
   0.3 V higher at low vin, where the precharge device tops it up. The
   capacitor is now 133 fF.

Driver leakage in hold
   Driver and bootstrap PMOS devices of 0.15 um leaked about 0.1 uA each at
   ff, 105 C. At 0.25 um the sampler draws about 0.2 nA in hold.

On-resistance read from two copies
   Measuring on-resistance with a twin instance on a ramp read 1.8 to
   3.1 kOhm under mismatch, because the copies lag the ramp differently. The
   bench now steps one instance through a staircase with a 1 uA test
   current.

Pedestal under the default tolerance
   At reltol 1e-3 the pedestal spread read 0.13 LSB against 0.02 LSB
   converged. The sampler bench sets reltol 1e-5.

1.3 Ramp array
--------------

Floating ramp drifted in the bench
   At reltol 1e-3 (and trtol 7, since that bench has no XSPICE device) the
   floating ramp drifted by up to 0.1 LSB, which read as a slow tail (6.5 ns
   to settle to 0.05 LSB at tt). At reltol 1e-4 the tail is under
   0.003 LSB, checked against 1e-5.

Bench too slow with every decode gate
   The first ramp_step bench took 12 minutes at tt, most of it in setting up
   256 kit decode gates. Rows whose steps are measured keep a decode gate a
   unit; the other rows share one kit inverter a row, with device loads for
   the gates left out.

Negative values in compose
   ngspice's ``compose`` reads ``16 -15`` as 1. Negative values are written
   in parentheses.

1.4 Comparator
--------------

lvt PMOS mismatch
   Sizing the lvt PMOS pair for offset needs 20 to 30 um2, which with a
   plain tail cost about 1 pJ a decision. The PMOS stage now draws from a
   precharged MIM capacitor and stops by itself.

Crowbar current in the latch
   The first latch drew 9 to 19 uA through its reset devices while the first
   stage fell slowly. A latch with stacked inputs draws no current once
   decided.

Offset at ff, low common mode
   At ff and vcm 0.05 V the 3-sigma offset was 15.6 mV, over the limit: the
   PMOS stage had too little gain there and the crossover devices' mismatch
   dominated. A 0.3 um tail switch brought it to 12.4 mV.

Measurement expressions
   ngspice's ``.meas ... param=`` expressions failed on their second
   evaluation, and PWL values with nested parentheses did not parse. The
   figures are computed in ``.control`` and the levels are set through
   ``.param``.

Offset at vcm 1.1 V
   The 3-sigma offset read 10.4 to 11.6 mV at vcm 1.1 V over tt, ss and ff,
   above the 10 mV design target. The NMOS pair works alone there, and at
   8 um2 its own mismatch gave most of it. Each um2 of that pair adds about
   1.5 fF to the ramp node at ss at the top of the range, where the ramp
   parasitic already read 109 fF. The pair is now 14 um2, drawn as two
   fingers with a shared drain, and the PMOS pair gives up 4 um2 (30 to
   26 um2). The offset at 1.1 V reads 8.1 to 9.4 mV, and the ramp parasitic
   110.9 fF at ss (bench ramp_step).

Crossover and reset mismatch at ff near 0 V
   After the 0.3 um tail switch the offset at ff, vcm 0.05 V still read
   12.4 mV. When the switch closes, the PMOS pair draws part of its channel
   charge from pd_p and pd_n, which dip 0.6 V below ground and turn the
   reset devices xp5 and xp6 on. The stage then reaches the crossover gates
   with a gain of about 1.5, so the crossover devices, xp5, xp6 and the
   latch inputs added as much as the pair's own mismatch. The crossover
   devices are now 6 um2 in two fingers. Their gate load also holds the dip
   to 0.45 V, which leaves xp5 and xp6 a quarter of their former weight.
   The offset reads 9.05 mV.

Slow decisions at ss near mid-range
   With the larger NMOS pair and crossover devices the decision at 0.1 LSB
   took 7 to 8 ns at ss, vcm 0.6 V, in runs of the decision alone. Both
   stages work in weak inversion there, and the triode drop of the 1 um
   wide NMOS tail, about 40 mV, cut the pair's current several times over.
   The tail is now 1.5 um wide, the NMOS pair has a W/L of 18, and the
   latch pull-downs and the set-reset inputs are lvt. The decision takes
   6.01 ns at ss, vcm 0.6 V (bench comparator_kick), against 6.25 ns
   before.

Energy of the larger devices
   The larger input devices raised the energy of a decision at tt by up to
   a third, because the channel charge of the pairs and the charge on nd_p
   and nd_n are drawn afresh at every decision. Both stages are now cut
   from their tails once the latch has decided, the tail capacitor is
   167 fF instead of 295 fF, and the common source of the NMOS stage is
   precharged through an NMOS to a threshold below vdda. Averaged over
   vcm 0.05, 0.6 and 1.1 V, a decision takes 605 fJ with 1 mV of overdrive
   and 547 fJ with 200 mV, against 624 fJ and 619 fJ before (bench
   comparator_energy, tt).

Stop gate leakage
   With 0.15 um devices throughout, the stop gate added about 0.1 uA to the
   comparator's current in reset at ff, 105 C, which is what it draws in
   power-down. The three devices that are off in reset are 0.25 um long,
   and the reset current is 606 nA against 600 nA before (bench
   comparator_energy, ff).

1.5 Conversion deck
-------------------

Code read after a power-down pulse
   The deck first read each frame's code at e49, after the power-down pulse
   that precedes the wake-up frames had already reset the code register, and
   a trial at the top of the range read code 0. Codes are now read half a
   cycle after e48, before any pulse.

Code read outside the data
   A reading taken exactly at the pause time found no data after it, so
   each ``meas`` failed and kept its old value, and the search stalled on
   its first level. The pause now comes a quarter cycle after the reading.
