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

Liberty corner picked from the supply
   The bridges and XSPICE gates took their Liberty corner from the supply
   alone, so a fast process at 1.62 V ran with slow-corner delays. The
   corner now follows the process (read from the kit's threshold shifts),
   then the nearest temperature of that process, then its nearest supply,
   among every sky130_fd_sc_hd Liberty file. numparam cannot read the
   temperature, so the generated file carries a start-up control block that
   sets it from the simulator's own with ``alterparam`` and reads the circuit
   again before any analysis.

Power-down current with the clock running
   With pd high and the clock left running, the powerdown deck read 4.46 uA
   at ff, most of it the macro's clock buffers on vddd, against 0.58 uA with
   the clock stopped. An and2b gate now stops the clock at the macro's clock
   input, ahead of every buffer; the clock enters on B, which switches no
   inner node while A_N is high. ``signoff sim signoff/kerbstep.toml
   powerdown --corner ff`` (schematic) then read 0.574 uA stopped and
   0.565 uA running, and the row takes the larger.

Wake-up two cycles early in cosimulation
   With the clock stopped in power-down, the cosimulated controller began
   its first frame at the second edge after release instead of the fourth.
   Verilator's registers take their reset values on an edge of the reset or
   of the clock, and with pd high from time zero and no clock they saw
   neither, so the synchroniser started cleared. The benches now raise pd a
   quarter cycle after the start. Silicon takes the reset from its level.

Power-down deck over its time budget
   On the extracted array, ``signoff sim signoff/kerbstep.toml powerdown
   --corner ff`` took 727 s, over the
   8 minutes that a deck may take alone. Its kit-cell controller and decode
   gates make 38,080 equations, so every clocked cycle costs about 6 s, and
   most of them were the full frame run before pd. pd now cuts that frame at
   e20, after the search has ended at the deck's input near zero, which
   leaves every register and analog node in a state the controller drove, and
   the deck took 411 s with the same currents within 1 %. The ramp's peak
   (161 mV) takes the place of the done edge as the sign that the kit-cell
   controller ran the frame.

Device bypass moved the top endpoint
   ngspice's device bypass (``.option bypass=1``) cut the fifteen-frame
   conversion deck from 539 s to 328 s at tt with the same codes (``signoff
   sim signoff/kerbstep.toml conversion``, schematic array), but at ff
   the transition into code 255 moved from 1.1388 V to 1.1373 V (0.33 LSB),
   a trial code changed at ss, and the power-down current read 6 % high
   with 36 nA of false vref current. Bypass was dropped. KLU alone gave
   exactly the codes and levels of the default solver at ss and ff.

First frame an edge early after a release in the high half
   The logic bench released pd while clk was high and saw the first frame
   start at the third edge, with ready at the second. The and2b gate at
   the clock input passed the rest of that high half at once, as a rising
   edge at the moment the synchroniser left its reset, and the synchroniser
   took it as its first edge. In silicon the outcome would rest on the
   removal time of its flops. The gate is now the kit's latched clock gate
   (sky130_fd_sc_hd__dlclkp_1, enabled by pd through an inverter), whose
   latch opens only while clk is low, so no edge passes before the next full
   cycle. The bench now holds every release, in either half, to the fourth
   edge, and fails the and2b gate.

Same seed, other devices
   A block deck with the comparator alone drew other mismatch for it than
   the whole converter at the same seed (delvto of one input device,
   printed with ``show``, -2.14 mV against -1.75 mV at tt, seed 5). ngspice
   draws a seed's values in netlist order, but every resistor model that
   an R element names (the array's metal feeds, res_generic_m2) takes its
   draws first, wherever the element stands. The core now instantiates its
   comparator, sampler, reset switch and array first, in that order, the
   converter bench places the macro before its host drivers, and every
   block deck instantiates the same blocks in the same order ahead of
   anything else and names res_generic_m2 once. The comparator and sampler
   devices then printed the converter's values exactly.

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

Generator transistor off its origin
   The first drawing of the driver row had metal 1 spacing and nFET abutting
   P-diffusion errors in every pull-down. The kit's generator centres a
   transistor with one gate contact on its bounding box, so the channel lies
   0.155 um from the cell's origin. The script places those cells 0.155 um
   further from the rail.

Shield bar under the south dummies
   Magic reported capm.11 (1.34 um from a MIM cap to unrelated metal 3) on
   the south dummy row, whose caps were 1.2 um from the VSS bar that joins
   the gap shields. The bar was moved 0.2 um further south.

Decoupling fingers far from a tap
   The 20 um decoupling fingers broke LU.2 (n-diffusion within 15 um of a
   p-tap). The decoupling transistor now has the generator's guard ring.

Ramp wiring in the first drawing
   The first extraction gave the ramp 88.6 fF to VSS. Straps that ran over
   the south dummy row, full-width straps over the north dummies and a 1 um
   bus 0.5 um from them made 17 fF of it. The straps now stop at the south
   dummy row's plate, narrow to 0.3 um past row 15, and join a 0.3 um bus
   1.5 um beyond the north dummies, which leaves 71.8 fF.

Ramp-node parasitic over its row
   On the extracted array, with the array's grid estimate taken out of the
   wire loads (the route estimate kept), ramp_step reads 125.0 fF at tt,
   133.7 fF at ss and 119.1 fF at ff against the 118 fF row. Each unit's top
   plate carries about 0.17 fF to substrate in Magic's sky130A extraction.
   Of that, 0.10 fF stays whatever lies under the cap (one generator cap over
   10 um plates of metal 1, 2 and 3 was checked), and the kit's tech file
   places capm below metal 3; over 256 units that is 27 fF. The 272 crossings of the row gaps by the straps add about 26 fF
   and the bus about 12 fF. No layout change within the array's own area was found that
   meets the row, so it is left open.

Settling slower on the extracted array
   The worst step to 0.05 LSB took 5.68 ns at ss on the extracted array
   against 3.20 ns on the schematic. The bottom-plate lanes run at 0.28 um
   pitch in the column gaps, so each bottom plate couples 9.8 fF (mean) to
   its neighbours' lanes and its driver carries about 24 fF instead of
   10 fF. The steps still settle within 8 ns at every corner.

VREF power over its budget from the lane coupling
   The extracted array drew 6.17 uW from VREF at tt and 1 MS/s against the
   plan's 4 uW, 2.02 uW of it in the coupling between lanes of consecutive
   rows, which rose a cycle apart. The caps of each column in rows 0 to 14
   now form one row of the thermometer, array row 15 stays the last row, and
   row 15's lane is held 0.49 um off row 14's. The array draws 4.58 uW,
   and settling at ss went from 4.57 ns to 4.36 ns. The attempts and the
   reasons that 4 uW is not reached by lane order are in the document
   kerbstep ramp array VREF power attempts.

Ramp wiring on metal 5, and the narrowed straps
   The third drawing aimed at ramp_parasitic first carried the straps and the
   bus on metal 5, over a via4 on each unit's top plate or on a metal 4
   landing beside it. The ramp's extracted wiring to VSS rose from 71.8 fF to
   about 134 fF. In Magic's sky130A extraction a metal 5 edge has about the
   same fringe to substrate as a metal 4 edge (38.9 and 36.7 aF/um), metal 5
   is at least 1.6 um wide, and its fringe reaches the VSS gap shields.
   Single 100 um wires extracted in Magic with the kit's magicrc kept
   15 aF/um of fringe to substrate on each metal 4 edge even over a metal 3
   plate that reached 8 um beyond it, against about 37 aF/um over an empty
   field. The ramp's capacitance to VSS therefore follows the length of its
   metal edges and their distance from VSS metal, much more than the layer or
   what lies under the crossings.

   The previous drawing was extracted the same way with its straps, necks
   and bus on separate labels. The 16 straps with their links and top plates
   carried 48.2 fF to VSS, the 16 necks 10.2 fF (0.64 fF each, over the north
   dummies' plates and beside their metal 4) and the bus 12.3 fF, which is
   close to the fringe of its two 159 um edges over an empty field. The
   trial drawings in the table below were each extracted with ``signoff
   extract signoff/ramp_array.toml ramp_array``.

   .. list-table::
      :header-rows: 1

      * - Ramp wiring
        - To VSS (fF)
        - To the bottom plates (fF)
      * - Previous drawing (0.7 um strap, 0.3 um neck)
        - 71.8
        - 253.4
      * - Metal 5 straps and bus, via4 on a landing east of the top plate
        - 135.6
        - 247.6
      * - Metal 5 straps and bus, via4 on the top plate
        - 133.6
        - 170.5
      * - Metal 5 necks over the north dummies
        - 76.6
        - 220.1
      * - Metal 4 strap as wide as the top plates, over them
        - 74.3
        - 193.7
      * - Strap beside the plates' west edge
        - 78.5
        - 183.2
      * - 0.7 um strap over the units, 0.3 um across the gaps
        - 69.3
        - 246.6
      * - Top plates joined across the gaps by 0.3 um links, no strap
        - 64.9
        - 172.5
      * - 0.3 um strap, links and bus (as drawn)
        - 67.2
        - 218.2

   The drawing with no strap needs a jog north of row 15 that gives that
   row's units 50 aF more than the others. Moving the bus 0.3, 0.8, 2.5 or
   4 um from the north dummies, against 1.5 um, gave 71.6, 68.5, 67.7 and
   69.5 fF to VSS with a 0.3 um strap, against 67.3 fF. The straps, links
   and bus are now all 0.3 um wide, and each strap runs 0.3 um from the top
   plates and straight over the north dummy row into the bus. The ramp net
   carries 218.2 fF to the bottom plates and 67.2 fF to VSS. Extracted apart
   as above, the straps with their top plates carry 43.4 fF, the parts over
   the north dummies 10.2 fF and the bus 12.4 fF.

   The row's reading scales as the ramp's ground capacitance times
   Cu / (Cu + Cb), where Cb is a unit's coupling to its bottom plate, so a
   drawing that lowers Cb gives back part of what it saves to VSS. The
   reading also takes the 16-unit steps of rows 0 and 15 to be 16 mean units,
   so each aF that row 15's units carry above the mean lowers the reading at
   the top of the range by about 0.23 fF at tt. Row 15 was 13.5 aF heavy in
   the previous drawing and is 5.7 aF heavy now, which gives back about
   1.8 fF. The table below gives ramp_parasitic from ``signoff sim
   signoff/kerbstep.toml ramp_step --corner tt,ss,ff`` on the extracted
   array, before and after. Its last column is the reading less its swing,
   which is the reading at the bottom of the range.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Previous drawing (fF)
        - Narrowed straps (fF)
        - Bottom of the range, narrowed (fF)
      * - tt
        - 125.0
        - 124.6
        - 122.0
      * - ss
        - 133.7
        - 133.1
        - 127.1
      * - ff
        - 119.1
        - 117.5
        - 116.9

   The row is met at ff and missed by 6.6 fF at tt and 15.1 fF at ss. No
   drawing within the array's own area was found that takes the 16 fF of
   ground capacitance that ss needs, so the row stays open.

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

Lower offset, moved decisions near 0 V at ff
   Three designs brought the 3-sigma offset within the 10 mV design target
   at every sign-off point on the comparator's own bench (9.4 mV at most),
   but in the whole converter on the extracted array they moved the first
   fine decision near 0 V at ff and at ff, 1.62 V, 105 C: code 1 shrank
   below 0.11 LSB, a conversion at p = 1.5 read 0 or 2, and one design put
   the wake-up conversions 0.5 LSB outside their bins. The comparator that
   converts cleanly there was kept, and the target stays open. The three
   designs and their runs are recorded in the document *kerbstep
   comparator offset attempts*.

Comparator decisions depend on the ones before
   The model's block runs first found the offset from a fresh start and
   timed each 0.45 mV decision after one 10 mV below. At ss, sample 4 of
   ``signoff sim signoff/kerbstep.toml linearity --corner ss``, the first
   decision after the operating point never cleared the output latch, the
   0.45 mV decision near 0 V was then read as never made, and the model
   lost every small decision there, 0.56 LSB of DNL at the first codes of
   each row. A decision 50 mV below moves the next one's trip point by more
   than 0.45 mV near 0 V at ss. The deck now clears the latch with a 50 mV
   decision, and takes both the offset and each timed decision after one an
   LSB below, as the fine search makes them; the five samples at ss then
   gave at most 0.066 LSB of DNL.

Power and decision time at the crossing
   The analog supply drew 15.7 uW at tt against the comparator's 12 uW
   budget, and the decision at ss with low R and C and vcm 0.6 V took
   6.97 ns. Near mid-range at ss the NMOS tail, in triode, sets how fast
   nd_p and nd_n fall, and every decision discharged both stages in full.
   The tail is now 1.5 um wide, the precharge, latch and drain junctions
   are lighter, and a NOR of the latch nodes cuts both stages from their
   tails once decided. The three designs and their runs are recorded in
   the document *kerbstep comparator power and speed attempts*.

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

CPU time of the endpoint search
   The fifteen-frame deck took 539 s at tt with little else running.
   ``rusage all`` showed about 4,200 time points a frame with five Newton
   iterations each, most of them within a nanosecond of a clock edge, and
   device evaluation took 66 % of the time. Ten of the frames placed the
   two endpoints by bisection. Each endpoint is now placed from the ramp
   minus the hold node just before its deciding strobe, which crosses zero
   at the transition, and closed by trials that step from that estimate.
   The table below compares the two searches, each from one run of
   ``signoff sim signoff/kerbstep.toml conversion --corner C`` on the
   schematic; levels are in mV and the new deck also has the clock gate
   and the Liberty corner of this section's other entries.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Bisection, into 1
        - Into 255
        - LSB
        - Placed, into 1
        - Into 255
        - LSB
        - Trials
      * - tt
        - 4.203
        - 1146.96
        - 4.4981
        - 4.143
        - 1146.33
        - 4.4968
        - 8
      * - ss
        - 4.203
        - 1152.61
        - 4.5213
        - 4.321
        - 1153.39
        - 4.5239
        - 6
      * - ff
        - 3.702
        - 1138.75
        - 4.4686
        - 3.739
        - 1138.48
        - 4.4675
        - 6

   The brackets of the two searches overlap but for code 255 at ss, where
   1.15286 V gave 255 after the bisection's frames and 1.15314 V gave 254
   after the new ones, so the transition itself moves by about 0.06 LSB with
   the frames before it. On the extracted array the estimates of code 1
   lay within 0.06 LSB of the closed brackets at tt and ss and 0.17 LSB at
   ff, and those of code 255 within 0.17 LSB at tt and ss and 0.28 LSB at
   ff, so the search for code 255 steps by twice the resolution. The two
   locate frames and the two wake-up frames are the fixed inputs of the
   whole converter, so no frame is spent on inputs of their own. The deck
   now runs 9 to 11 frames instead of 15.

Codes near full scale moved by the tolerance at ff
   In ``signoff sim signoff/kerbstep.toml conversion --corner ff`` with a
   deck whose fixed inputs were moved to the top of the range, on the
   extracted array, inputs at p = 252.5, 253.5 and 254.5 on the
   converter's own endpoint line converted to 253, 254 and 255, half an LSB
   outside their bins, while 250.5 and 251.5 converted into theirs, and
   1.1261 V gave 254 in the endpoint search where 1.1241 V gave 255 a few
   frames later. With reltol 1e-4 every one of those inputs converted into
   its own bin. Near full scale at ff the floating ramp and hold nodes
   gather charge error from the tolerance of each time point, so the
   whole-converter decks can show up to half an LSB of numerical error there.
   reltol 1e-4 doubled the CPU time (1844 s against 932 s for the same
   frames), which the decks' budget does not allow, so they keep ngspice's
   default, and their fixed inputs stay below p = 250. The transition into
   code 255 carries the same error, which moves the endpoint line by at most
   half an LSB at the top and a fiftieth of that a hundred codes lower.

Bracket refused for rounding
   The first run of the new search at ff closed the bracket of code 255 at
   exactly 1/8 of the nominal LSB. The post script reads the levels as
   printed, to six digits, and found the bracket 0.125 LSB wide, just over
   1/8 of the measured LSB. The search now closes at 0.9/8 of the nominal
   LSB.

Model check stuck at ss
   ``signoff sim signoff/kerbstep.toml model_check --corner ss`` ran over
   its 30 minutes without a frame, where tt and ff took 7 minutes. Its deck
   left the power-down pulse input of the host's pd gate (pd_wake_src)
   without a source, which only the conversion deck's search block gives,
   so the operating point failed and ngspice's transient fallback made no
   headway at ss. The deck now ties it low, and the operating point
   converges at once.

1.6 Controller flow
-------------------

The figures in this section come from runs of ``scripts/flow.sh`` (``make
flow``) with the slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V)
Liberty corners and the 5 % derate.

Placement over full
   The first floorplan, a square of 110 um, stopped in global placement at
   106 % utilisation. The flow's port buffering had put a delay cell
   (clkdlybuf4s15_1) on each of the 306 ports. Port buffering is off, and
   the die is sized from 30 % utilisation (154 um square).

Detailed routing too slow
   At 45 % utilisation and a placement density of 0.60, detailed routing
   took 11.5 minutes on one thread and the whole flow 15.7 minutes. With
   the 256 unit lines on the north edge at one track's pitch, in the order
   of the array's driver row, 45 violations were left after twelve minutes
   of detailed routing and the run was stopped. At 30 % and 0.45, with the
   pins placed by the flow and two threads, detailed routing takes about two
   minutes.

Timing repair of every unit line
   With all 256 unit lines over their budget, the repair after global
   routing took 297 s and left a worst setup slack of -1.71 ns at the slow
   corner. The flow now repairs the worst tenth of the failing endpoints
   without the last-gasp pass, which took 55 s and left -1.19 ns.

Unit lines over their budget
   The plan allows 1 ns from the controller's clock to the unit lines. At
   the slow corner the routed controller takes 2.20 ns from the mean clock
   arrival at its registers: 0.95 ns from a row register's clock to its
   output, 0.39 ns in the buffer that feeds its 32 decode gates, 0.46 ns in
   the a21oi decode gate and 0.40 ns in the buffer to the port. The worst
   setup slack is -1.19 ns there, +0.32 ns at the fast corner and -0.04 ns
   at tt with the stretch mode's 10 ns clock. The register alone takes
   0.59 ns at the slow corner's smallest load (dfrtp_1 in the kit's
   Liberty), so the budget cannot be met with a decode gate behind the
   register. The 1 ns was set in the plan before the array's settling was
   known. The budget now follows from it: the ramp must settle to 0.05 LSB
   before the strobe, which reaches the comparator 10.66 ns after the clk
   pin's edge at ss, and the step-back takes 5.53 ns from its line (run D),
   so a line may switch until 5.13 ns after the pin, 3.4 ns after the
   registers' clock. The constraint allows 3 ns, and the flow then meets
   setup with 0.30 ns to spare. At tt and 100 MHz the same reasoning with a
   0.25 LSB settle allows 0.7 ns, which the routed controller misses by
   0.57 ns (reported, not a row). The whole-converter decks switch the unit
   lines about 1.2 ns after the controller's clock at ss (one register and
   one decode gate from Liberty), against about 3.9 ns from the clk pin for
   the routed controller with its 1.70 ns clock tree, so they leave the
   ramp 2.7 ns more settling time than silicon would; 1.6 ns of margin
   remains at ss by the figures above.

Power-down deck doubled
   With the routed controller in place of the Yosys netlist, ``signoff sim
   signoff/kerbstep.toml powerdown --corner ff`` took 752 s of CPU and
   8.8 GB of memory, against 383 s in run D. The routed netlist's buffers,
   clock tree and larger cells raise the deck from 38,080 equations to
   72,934. The supply current reads 1.05 uA (0.64 uA of it on vddd),
   against 0.58 uA with the Yosys netlist.

Power-down deck over its budget with the routed controller
   The plan budgets 6 minutes of CPU a run for the powerdown deck (the
   design plan, section 4.6). With the latched clock gate the deck read
   1.59 uA at ff, 1.09 uA with the clock stopped and 1.59 uA with it
   running, where the gate's own latch and clock pin switch on vddd. Three
   cuts of its time were tried with ``signoff sim signoff/kerbstep.toml
   powerdown --corner ff``, each beside three to five other jobs, and are
   listed in the table below. ngspice reported 61,927 equations and about
   five Newton iterations a time point, 36 ms a load of the matrix.

   ==========================================  ======  ===========  =========
   Deck                                        CPU s   Current uA   Kept
   ==========================================  ======  ===========  =========
   As kept (frame cut at e20, waits 8 cycles)  840     1.592        yes
   Device bypass                               778     1.609        no
   Frame cut at e14, waits of 4 and 2 cycles   749     1.405        no
   No frame, pd high from the start            387     1.577        no
   ==========================================  ======  ===========  =========

   Bypass saved 7 % and moved the vref current, as it did in the
   conversion deck. The shorter frame and waits saved 11 %, but vdda read
   0.41 uA against 0.60 uA, so the analog nodes had not settled and the
   figure was low. Without a frame the deck still took 387 s, of which
   about 210 s went to reading, expanding and setting up the kit cells
   before the first time point, and the registers that pd does not clear
   start where the operating point puts them. The routed controller is
   simulated as transistors nowhere else, and the ramp's peak shows that it
   ran the frame, so the deck is kept as it was and the budget stays in the
   pending list. A cycle costs about 8 s with the clock stopped inside the
   macro and about 18 s with it running, so the set-up and the 26 clocked
   cycles up to e20 need about 680 s, and no frame fits 6 minutes beside
   the set-up.

Unit lines late in the stretch mode
   At tt and 100 MHz every unit line misses its 0.7 ns after the
   registers' clock, the worst by 0.57 ns, and switches 2.157 ns after the
   clk pin's edge against the 1.9 ns that the strobe allows, because each
   thermometer register feeds 32 decode gates through a buffer tree, which
   takes at least 0.86 ns in the kit's fastest cells. Four copies of each
   thermometer with the flow's repair aimed at the stretch mode came
   closest, 1.994 ns from the pin, for 128 more registers, 46 % more
   Liberty leakage and 39 % more transistors in the power-down deck, and
   were not kept. The floor and the four attempts are in the document
   *kerbstep unit-line timing attempts*.

2. Ramp array layout
====================

2.1 Floorplan
-------------

The array is drawn by ``layout/ramp_array.tcl`` from the kit's generators
(``make layout`` writes ``build/layout/ramp_array.gds``). The 16 by 16 units
sit at a pitch of 10.6 um by 3.6 um inside a ring of dummy units, whose
plates are tied to the gap shields. Each column's units have one metal 4
strap over them, which every unit's top plate joins at the same place, and
the straps meet in a bus beyond the north dummy row. Each unit's bottom
plate reaches its own lane, in the column gap east of it, through a via2 at
the same place in every unit. The caps of column k in rows 0 to 14 and the
cap of column 15 in row k are row k of the thermometer, and array row 15 is
its row 15, so the lanes that share a gap rise at the same coarse step. The
lanes run south under a continuous metal 3 VSS shield to a fan-out and the
driver row, where 4 by 4 inverters sit under each column. The unit lines
enter from the south edge on metal 3 and never reach the array. The
decoupling lies under the unit lines, south of the driver row. The macro
is 189.6 um by 108.6 um (20 592 um2).
``doc/ramp_array_layout.png`` is generated from the GDS by ``make plots``.

2.2 Rails and decoupling
------------------------

The step-back moves about 0.35 pC from VREF into the raised units' bottom
plates. The decoupling (25 pF, on the port vref) supplies it and dips by
14 mV, and the VREF feed restores it (1 Ohm and 25 pF, 25 ps). The rails
between the decoupling and the pull-ups are in series with the 225 raised
pull-ups, about 21 kOhm / 225 = 93 Ohm at ss, so a rail resistance R
lengthens the step's settling constant by about R / 93 Ohm. A sweep at ss
on the first-cut schematic, with R between the decoupling and the pull-ups,
moved the step-back's settling to 0.05 LSB from 2.18 ns (0 Ohm) to 2.50 ns
(82 Ohm) and 2.71 ns (136 Ohm), about 4 ps an Ohm, and left the strobe error
at most 0.0031 LSB. The decoupling therefore sits at the port, with the drivers
behind the rails, which is the opposite of the case where a rail between the
feed and the decoupling charges the 25 pF.

The rails were sized from the kit's sheet resistances (metal 1 and metal 2
0.124 Ohm/sq, via1 4.5 Ohm a cut, at tt) as listed in the table below.

=====================================  ==========================  =======  ============
Path                                   Drawing                     Ohm      In netlist
=====================================  ==========================  =======  ============
VREF feeds, two in parallel            metal 2, 0.5 by 3.0 um      0.37     yes
VSS feeds, two in parallel             metal 2, 0.5 by 3.0 um      0.37     yes
VREF rails, both ends fed              2 of metal 1, 1.08 by 177   0.85     no
VSS rails, both ends fed               3 of metal 1, 0.8 by 180    0.87     no
Spine and bus vias                     6 to 9 cuts a via           0.9      no
Loop                                                               3.4      0.74
=====================================  ==========================  =======  ============

Distributed rails count R / 12 of their end-to-end resistance, weighted by
the share of the drivers on each. The loop of 3.4 Ohm costs about 14 ps of
settling. Capacitance-only extraction would join the decoupling and the
drivers into one node, so the four feeds, the only paths between them, are
drawn with the kit's metal 2 resistor marker and extract as
sky130_fd_pr__res_generic_m2. The schematic carries the same four
resistors, the decoupling's sources and drains sit on their own net
(vss_decap) and the pull-ups on vref_drive, so ramp_step simulates the feeds
wherever the array is, schematic or extracted. The rest of the loop is
left out of the netlist, about 10 ps by the sweep.

2.3 Unit weights
----------------

The extracted capacitance from each bottom plate to the ramp, besides the
cap device, is 828 aF to 861 aF (mean 852 aF). ``signoff sim
signoff/kerbstep.toml unit_weights --corner tt,ss,ff`` puts the unit weights
within -0.24 % and +0.09 % of their mean at tt, and the weights alone give an
endpoint INL of at most 0.015 LSB (ff). Array row 15 gains 6 aF from the
strap and bus north of it, array row 0 loses 5 aF, and the caps of column 15
lose 20 aF because their east neighbour is a dummy column whose top plates
are on VSS. Those caps are the last unit of thermometer rows 0 to 14, one a
row, which moved the INL from 0.013 LSB with the array's rows as the
thermometer's.
