#------------------------------------------------------------------------------
# ramp_array.tcl  ramp array and driver row, drawn from the kit's generators
#------------------------------------------------------------------------------

# Units are um. Rows and columns are the array's own, and unit_of names the
# unit line that drives each cap.
# Run from the project root with the kit's magicrc; writes build/layout.

drc off
random seed 1
snap internal

set out_dir build/layout
file mkdir $out_dir

#------------------------------------------------------------------------------
# Floorplan
#------------------------------------------------------------------------------

set rows            16
set columns         16
set column_pitch    10.6
set row_pitch       3.6

# lane of unit row r in its column's east gap, and the gap's VSS shield. Row
# 15's lane is held off row 14's, because the two rise at different steps.
set lane_start      2.75
set lane_pitch      0.28
set last_lane       7.30
set shield_west     2.38
set shield_east     7.48

# driver row: inverter g at 2.48 + 2.65 g, rails every 2.9 um
set driver_start    2.48
set driver_pitch    2.65
set driver_base    -24.0
set decap_y        -35.8
set south_edge     -48.0

# ramp straps over the caps and on across the north dummy row to a bus
# beyond it; the south end stops at the south dummy row's plate
set strap_west      0.375
set strap_east      0.675
set link_half       0.15
set strap_bottom    [expr {-$row_pitch + 1.2}]
set bus_bottom      [expr {$rows * $row_pitch + 1.2 + 1.5}]
set bus_top         [expr {$bus_bottom + 0.3}]

# fan-out from the array lanes to the driver tracks
set jog_top        -7.5
set bar_bottom     -7.0
set bar_top        -6.0

# supply spines at the ends of the driver row, and the marked feeds
set vref_spine_w   {-3.4 -2.4}
set vss_spine_w    {-5.0 -4.0}
set vref_spine_e   {172.3 173.3}
set vss_spine_e    {174.2 175.2}
set feed_length     3.0
set feed_width      0.5

#------------------------------------------------------------------------------
# Drawing procedures
#------------------------------------------------------------------------------

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
               [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}

proc place {cell x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
}

proc clear {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    erase $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
}

# A kit device drawn once by its generator; returns the cell it made.
proc device {name args} {
    load scratch
    box values 0 0 0 0
    eval magic::gencell $name scratch_$name$::device_count $args
    set cell [instance list celldef scratch_$name$::device_count]
    incr ::device_count
    return $cell
}
set device_count 0

#------------------------------------------------------------------------------
# Kit devices
#------------------------------------------------------------------------------

set cap_cell  [device sky130::sky130_fd_pr__cap_mim_m3_1 w 2 l 2 nx 1 ny 1]
set nfet_up   [device sky130::sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0]
set nfet_down [device sky130::sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 guard 0 topc 0 botc 1]
set pfet      [device sky130::sky130_fd_pr__pfet_01v8_lvt w 0.42 l 0.35 nf 1 guard 0 topc 0 botc 0]
set decap     [device sky130::sky130_fd_pr__nfet_01v8 w 20 l 5 nf 32 guard 1 topc 1 botc 1]

#------------------------------------------------------------------------------
# Unit and dummy cells
#------------------------------------------------------------------------------

# Cap contact geometry (generator): top plate on metal 4 at x < 0.075, bottom
# plate metal 3 from -1.93 to 1.93, its own metal 4 contact at 1.43 to 1.91.

# unit: bottom plate tab and via2 at the same place in every unit; its top
# plate is linked to the strap where the unit is placed
load ramp_unit
place $cap_cell 0 0
rect via2 1.05 -0.14  1.33  0.14
rect m2   1.005 -0.14 1.375 0.14

# dummy beside the array edges: both plates to VSS through the bottom plate,
# which joins the east gap's shield
load ramp_dummy
place $cap_cell 0 0
rect m4   0.075 -0.4  1.50  0.4
rect m3   1.90  -0.6  2.50  0.6

# dummy under a strap: the top plate goes west to the west gap's shield, so
# the strap passes it without a contact
load ramp_dummy_strap
place $cap_cell 0 0
rect m4  -3.65  -0.4 -1.50  0.4
rect via3 -3.62 -0.16 -3.30 0.16
rect m3   1.90  -0.6  2.50  0.6

#------------------------------------------------------------------------------
# Driver cell
#------------------------------------------------------------------------------

# Inverter on a VSS rail at y = 0: pull-down nfet at 0.75, pull-up pfet at
# 2.01, VREF rail at 2.9. Gates joined in poly, drains on a metal 2 strap,
# gate reached by via1 and via2 from its metal 3 unit line. The flipped cell
# is the same mirrored about its VSS rail.
proc draw_driver {cell sign nfet pfet} {
    load $cell
    set s $sign
    # a one-contact generator cell is centred on its bounding box, which puts
    # the channel 0.155 um off its origin
    place $nfet 0 [expr {$s * 0.905}]
    place $pfet 0 [expr {$s * 2.01}]
    rect poly -0.165 [expr {$s * 1.35}] 0.165 [expr {$s * 1.72}]

    # sources to their rails
    rect m1 -0.335 [expr {$s * 0.3}] -0.105 [expr {$s * 0.7}]
    rect m1 -0.435 [expr {$s * 2.1}] -0.205 [expr {$s * 2.5}]

    # drains
    rect m1    0.06  [expr {$s * 0.54}] 0.38  [expr {$s * 0.96}]
    rect via1  0.09  [expr {$s * 0.62}] 0.35  [expr {$s * 0.88}]
    rect m1    0.175 [expr {$s * 1.8}]  0.465 [expr {$s * 2.22}]
    rect via1  0.19  [expr {$s * 1.88}] 0.45  [expr {$s * 2.14}]
    rect m2    0.09  [expr {$s * 0.59}] 0.45  [expr {$s * 2.17}]

    # gate
    rect m1   -0.83  [expr {$s * 1.11}]  0.145 [expr {$s * 1.38}]
    rect via1 -0.76  [expr {$s * 1.115}] -0.50 [expr {$s * 1.375}]
    rect m2   -0.815 [expr {$s * 1.09}]  -0.445 [expr {$s * 1.40}]
    rect via2 -0.77  [expr {$s * 1.105}] -0.49 [expr {$s * 1.385}]
    rect m3   -0.795 [expr {$s * 1.08}]  -0.465 [expr {$s * 1.41}]
}
draw_driver ramp_driver       1 $nfet_up   $pfet
draw_driver ramp_driver_flip -1 $nfet_down $pfet

#------------------------------------------------------------------------------
# Top cell
#------------------------------------------------------------------------------

load ramp_array

proc column_x {c} { return [expr {$c * $::column_pitch}] }
proc row_y {r}    { return [expr {$r * $::row_pitch}] }
proc driver_x {g} { return [expr {$::driver_start + $g * $::driver_pitch}] }

# driver of unit row r: inverter column r / 4, driver row 3 - r % 4 (D at the
# top takes the westmost lane), so the lanes fan out without crossing
proc driver_of {r c} {
    set i [expr {$r / 4}]
    set j [expr {3 - $r % 4}]
    return [list [expr {4 * $c + $i}] $j]
}
set lane_offset {1.22 0.94 0.66 0.27}

# Unit line of the cap at row r, column c. The caps of a column in rows 0
# to 14 are one row of the thermometer, so the lanes in a gap rise together
# and their coupling draws nothing from VREF. Array row 15 stays the last
# thermometer row, whose step ramp_step reads for the ramp parasitic, and
# column 15 gives one cap to each other row.
proc unit_of {r c} {
    if {$r == 15} {
        return [expr {240 + $c}]
    }
    if {$c == 15} {
        return [expr {16 * $r + 15}]
    }
    return [expr {16 * $c + $r}]
}

#------------------------------------------------------------------------------
# Units and dummy ring
#------------------------------------------------------------------------------

# Every unit has a unit or a dummy on each of its eight sides.
for {set r -1} {$r <= $rows} {incr r} {
    for {set c -1} {$c <= $columns} {incr c} {
        set x [column_x $c]
        set y [row_y $r]
        set edge_column [expr {$c < 0 || $c >= $columns}]
        set edge_row    [expr {$r < 0 || $r >= $rows}]
        if {$edge_column} {
            place ramp_dummy $x $y
        } elseif {$edge_row} {
            place ramp_dummy_strap $x $y
        } else {
            place ramp_unit $x $y
            rect m4 [expr {$x + 0.075}] [expr {$y - $link_half}] [expr {$x + $strap_west}] [expr {$y + $link_half}]
        }
    }
}

#------------------------------------------------------------------------------
# Ramp straps and bus
#------------------------------------------------------------------------------

# One strap a column over the caps only, and a bus beyond the north dummy
# row: no other net's wire runs under or beside them. Each strap crosses the
# gaps on both sides of every unit, row 0's and row 15's included.
#
# Straps, links and bus are at the metal 4 minimum width. Magic's extraction
# gives each edge of ramp metal nearly the same fringe to VSS whatever lies
# under it, so wider or higher metal only adds. Each strap keeps the minimum
# spacing from the top plates, which lets it pass the north dummies straight.
for {set c 0} {$c < $columns} {incr c} {
    set x [column_x $c]
    rect m4 [expr {$x + $strap_west}] $strap_bottom [expr {$x + $strap_east}] $bus_top
}
set last [expr {$columns - 1}]
rect m4 [expr {[column_x 0] + $strap_west}] $bus_bottom [expr {[column_x $last] + $strap_east}] $bus_top
pin ramp m4 [expr {[column_x 7] + $strap_west}] $bus_bottom [expr {[column_x 7] + $strap_east}] $bus_top

#------------------------------------------------------------------------------
# Gap shields
#------------------------------------------------------------------------------

# Continuous VSS metal 3 over every column gap, so no bottom-plate wire is
# seen from the ramp metal; joined by a bar south of the array.
set array_top [expr {[row_y $rows] + 1.2}]
for {set c -1} {$c <= $columns} {incr c} {
    set x [column_x $c]
    rect m3 [expr {$x + $shield_west}] $bar_bottom [expr {$x + $shield_east}] $array_top
}
rect m3 [expr {[column_x -1] + $shield_west}] $bar_bottom \
        [expr {[column_x $columns] + $shield_east}] $bar_top

#------------------------------------------------------------------------------
# Bottom-plate lanes
#------------------------------------------------------------------------------

# Unit r of a column owns lane r of the gap east of it. Lanes of lower rows
# end south of unit r, so its stub crosses no other lane.
set block_top [expr {$driver_base + 11.6}]
for {set c 0} {$c < $columns} {incr c} {
    set x [column_x $c]
    for {set r 0} {$r < $rows} {incr r} {
        set y [row_y $r]
        set lane [expr {$x + $lane_start + $r * $lane_pitch}]
        if {$r == 15} {
            set lane [expr {$x + $last_lane}]
        }
        lassign [driver_of $r $c] g j
        set target [expr {[driver_x $g] + [lindex $lane_offset $j]}]

        rect m2 [expr {$x + 1.375}] [expr {$y - 0.1}] [expr {$lane + 0.07}] [expr {$y + 0.1}]
        if {$r == 0} {
            rect m2 [expr {$lane - 0.07}] $block_top [expr {$lane + 0.07}] [expr {$y + 0.1}]
            continue
        }
        set jog [expr {$jog_top - (15 - $r) * $lane_pitch}]
        rect m2 [expr {$lane - 0.07}] [expr {$jog - 0.07}] [expr {$lane + 0.07}] [expr {$y + 0.1}]
        rect m2 [expr {$lane - 0.07}] [expr {$jog - 0.07}] [expr {$target + 0.07}] [expr {$jog + 0.07}]
        rect m2 [expr {$target - 0.07}] $block_top [expr {$target + 0.07}] [expr {$jog + 0.07}]
    }
}

#------------------------------------------------------------------------------
# Driver row
#------------------------------------------------------------------------------

# Rows A and C stand on a VSS rail, B and D hang from one, so that A and B,
# and C and D, share a VREF rail and its nwell.
set drain_top    {2.17 5.21 7.97 11.01}
set lane_jog     {2.9 5.8 8.7 0}
set gate_y       {1.245 4.555 7.045 10.355}
set track_offset {-0.63 -1.26 -1.89 -2.52}

set driver_count [expr {4 * $columns}]
for {set g 0} {$g < $driver_count} {incr g} {
    set x [driver_x $g]
    place ramp_driver      $x $driver_base
    place ramp_driver_flip $x [expr {$driver_base + 5.8}]
    place ramp_driver      $x [expr {$driver_base + 5.8}]
    place ramp_driver_flip $x [expr {$driver_base + 11.6}]

    # lanes step west onto their drain straps, one row at a time
    for {set j 0} {$j < 4} {incr j} {
        set from [expr {$x + [lindex $lane_offset $j]}]
        set to   [expr {$x + 0.27}]
        set top  [expr {$driver_base + [lindex $drain_top $j]}]
        if {$j == 3} {
            rect m2 [expr {$to - 0.07}] $top [expr {$to + 0.07}] $block_top
            continue
        }
        set jog [expr {$driver_base + [lindex $lane_jog $j]}]
        rect m2 [expr {$from - 0.07}] [expr {$jog - 0.07}] [expr {$from + 0.07}] $block_top
        rect m2 [expr {$to - 0.07}]   [expr {$jog - 0.07}] [expr {$from + 0.07}] [expr {$jog + 0.07}]
        rect m2 [expr {$to - 0.07}]   $top                 [expr {$to + 0.07}]   [expr {$jog + 0.07}]
    }

    # unit lines rise from the south edge and step east onto their gates
    for {set j 0} {$j < 4} {incr j} {
        set track [expr {$x + [lindex $track_offset $j]}]
        set via   [expr {$driver_base + [lindex $gate_y $j]}]
        set half [expr {$j == 0 ? 0.165 : 0.15}]
        rect m3 [expr {$track - $half}] $south_edge [expr {$track + $half}] [expr {$via + 0.165}]
        rect m3 [expr {$track - $half}] [expr {$via - 0.165}] [expr {$x - 0.465}] [expr {$via + 0.165}]
    }
}

# unit line ports at the south edge
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        lassign [driver_of $r $c] g j
        set track [expr {[driver_x $g] + [lindex $track_offset $j]}]
        pin u_b_[unit_of $r $c] m3 [expr {$track - 0.15}] $south_edge \
            [expr {$track + 0.15}] [expr {$south_edge + 0.3}]
    }
}

#------------------------------------------------------------------------------
# Rails, wells and taps
#------------------------------------------------------------------------------

set west_vref [lindex $vref_spine_w 0]
set east_vref [lindex $vref_spine_e 1]
set west_vss  [lindex $vss_spine_w 0]
set east_vss  [lindex $vss_spine_e 1]
set tap_west  [expr {$west_vss + 0.2}]
set tap_east  [expr {$east_vss - 0.2}]

foreach base {0 5.8 11.6} {
    set y [expr {$driver_base + $base}]
    rect m1 $west_vss [expr {$y - 0.4}] $east_vss [expr {$y + 0.4}]
    rect psd $tap_west [expr {$y - 0.25}] $tap_east [expr {$y + 0.25}]
    rect li  $tap_west [expr {$y - 0.17}] $tap_east [expr {$y + 0.17}]
}
foreach base {2.9 8.7} {
    set y [expr {$driver_base + $base}]
    rect m1 $west_vref [expr {$y - 0.54}] $east_vref [expr {$y + 0.54}]
    rect nwell [expr {$west_vref - 0.5}] [expr {$y - 1.58}] [expr {$east_vref + 0.5}] [expr {$y + 1.58}]
    rect nsd [expr {$west_vref + 0.2}] [expr {$y - 0.3}] [expr {$east_vref - 0.2}] [expr {$y + 0.3}]
    rect li  [expr {$west_vref + 0.2}] [expr {$y - 0.17}] [expr {$east_vref - 0.2}] [expr {$y + 0.17}]
}

# tap contacts, two an inverter column, clear of the source stubs
for {set g 0} {$g < $driver_count} {incr g} {
    set x [driver_x $g]
    foreach dx {0.9 1.6} {
        set cx [expr {$x + $dx}]
        foreach base {0 5.8 11.6} {
            set y [expr {$driver_base + $base}]
            rect psc  [expr {$cx - 0.085}] [expr {$y - 0.085}] [expr {$cx + 0.085}] [expr {$y + 0.085}]
            rect mcon [expr {$cx - 0.085}] [expr {$y - 0.085}] [expr {$cx + 0.085}] [expr {$y + 0.085}]
        }
        foreach base {2.9 8.7} {
            set y [expr {$driver_base + $base}]
            rect nsc  [expr {$cx - 0.085}] [expr {$y - 0.085}] [expr {$cx + 0.085}] [expr {$y + 0.085}]
            rect mcon [expr {$cx - 0.085}] [expr {$y - 0.085}] [expr {$cx + 0.085}] [expr {$y + 0.085}]
        }
    }
}

#------------------------------------------------------------------------------
# VREF decoupling
#------------------------------------------------------------------------------

# 32 fingers of 20 x 5 um under the unit lines, gates on the port vref,
# sources and drains on their own bus that reaches VSS through a marked feed.
set decap_x [expr {([driver_x 0] - 2.56 + [driver_x [expr {$driver_count - 1}]] + 1.29) / 2}]
place $decap $decap_x $decap_y

foreach side {1 -1} {
    set y1 [expr {$decap_y + $side * 10.16}]
    set y2 [expr {$decap_y + $side * 10.9}]
    rect m1 $west_vref $y1 $east_vref $y2
}
foreach side {-1 1} {
    set x [expr {$decap_x + $side * 85.7}]
    rect m1 [expr {$x - 0.3}] [expr {$decap_y - 10.9}] [expr {$x + 0.3}] [expr {$decap_y + 10.9}]
}
for {set k 0} {$k <= 32} {incr k} {
    set x [expr {$decap_x - 84.64 + 5.29 * $k}]
    rect m1   [expr {$x - 0.16}] [expr {$decap_y - 0.2}] [expr {$x + 0.16}] [expr {$decap_y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$decap_y - 0.13}] [expr {$x + 0.13}] [expr {$decap_y + 0.13}]
}
rect m2 $west_vss [expr {$decap_y - 0.3}] $east_vss [expr {$decap_y + 0.3}]
pin vref m1 $west_vref [expr {$decap_y + 10.16}] [expr {$west_vref + 0.6}] [expr {$decap_y + 10.9}]

#------------------------------------------------------------------------------
# Spines and marked feeds
#------------------------------------------------------------------------------

# The only paths from the decoupling to the drivers are these four segments,
# drawn with the kit's metal 2 resistor marker so that the capacitance-only
# extraction keeps them. The rails they feed are hand-sized beside them.
set vref_bus [expr {$decap_y + 10.53}]
foreach spine [list $vref_spine_w $vref_spine_e] {
    lassign $spine x1 x2
    set xc [expr {($x1 + $x2) / 2}]
    rect m2 $x1 [expr {$vref_bus - 0.37}] $x2 [expr {$driver_base + 8.7 + 0.54}]
    rect via1 [expr {$x1 + 0.05}] [expr {$vref_bus - 0.3}] [expr {$x2 - 0.05}] [expr {$vref_bus + 0.3}]
    foreach base {2.9 8.7} {
        set y [expr {$driver_base + $base}]
        rect via1 [expr {$x1 + 0.05}] [expr {$y - 0.45}] [expr {$x2 - 0.05}] [expr {$y + 0.45}]
    }
    set feed_bottom [expr {$vref_bus + 0.4}]
    set feed_top    [expr {$feed_bottom + $feed_length}]
    clear m2 $x1 $feed_bottom $x2 $feed_top
    rect rm2 [expr {$xc - $feed_width / 2}] $feed_bottom [expr {$xc + $feed_width / 2}] $feed_top
}

foreach spine [list $vss_spine_w $vss_spine_e] side {1 -1} {
    lassign $spine x1 x2
    set xc [expr {($x1 + $x2) / 2}]
    rect m2 $x1 [expr {$decap_y - 0.3}] $x2 $bar_top
    foreach base {0 5.8 11.6} {
        set y [expr {$driver_base + $base}]
        rect via1 [expr {$x1 + 0.1}] [expr {$y - 0.32}] [expr {$x2 - 0.1}] [expr {$y + 0.32}]
    }
    rect via2 [expr {$xc - 0.14}] [expr {($bar_bottom + $bar_top) / 2 - 0.14}] \
              [expr {$xc + 0.14}] [expr {($bar_bottom + $bar_top) / 2 + 0.14}]

    # decoupling bus feed, between the spine and the end of the decoupling
    set inner [expr {$side > 0 ? $x2 : $x1}]
    set f1 [expr {$inner + $side * 0.1}]
    set f2 [expr {$f1 + $side * $feed_length}]
    clear m2 $f1 [expr {$decap_y - 0.3}] $f2 [expr {$decap_y + 0.3}]
    rect rm2 $f1 [expr {$decap_y - $feed_width / 2}] $f2 [expr {$decap_y + $feed_width / 2}]
}
pin vss m2 [lindex $vss_spine_w 0] [expr {$driver_base - 0.4}] [lindex $vss_spine_w 1] [expr {$driver_base + 0.4}]

#------------------------------------------------------------------------------
# Output
#------------------------------------------------------------------------------

select top cell
box values 0 0 0 0
gds write $out_dir/ramp_array.gds
puts "ramp_array: wrote $out_dir/ramp_array.gds"
quit -noprompt
