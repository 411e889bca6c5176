.. ----------------------------------------------------------------------------
.. array_vref_attempts.rst  attempts at the ramp array's VREF budget
.. ----------------------------------------------------------------------------

=======================================
kerbstep ramp array VREF power attempts
=======================================

1. Target and result
====================

The ramp array is budgeted 4 uW from VREF at tt, 1 MS/s and a full-scale
input, which the design plan (section 4.5) bounds as C_array times VREF
squared a frame, 3.41 uW for 2.37 pF of MIM units at 1.2 V. The first drawn
array drew 6.17 uW. Its bottom-plate lanes run at 0.28 um pitch in the
column gaps, so each lane couples about 9.8 fF to the lanes of the rows
above and below it, and every coarse step charges that coupling from VREF.

Three drawings were tried, each changing which unit line reaches which
lane, and the third also the place of one lane. The unit order of attempt 3
is kept, because it meets DRC, LVS, the array's sign-off and the unit map
and leaves settling and the ramp-node parasitic no worse. It draws
4.58 uW. Attempt 1 drew 4.18 uW, the least, but raised the ramp-node
parasitic reading by 6.1 fF at ss. No attempt reached 4 uW, and
section 7 explains why the drawn array cannot reach it by lane order alone.

Every power figure comes from ``signoff sim signoff/kerbstep.toml power
--corner tt`` (figure vref_uw), every settling and parasitic figure at ss
from ``signoff sim signoff/kerbstep.toml ramp_step --corner ss``, and the
unit map from ``signoff sim signoff/kerbstep.toml unit_map --corner tt``,
each on the array extracted from that attempt's drawing. The array's own
sign-off is ``signoff run signoff/ramp_array.toml``, and its tt and ff
figures below are read from that run's ramp_step logs. The charge model is
``python3 scripts/vref_charge.py`` on the netlist that ``make pex`` writes.

2. Charge of a frame
====================

2.1 Model
---------

Every bottom plate is held at VSS or VREF by its inverter, every unit line
is at VSS or VDDD, and the ramp floats from the hold edge e12 to the result
edge e48. A step of the thermometer raises some lanes and lowers others.
VREF then supplies the change of charge on every capacitor whose one end is
on VREF after the step (a raised lane or a VREF rail). A raised lane i draws
the charge below::

   Q_i = VREF (C_vss,i + C_rails,i + sum of C_ij over lanes j still low)
         + C_u,i (VREF - dV) + C_line,i (VREF + VDDD)

where dV is the ramp's step, and every lane already high returns
C_u dV through its pull-up. A pair of coupled lanes raised at the same
edge costs nothing, and a pair raised at different edges costs C_ij VREF
once. When a lane falls while its neighbour stays high, the neighbour's
pull-up supplies C_ij VREF again.

The power deck converts p = 250 twice, back to back, and measures the
second frame. Its rows rise one an edge from e13 to e28. At e30 the
step-back lowers units 241 to 255, units 241 to 251 rise again one an edge
from e31 to e41, and every unit falls at e48. ``scripts/vref_charge.py``
runs that sequence on the extracted capacitances, with the MIM units at
their tt value (9.245 fF) and 60 fF on the ramp from outside the array
(comparator, reset switch and wiring). Between 0 and 120 fF there, the total
moves by 0.04 uW either way.

2.2 Drawn array
---------------

The table below lists the charge of a frame from VREF by the kind of
capacitor that carries it, for the first drawn array.

=====================================  ===========  ========
Capacitance                            pC a frame   uW
=====================================  ===========  ========
MIM unit, bottom plate to ramp         1.561        1.873
Bottom-plate wiring to ramp            0.144        0.173
Lanes of other rows                    1.680        2.017
Bottom plate to VSS                    1.011        1.214
Bottom plate to the VREF rails         0.118        0.142
Bottom plate to its own unit line      0.068        0.081
Bottom plate to other unit lines       0.162        0.195
Total, linear capacitances             4.745        5.694
Power deck                                          6.170
=====================================  ===========  ========

The coarse steps carry most of it, because every adjacent pair of lanes in
a column gap belongs to consecutive rows and rises a cycle apart. The power
deck reads 0.48 uW above the model. That is the inverters' own charge
(drain junctions, gate overlap and crowbar current), which the
capacitance-only extraction does not list, and it lay between 0.45 and
0.48 uW in every attempt.

2.3 Floor with ideal lanes
--------------------------

With the MIM units alone on the bottom plates and the same ramp load, the
frame draws 1.567 pC, 1.88 uW. That is 55 % of C_array VREF squared,
because the ramp floats and rises with the units, so a unit raised late in
the frame sees less than VREF across it. With the inverters' 0.46 uW the
floor of this array and driver is 2.34 uW. The drawn lanes, plates and
lines add their ground capacitance (1.21 uW to VSS, 0.14 uW to the rails,
0.28 uW to the unit lines, 0.17 uW to the ramp) whatever order they rise
in, which leaves 2.02 uW of the first drawing in the lane order's reach.

3. Attempt 1: unit lines by column
==================================

The unit lines were relabelled at the south edge so that each column's 16
units form one row of the thermometer (the unit at row r and column c of
the array is unit 16c + r). Every lane in a column gap then rises at the
same coarse step, and nothing else in the drawing changed. The model gave
3.73 uW (lanes of other rows 0.02 uW, lanes of one row 0.08 uW through the
fine steps), and the power deck 4.18 uW.

Settling at ss improved from 4.57 ns to 3.54 ns (5.53 ns to 4.10 ns to
0.05 LSB), because the lanes of a step no longer load each other. The
ramp-node parasitic read 139.2 fF at ss against 133.1 fF, and its
voltage-dependent part 13.7 fF against 5.9 fF, over that row's 12 fF. The
ramp_step deck takes its top reading from the 16-unit step of the last row
and counts those units as mean units. The last row is now column 15, whose
units are 19 aF light because their east neighbour is the dummy column, in
place of array row 15, 5 aF heavy from the strap and bus north of it. The
node's own capacitance did not change, and the reading moved by 0.25 fF for
each aF of the last row's units. The attempt was not kept, because the
reading is worse. Any other column as the last row is 1.3 aF heavy, which
at that rate would still read about 1 fF above the first drawing (an
estimate, not simulated).

4. Attempt 2: columns as rows, array row 15 kept
================================================

Array row 15 was kept as the last row of the thermometer, so that the top
reading sees the same units. Row k (0 to 14) took the units of column k in
array rows 0 to 14, and the unit of column 15 in array row k. Fifteen column
gaps then hold 15 lanes of one row beside the lane of array row 15, and the
gap of column 15 holds 15 lanes of consecutive rows as before. The model
gave 4.22 uW and the power deck 4.67 uW.

Of the 0.53 uW left in lanes of other rows, most is the coupling of about
9 fF between each array row 15 lane and the row 14 lane beside it. The
full-scale frame pays it three times: when row 15 rises, when the
step-back lowers 15 of its units, and when the fine steps raise them
again. Settling at ss read
4.57 ns (5.53 ns), the parasitic 133.1 fF, and its voltage-dependent part
7.1 fF, because the first row's 16-unit step now has column 0's units,
which moves the bottom reading.

5. Attempt 3: row 15's lane held off row 14
===========================================

With the unit order of attempt 2, the lane of array row 15 was moved from
6.95 um to 7.30 um east of its column's centre, still under the gap's VSS
shield (which ends at 7.48 um), so that 0.49 um instead of 0.14 um lies
between it and the row 14 lane. In column 5 its coupling to that lane fell
from 8.7 fF to 5.8 fF, and its capacitance to VSS rose by 0.1 fF. The
model gave 4.12 uW and the power deck 4.58 uW. Settling at ss improved to
4.36 ns (5.15 ns to 0.05 LSB), the parasitic read 132.8 fF and its
voltage-dependent part 6.8 fF. The unit map bench at tt found no unit
miswired and none left unchecked. ``signoff sim signoff/kerbstep.toml
unit_weights --corner tt,ss,ff`` gives an INL of the weights alone of
0.015 LSB at ff against 0.013 LSB before, because the 20 aF light caps of
column 15 are now the last unit of 15 rows. ``signoff sim
signoff/kerbstep.toml conversion --corner tt`` put every fixed input within
0.007 LSB of its bin and both wake-up frames in their own bins, with an LSB
of 4.453 mV and the transition into code 1 at 4.09 mV. This drawing is
kept.

6. Figures of the attempts
==========================

The table below lists each drawing's figures. Every drawing passed DRC and
LVS (``make layout drc lvs pex``), and ``signoff run
signoff/ramp_array.toml`` ended SIGNOFF PASS on the first drawing and on
attempts 1, 2 and 3, with the planted top-plate fault caught.

================================  ========  ========  ========  ========
Figure                            Before    1         2         3
================================  ========  ========  ========  ========
VREF, model (uW)                  5.69      3.73      4.22      4.12
VREF, power deck (uW)             6.17      4.18      4.67      4.58
Settling, 0.25 LSB, ss (ns)       4.57      3.54      4.57      4.36
Settling, 0.05 LSB, ss (ns)       5.53      4.10      5.53      5.15
Ramp parasitic, ss (fF)           133.1     139.2     133.1     132.8
Parasitic, voltage part, ss (fF)  5.9       13.7      7.1       6.8
Array sign-off settling, tt (ns)  3.51      2.72      3.51      3.32
Array sign-off settling, ss (ns)  4.72      3.65      4.71      4.45
Array sign-off settling, ff (ns)  2.93      2.30      2.93      2.81
Ramp parasitic, tt (fF)           124.6     130.7     124.6     124.3
Ramp parasitic, ff (fF)           117.5     123.5     117.5     117.2
================================  ========  ========  ========  ========

7. Why 4 uW is out of reach
===========================

Attempt 1 leaves 0.10 uW in lane-to-lane coupling and still draws 4.18 uW,
so no lane order of this drawing reaches 4 uW. What remains above the
floor of section 2.3 is the ground capacitance of the plates, lanes and
driver drains (1.14 uW to VSS in attempt 1). The units of row 0, whose
lanes are the shortest, still carry 1.9 fF each to VSS. Reaching 4 uW from
attempt 1 would need a sixth of the capacitance to VSS taken out as well,
with the ramp parasitic reading 6 fF worse. Any order that keeps array row
15 as the last row pays its lanes' coupling to row 14 three times in the
full-scale frame. Attempt 3 still has 0.40 uW in lanes of other rows, most
of it there, so the kept drawing stops at 4.58 uW. Lower figures would
need shorter lanes, with the drivers nearer their units, or the row 15
lanes taken out of the column gaps, and both change the floorplan.
