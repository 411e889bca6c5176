.. ----------------------------------------------------------------------------
.. unit_line_attempts.rst  unit-line timing in the 100 MHz stretch mode
.. ----------------------------------------------------------------------------

==================================
kerbstep unit-line timing attempts
==================================

1. Path and budget
==================

Each of the 256 unit lines is driven by one decode gate (an a21oi, a nor2 in
row 0) that reads bits of the 16-bit row thermometer and the 16-bit unit
thermometer. A row bit feeds the 16 gates of its own row and the 16 of the
row above, and a unit bit feeds one gate in each of the 16 rows. The design
plan, section 4.2, allows 1 ns from the controller's clock to a unit input.
In the 100 MHz stretch mode at tt, a line must switch within 1.9 ns of the
edge at the clk pin, because the strobe comes 5.4 ns after that edge and a
step settles to 0.25 LSB in 3.5 ns. With a clock tree of 1.2 ns this leaves
0.7 ns after the registers' clock (*kerbstep design notes*, section 1.6).
The constraints measure port budgets from the mean clock arrival at the
registers, and the 10 ns typical case of ``make flow`` reports the unit
lines against that 0.7 ns.

The controller as kept meets every constraint of the flow at 20 ns and
misses the stretch-mode budget at tt. Its figures, printed by
``make flow`` (7 min 1 s of wall time on two threads), are listed in the
table below.

============================  ==========
Figure                        Value
============================  ==========
violations                    0
setup_slack_ns (ss, ff)       +0.2997
hold_slack_ns (ss, ff)        +0.1378
tt at 10 ns, worst setup      -0.5714 ns
tt at 10 ns, worst hold       +0.2244 ns
============================  ==========

1.1 Routed path
---------------

The worst line at tt was u_b[73], from row register row[3] through the
routed netlist's own fanout and port buffers. Its stages, from the worst
path of the 10 ns typical report (``6_typical_10ns.rpt``, written by ``make
flow``) with the loads from OpenSTA's ``report_checks -fields {cap
fanout}`` on the same netlist and parasitics, are listed in the table
below. Each delay includes the wire into its stage and the constraints' 5 %
late derate.

==================================  =========  ==================  =========
Stage                               Cell       Load                Delay, ns
==================================  =========  ==================  =========
Row register, clock to output       dfrtp_2    23 pins, 95.9 fF    0.609
Fanout buffer                       buf_12     14 pins, 54.6 fF    0.256
Decode gate                         a21oi_1    7.9 fF              0.220
Port buffer                         buf_4      21.8 fF             0.190
Wire to the port                                                   0.001
Total after the register's clock                                   1.276
==================================  =========  ==================  =========

The register's clock arrived 0.005 ns before the mean, so the line missed
the 0.7 ns by 0.571 ns. The 32 row and unit registers drove all 512 decode
inputs, and the flow split each register's load into a fanout buffer tree.
None of the 256 lines met the budget, and the best missed it by 0.219 ns.

1.2 Floor with the kit's fastest cells
--------------------------------------

The registers need an asynchronous reset to zero, because pd and rst_n must
put every unit at VSS with the clock stopped, so dfrtp is the register.
``python3 scripts/unit_line_timing.py floor`` times a register and its
decode gates in OpenSTA at tt with the 5 % derate, the port's 20 fF and the
routed tree's 0.056 ns clock slew, and leaves every wire out. The fastest
choice of cells for each number of decode gates on one register is listed
in the table below.

==============================  ================================  =============
Gates on one register           Fastest cells                     Clock to port
==============================  ================================  =============
1                               dfrtp_1, a21oi_4                  0.587 ns
2                               dfrtp_2, a21oi_4                  0.637 ns
4                               dfrtp_2, a21oi_4                  0.693 ns
8                               dfrtp_2, a21oi_2                  0.766 ns
16                              dfrtp_2, a21oi_2                  0.862 ns
32                              dfrtp_2, a21oi_1                  0.989 ns
32, through a fanout buffer     dfrtp_1, buf_12, a21oi_2          0.860 ns
==============================  ================================  =============

With 32 gates a register the floor is 0.860 ns, 0.16 ns over the budget
before any wire. The budget needs at most four gates a register, which is
128 registers for the 512 decode inputs, and then leaves 7 ps for the wires
from a register to its gates and from a gate to its port. One or two gates
a register (256 to 512 registers) leave 0.06 to 0.11 ns. Only a register
for each line with no decode gate leaves room for routing, and that is the
256-register thermometer that the controller avoids for its leakage in
power-down.

1.3 Budget from the clock pin
-----------------------------

The 0.7 ns rests on a tree of 1.2 ns at tt. The routed tree's mean arrival
at tt was 0.886 ns, so the line of section 1.1 switched 2.157 ns after the
clk pin's edge, 0.26 ns after the 1.9 ns that the strobe allows. A change
that lengthens the tree moves the registers' mean clock, and the typical
case's reference with it, so each attempt below gives both figures.

2. Attempts
===========

Every attempt ran ``bash scripts/flow.sh build/flow_<attempt>`` (the flow
of ``make flow`` in its own folder) on two threads, with no other flow
running. The violations and the slacks at 20 ns are those that the script
prints. The tt columns come from ``python3 scripts/unit_line_timing.py
routed build/flow_<attempt>``, which reads the routed controller as the
10 ns typical case does. They give the worst and the median unit line's
setup slack against 0.7 ns, and the worst line's arrival after the clk
pin's edge, against the 1.9 ns that the strobe allows. The figures of each
attempt are listed in the table below, in ns.

====================  ==========  ======  ======  ======  =======  ========  ==========
Attempt               violations  setup   hold    tt      tt       tt from   Wall time
                                                  worst   median   the pin
====================  ==========  ======  ======  ======  =======  ========  ==========
Before the attempts   0           +0.300  +0.138  -0.571  -0.430   2.157     7 min 1 s
1 Repair target       0           -0.284  +0.139  -0.774  -0.401   2.359     8 min 41 s
2 Decode copies       0           +0.727  +0.181  -0.369  -0.237   2.135     8 min 37 s
3 North pins          4           +0.758  +0.157  -0.363  -0.232   2.151     about 32 min
4 Copies, repaired    0           +1.032  +0.181  -0.226  -0.141   1.994     6 min 22 s
====================  ==========  ======  ======  ======  =======  ========  ==========

2.1 Attempt 1, repair against the stretch-mode budget
------------------------------------------------------

The flow repairs setup at ss, where the unit lines' path is about 2.1 times
as long as at tt, so 0.7 ns at tt is about 1.5 ns at ss. The post-CTS step
set the unit budget to 1.5 ns before it read the constraints, so that the
repair after the tree and after global routing worked against it, and the
final report read the constraints again with the 3 ns budget. The repair
took every failing endpoint (``TNS_END_PERCENT`` 100).

After the tree the repair brought the worst slack against 1.5 ns from
-1.150 ns to -0.889 ns, with 42 gates resized, 32 buffers inserted and one
gate cloned, and stopped improving after 70 of its iterations. The split
loads and larger gates lay further from the pins, and after detailed
routing the worst line, u_b[241], ran from a dfrtp_4 through a buf_8 to an
a21oi_2 that drove 29.8 fF of wire to its port buffer, which drove 53 fF.
The worst line got slower at tt and at ss, and ss setup failed its 3 ns
budget by 0.284 ns. The median line gained 0.03 ns. The attempt was not
kept.

2.2 Attempt 2, decode copies of the thermometers
------------------------------------------------

The row and unit thermometers were each held again in four copies, loaded
from the same next values at every edge. The decode gates of column
quarter k read row copy k and those of row quarter k read unit copy k, so a
row copy bit drives eight gates and a unit copy bit four, and the
thermometers themselves drive only the next-state logic and the row and
unit outputs. Yosys merges registers that share an input, so each copy is
an instance of a small register module marked ``keep_hierarchy``, which the
flow's synthesis keeps apart. The Yosys-only synthesis of ``make synth``
reads the design flat and merges the copies again, which changes nothing at
its ports.

The design built with ``make logic model cosim synth``, and the logic bench
passed with ``build/logic/logic_bench
+model_params=tests/cases/logic_ideal.params`` (1076 frames, 0 failures)
and with ``tests/cases/logic_late_decision.params`` (149 frames, 0
failures). ``python3 scripts/logic_reset.py`` printed unknown_outputs 0,
and ``git apply --check tests/faults/step_back_one_row_short.patch`` still
applied. With that patch applied the logic bench failed from its first
frame (code 16 for 0.56 mV), as it does on the controller without copies.

The flow met every constraint with 0.727 ns of setup slack at 20 ns, and no
line needed repair. At tt the worst line, u_b[205], ran from a copy's
dfrtp_1 with eight gates (35.5 fF, 0.516 ns) to an a21oi_1 that drove
27.8 fF straight to its port (0.566 ns, with a 0.58 ns rise). The typical
slack improved by 0.20 ns, but the 128 added registers lengthened the tree,
whose mean arrival went from 0.886 ns to 1.066 ns at tt and from 1.727 ns
to 2.085 ns at ss. Measured from the clk pin, the worst line switched
0.022 ns earlier at tt and 0.069 ns earlier at ss (4.358 ns against
4.427 ns), so most of the gain in the typical case was its reference moving
with the tree. The decode gates were left at a21oi_1 because no line
failed at 20 ns, which led to attempt 4.

2.3 Attempt 3, unit lines in order on the north edge
----------------------------------------------------

Attempt 2's controller was run again with the 256 unit lines held on the
north edge in index order (``set_io_pin_constraint -group -order`` in
``IO_CONSTRAINTS``), the side and order of the array's driver row, so that
the gates of one copy bit lie along one stretch of the edge. The die had
grown to 185.4 um with the copies, and at the pin placer's default spacing
of two tracks the edge held 198 pins, so the pins were spaced one track
apart (``PLACE_PINS_ARGS``).

Detailed routing took 30 min 3 s and all 64 of its iterations, and left 4
metal spacing violations along the crowded edge. The run was stopped during
the fill step, and the fill and report steps were finished with the flow's
own make target on the routed database, followed by the 10 ns typical case
of ``scripts/flow.sh`` and ``python3 scripts/flow_figures.py``. The worst
line, u_b[207], had the same two stages as in attempt 2 (0.507 ns and
0.557 ns, against 0.516 ns and 0.566 ns), and its a21oi_1 still drove
27.4 fF, 20 fF of it the port's own load. The pins moved the figures by
less than 0.01 ns and cost the violation-free route, so the attempt was not
kept.

2.4 Attempt 4, decode copies with the repair target
---------------------------------------------------

Attempt 2's controller was run with attempt 1's repair target: 1.5 ns at ss
for the repair after the tree and after global routing, every failing
endpoint repaired, and the final report back at 3 ns. After the tree the
repair resized 328 gates and swapped 143 pins in 5 s, and took the worst
slack against 1.5 ns from -0.787 ns to -0.403 ns. After global routing it
resized 24 more, inserted 7 buffers and ended at -0.472 ns in 9 s. Of the
decode gates 240 became a21oi_2, and 62 registers became dfrtp_2.

At tt the worst line, u_b[172], ran from a copy's dfrtp_2 with eight gates
(46.9 fF, 0.524 ns) through an a21oi_2 (0.217 ns) and a port buffer
(0.178 ns). It misses the 0.7 ns by 0.226 ns and switches 1.994 ns after
the clk pin's edge, 0.094 ns after the 1.9 ns that the strobe allows. At ss
it switches 4.057 ns after the pin against 4.427 ns before the attempts,
inside the 5.13 ns that the design notes derive for ss. The flow met every
constraint at 20 ns with 1.032 ns of setup slack. The RTL is that of
attempt 2, so its logic checks stand. The attempt came closest, but it was
not kept, for the reasons of section 3.

3. Cost of the copies
=====================

Attempt 4 printed the figures listed in the table below from ``make flow``
on its files (6 min 41 s of wall time).

============================  ==========
Figure                        Value
============================  ==========
violations                    0
setup_slack_ns (ss, ff)       +1.0317
hold_slack_ns (ss, ff)        +0.1809
tt at 10 ns, worst setup      -0.2264 ns
tt at 10 ns, worst hold       +0.3083 ns
============================  ==========

The power-down deck simulates the routed netlist, so the copies add to its
leakage and its size. The cost is listed in the table below, from the
routed netlists (``6_final_cells.v``, with fill and tap cells), OpenSTA's
``report_power`` on the kit's ff_100C_1v95 Liberty with the clock at 20 ns,
and the transistors of the netlist that ``make routed`` converts for the
deck. The Liberty leakage is a state average and reads several times the
deck's current, so only its change is meant here.

==============================  ============  ============  ============
Figure                          Before        Attempt 2     Attempt 4
==============================  ============  ============  ============
Registers and latches           87            215           215
Cells other than fill and tap   1050          1021          1028
Port buffers (buf_4)            298           110           96
Liberty leakage, total          9.97 uW       13.77 uW      14.58 uW
Liberty leakage, registers      3.13 uW       7.62 uW       7.72 uW
Transistors in the routed deck  10,969        13,290        15,222
==============================  ============  ============  ============

Attempt 4's controller leaks 46 % more by its Liberty figure. Were the deck's
0.64 uA on vddd (*kerbstep design notes*, section 1.6) to grow in the same
ratio, it would reach about 0.94 uA, and the total about 1.35 uA against
the specification's 5 uA. The deck, which took 752 s and 8.8 GB with the
routed controller before, simulates 39 % more transistors. It was not run
for this document. That deck is already over its time budget (*kerbstep
design notes*, section 1.6), so the copies would lengthen the longest deck
of the sign-off run and raise its memory towards the 23 GB of the machine
that runs CI.

4. Conclusion
=============

The 0.7 ns after the registers' clock is out of reach for a decode gate
behind a thermometer register. The floor of section 1.2 needs at most four
gates a register and then leaves 7 ps for wiring, and attempt 4, with
eight gates a register and the flow's own sizing, misses by 0.226 ns.
Closing it would take 128 to 512 decode registers or a register for each
line, the leakage that the two thermometers were chosen to avoid. Measured
from the clk pin, where the strobe is timed, attempt 4 gains 0.163 ns
(1.994 ns against 2.157 ns) and still misses the 1.9 ns, for 128 more
registers and 39 % more transistors in the power-down deck. The controller
is therefore kept as it was, with 32 thermometer registers, the 10 ns
typical case stays a report, and the figure stays in the pending list. A
shorter clock tree would count in the figure from the clk pin and not in
the typical case, which measures from the tree's mean arrival.
