*------------------------------------------------------------------------------
* wire_loads.spice  estimated wiring capacitance of the floating nodes
*------------------------------------------------------------------------------

* The kit has no device for wiring capacitance, so these are plain capacitors.
* Basis: 16 metal 4 column straps, 0.4 um wide and 64 um long, over an 18 by 18
* grid of 4 um pitch (the units and their dummy ring). About 40 % of a strap's
* length runs over the gaps between bottom plates, where it sees the substrate
* and lower metal at ground: 8.4 aF/um2 and 36.7 aF/um an edge from the kit's
* extraction rules, so 77 aF/um. The route to the comparator and the reset
* switch is a 64 um spine and 40 um of the same metal.

.subckt wire_loads ramp vhold vss

* ramp top-plate grid, 410 um over gaps; dropped once the array is extracted
cramp_grid   ramp   vss  31.5f
* ramp spine and route to the comparator and reset switch, 104 um
cramp_route  ramp   vss  8.0f

* Hold node replica, because a decision's kick is common mode only while the
* two nodes match. It follows the extracted grid once the array is drawn.
chold_grid   vhold  vss  31.5f
chold_route  vhold  vss  8.0f

.ends wire_loads
