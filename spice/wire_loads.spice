*------------------------------------------------------------------------------
* wire_loads.spice  estimated wiring capacitance of the floating nodes
*------------------------------------------------------------------------------

* The kit has no device for wiring capacitance, so these are plain capacitors.
* The ramp's own wiring inside the array comes from its extraction. The route
* from the array to the comparator and the reset switch is not drawn: a 64 um
* spine and 40 um more of metal 4 over lower metal at ground, 8.4 aF/um2 and
* 36.7 aF/um an edge from the kit's extraction rules, 77 aF/um.

.subckt wire_loads ramp vhold vss

* ramp spine and route to the comparator and reset switch, 104 um
cramp_route  ramp   vss  8.0f

* Hold node replica, because a decision's kick is common mode only while the
* two nodes match. It copies the ramp's extracted wiring (signoff extract of
* the drawn array): 218.2 fF to the unit bottom plates, which a kick sees as
* ground since their drivers hold them, and 67.2 fF to VSS.
chold_grid   vhold  vss  285.4f
chold_route  vhold  vss  8.0f

.ends wire_loads
