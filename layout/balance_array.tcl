# reset gates, drawn with the switch cell's helpers
proc draw_reset_gates {} {
    global reset_cell
    set previous [cellname list window]
    load reset_gates -silent
    set width 7.40

    set nmos [switch_device nfet_01v8 0.42 0.15]
    set pmos [switch_device pfet_01v8 0.42 0.15]
    set nmos_lvt [switch_device nfet_01v8_lvt 1 0.5]
    set pmos_lvt [switch_device pfet_01v8_lvt 1 0.5]

    switch_rails $width 5.20

    # reset inverter, reset_n up to the pmos gates
    switch_inverter 1 0.6 $nmos $pmos via
    switch_box 1 metal2 0.24 0 0.56 12.285
    switch_box 1 metal1 0.705 5.10 0.935 6.57
    switch_box 1 metal1 0.705 6.43 2.96 6.57
    switch_via 1 2.8 6.5
    switch_box 1 metal2 2.64 6.34 2.96 11.68

    # transmission gates to vref, node on the left
    set pins {}
    foreach gate {1.6 4.0 6.4} {
        switch_place 2 $nmos_lvt $gate 3.135 0
        switch_place 2 $pmos_lvt $gate 5.0 v
        switch_mcon 2 $gate 3.755
        switch_mcon 2 $gate 4.36
        foreach y {2.9 5.3} {
            switch_via 2 [expr {$gate - 0.395}] $y
            switch_via 2 [expr {$gate + 0.395}] $y
        }
        switch_box 1 metal2 [expr {$gate - 0.555}] 10.42 [expr {$gate - 0.235}] 16.80
        switch_box 1 metal2 [expr {$gate + 0.235}] 10.42 [expr {$gate + 0.555}] 16.56
        switch_via 1 [expr {$gate + 0.395}] 16.40
        lappend pins [format "%.3f %.3f" [expr {$gate - 0.555}] [expr {$gate - 0.235}]]
    }

    # reset and reset_n buses across the gates
    switch_box 2 metal1 0.24 3.64 6.545 3.87
    switch_via 2 0.4 3.755
    switch_box 2 metal1 1.455 4.245 6.545 4.475
    switch_via 2 2.8 4.36

    switch_pin reset metal2 0.24 0 0.56 0.30
    foreach name {top bridge hold} range $pins {
        lassign $range x0 x1
        switch_pin $name metal2 $x0 16.50 $x1 16.80
    }

    array set reset_cell [list width $width height 16.80 \
        vss {0.00 0.48} vss_upper {15.40 15.88} vdd {7.70 8.18} vref {16.16 16.64} \
        reset {0.24 0.56} top [lindex $pins 0] bridge [lindex $pins 1] hold [lindex $pins 2]]
    select top cell
    property FIXED_BBOX "0 0 [expr {round($width * 100)}] 1680"
    if {$previous ne "(UNNAMED)"} {
        load $previous -silent
    }
}

proc snap_um {value} {
    return [format %.3f [expr {round($value * 200) / 200.0}]]um
}

proc rect {layer x0 y0 x1 y1} {
    box values [snap_um $x0] [snap_um $y0] [snap_um $x1] [snap_um $y1]
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect metal4 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via4 {x y} {
    rect metal5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
}

proc label_on {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
}

# a pin of the row taken up to metal3, or to metal4
proc pin_stack {x height {to_metal4 1}} {
    rect metal2 [expr {$x - 0.14}] [expr {$height - 0.3}] [expr {$x + 0.14}] [expr {$height + 0.8}]
    rect metal3 [expr {$x - 0.2}] [expr {$height + 0.25}] [expr {$x + 0.2}] [expr {$height + 0.95}]
    via2 $x [expr {$height + 0.6}]
    if {$to_metal4} {
        via3 $x [expr {$height + 0.6}]
    }
}

# the unit extracts to 32.0 fF at tt with its contact and routing, and Cb to
# one unit and the bridge node's parasitic over 31; the pitch stays that of
# the 3.85 um unit, so that every spacing and shield keeps its coupling
set unit_size 3.74
set bridge_size 3.78

# unit pitch and track offsets, relative to the unit origin
set bridge_shift [expr {($bridge_size - $unit_size) / 2}]
set bridge_contact [expr {$bridge_size / 2 + 0.14}]
set pitch_x 7.6
set pitch_y 6.0
set array_y 29.5
set columns 19
set rows 11
set strap {-2.0 -1.4}
set track_x {1.45 1.85 2.25}

proc site_x {column} {
    global pitch_x
    return [expr {$column * $pitch_x}]
}

proc site_y {row} {
    global pitch_y array_y
    return [expr {$array_y + $row * $pitch_y}]
}

# switch cells
load balance_array -silent
source [file join [file dirname [file normalize [info script]]] bottom_switch.tcl]
draw_reset_gates
load balance_array -silent

# one unit capacitor, placed at every site
load mim_unit -silent
box values 0 0 0 0
set parameters [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set parameters w $unit_size
dict set parameters l $unit_size
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit {*}$parameters
set unit_cell [lindex [cellname list children mim_unit] 0]

# Cb is 0.57 fF over a unit at tt, the bridge node's 17.1 fF of parasitic over 31
load mim_bridge -silent
box values 0 0 0 0
dict set parameters w $bridge_size
dict set parameters l $bridge_size
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 bridge_unit {*}$parameters
set bridge_cell [lindex [cellname list children mim_bridge] 0]
load balance_array -silent

# site map
for {set column 0} {$column < $columns} {incr column} {
    for {set row 0} {$row < $rows} {incr row} {
        set site($column,$row) vss
    }
}
array set plate_name {
    9 plate9 8 plate8 7 plate7 6 plate6 5 plate5 ref plate_ref test plate_test
    4 plate4 3 plate3 2 plate2 1 plate1 0 plate0
}

# top-plate group, columns west to east, rows south to north
set top_group {
    {test test test test test test test}
    {ref ref test test test ref ref}
    {8 8 ref 9 ref 8 8}
    {9 9 9 9 9 9 9}
    {7 7 6 5 6 7 7}
    {9 9 9 9 9 9 9}
    {8 8 ref 9 ref 8 8}
    {ref ref test test test ref ref}
    {test test test test test test test}
}
set column 1
foreach units $top_group {
    set row 1
    foreach unit $units {
        set site($column,$row) $plate_name($unit)
        incr row
    }
    incr column
}

# bridge group: corners and the site beside Cb stay dummies
set bridge_group {
    {- 3 3 4 3 3 -}
    {4 4 4 4 4 4 4}
    {2 2 1 0 1 2 2}
    {4 4 4 4 4 4 4}
    {- 3 3 4 3 3 -}
}
set column 13
foreach units $bridge_group {
    set row 1
    foreach unit $units {
        if {$unit ne "-"} {
            set site($column,$row) $plate_name($unit)
        }
        incr row
    }
    incr column
}
set site(12,7) bridge
for {set column 1} {$column <= 16} {incr column} {
    set site($column,9) hold
}

# units; Cb is mirrored so that its bottom-plate contact, which is on top,
# faces the top-plate group and not the bridge group
for {set column 0} {$column < $columns} {incr column} {
    for {set row 0} {$row < $rows} {incr row} {
        set x [site_x $column]
        set y [site_y $row]
        if {$site($column,$row) eq "bridge"} {
            # Cb is wider than a unit, so it is shifted to keep its west edge
            getcell $bridge_cell child 0 0 parent [snap_um [expr {$x + $bridge_shift}]] [snap_um $y] h
        } else {
            getcell $unit_cell child 0 0 parent [snap_um $x] [snap_um $y]
        }
        identify C_${column}_${row}
    }
}

proc bottom_on_vss {column row} {
    global site
    return [expr {[info exists site($column,$row)] && $site($column,$row) in {vss hold}}]
}

# dummies: top plate onto the bottom-plate contact
for {set column 0} {$column < $columns} {incr column} {
    for {set row 0} {$row < $rows} {incr row} {
        set x [site_x $column]
        set y [site_y $row]
        if {$site($column,$row) eq "vss"} {
            rect metal4 [expr {$x + 0.9}] [expr {$y - 0.5}] [expr {$x + 2.5}] [expr {$y + 0.5}]
        }
    }
}

# vss bottom plates joined on metal3
for {set column 0} {$column < $columns} {incr column} {
    for {set row 0} {$row < $rows} {incr row} {
        if {![bottom_on_vss $column $row]} continue
        set x [site_x $column]
        set y [site_y $row]
        if {[bottom_on_vss [expr {$column + 1}] $row]} {
            rect metal3 [expr {$x + 2.8}] [expr {$y - 1.0}] [expr {$x + $pitch_x - 2.8}] [expr {$y + 1.0}]
        }
        if {[bottom_on_vss $column [expr {$row + 1}]]} {
            rect metal3 [expr {$x - 2.0}] [expr {$y + 2.0}] [expr {$x - 0.5}] [expr {$y + $pitch_y - 2.0}]
        }
    }
}

# top net: a strap over each column, joined north of the group
lassign $strap strap_west strap_east
for {set column 1} {$column <= 9} {incr column} {
    set x [site_x $column]
    rect metal4 [expr {$x + $strap_west}] [expr {[site_y 1] - 3.3}] [expr {$x + $strap_east}] [expr {[site_y 7] + 3.3}]
}

# grounded metal4 between each bottom-plate contact and the next column
for {set column 0} {$column <= 9} {incr column} {
    set x [site_x $column]
    rect metal4 [expr {$x + 2.5}] [expr {[site_y 0] - 0.5}] [expr {$x + 4.3}] [expr {[site_y 0] + 0.5}]
    rect metal4 [expr {$x + 3.7}] [expr {[site_y 0] - 0.5}] [expr {$x + 4.3}] [expr {[site_y 7] + 2.1}]
}
set top_channel [expr {[site_x 11] + 3.3}]
rect metal4 [expr {[site_x 1] + $strap_west}] [expr {[site_y 7] + 2.7}] [expr {$top_channel + 1.4}] [expr {[site_y 7] + 3.3}]

# top joined to the bottom-plate contact of Cb, and the channel down to the reset gates
rect metal4 [expr {$top_channel + 1.2}] [expr {[site_y 7] - $bridge_contact}] [expr {[site_x 12] - 2.6}] [expr {[site_y 7] + $bridge_contact}]
label_on top metal4 $top_channel [site_y 4] [expr {$top_channel + 1.4}] [expr {[site_y 4] + 1.0}]

# bridge: straps over the bridge group joined above row 3, a channel down the
# east side of the Cb column, and Cb joined on its far side from top
set bridge_channel [expr {[site_x 12] + 3.7}]
foreach column {13 14 15 16 17} {
    set x [site_x $column]
    set first [expr {$column in {13 17} ? 2 : 1}]
    set last [expr {$column in {13 17} ? 6 : 7}]
    rect metal4 [expr {$x + $strap_west}] [expr {[site_y $first] - 1.7}] [expr {$x + $strap_east}] [expr {[site_y $last] + 1.7}]
}
rect metal4 $bridge_channel [expr {[site_y 3] + 2.7}] [expr {[site_x 17] + $strap_east}] [expr {[site_y 3] + 3.3}]
rect metal4 $bridge_channel 23.4 [expr {$bridge_channel + 0.6}] [expr {[site_y 3] + 3.3}]
rect metal4 [expr {[site_x 12] + 2.2}] [expr {[site_y 7] + 1.0}] [expr {[site_x 12] + 4.3}] [expr {[site_y 7] + 1.3}]
rect metal4 [expr {[site_x 12] + 4.0}] [expr {[site_y 7] + 1.0}] [expr {[site_x 12] + 4.3}] [expr {[site_y 7] + 3.3}]
rect metal4 [expr {[site_x 12] + 4.0}] [expr {[site_y 7] + 2.7}] [expr {[site_x 14] + $strap_east}] [expr {[site_y 7] + 3.3}]
rect metal4 [expr {[site_x 14] + $strap_west}] [site_y 7] [expr {[site_x 14] + $strap_east}] [expr {[site_y 7] + 3.3}]
label_on bridge metal4 $bridge_channel [site_y 2] [expr {$bridge_channel + 0.6}] [expr {[site_y 2] + 1.0}]

# the Cb column's dummies joined into one grounded metal4 wall between the
# top and bridge channels, closing the row gaps that would let them face
rect metal4 [expr {[site_x 12] + $strap_west}] [expr {[site_y 0] - 1.0}] [expr {[site_x 12] + 0.9}] [expr {[site_y 6] + 1.0}]

# grounded metal4 between the ends of the top and bridge straps above Cb
rect metal4 [expr {[site_x 12] - 1.6}] [expr {[site_y 7] + 2.5}] [expr {[site_x 12] - 0.4}] [expr {[site_y 8] - 1.0}]

# hold: joined north of its row, down on metal5 above the dummy columns
for {set column 1} {$column <= 16} {incr column} {
    set x [site_x $column]
    rect metal4 [expr {$x + $strap_west}] [site_y 9] [expr {$x + $strap_east}] [expr {[site_y 9] + 3.3}]
}
rect metal4 [expr {[site_x 1] + $strap_west}] [expr {[site_y 9] + 2.7}] [expr {[site_x 16] + $strap_east}] [expr {[site_y 9] + 3.3}]
set hold_x [expr {[site_x 10] + 3.9}]
rect metal4 [expr {$hold_x - 0.7}] [expr {[site_y 9] + 2.2}] [expr {$hold_x + 0.7}] [expr {[site_y 9] + 3.8}]
via4 $hold_x [expr {[site_y 9] + 3.0}]
rect metal5 [expr {$hold_x - 0.8}] 18.6 [expr {$hold_x + 0.8}] [expr {[site_y 9] + 3.8}]
label_on hold metal5 [expr {$hold_x - 0.8}] [site_y 5] [expr {$hold_x + 0.8}] [expr {[site_y 5] + 1.6}]

# the two dummy columns under hold joined into a grounded metal4 floor, cut
# only where the top strap crosses
rect metal4 [expr {[site_x 10] + $strap_west}] [expr {[site_y 0] - 1.0}] [expr {[site_x 11] + 0.9}] [expr {[site_y 7] + 2.3}]
rect metal4 [expr {[site_x 10] + $strap_west}] [expr {[site_y 7] + 3.7}] [expr {[site_x 11] + 0.9}] [expr {[site_y 8] + 3.3}]

# grounded shield between the dummy row and hold
for {set column 0} {$column < $columns} {incr column} {
    set x [site_x $column]
    rect metal4 [expr {$x + $strap_west}] [site_y 8] [expr {$x + $strap_east}] [expr {[site_y 8] + 3.3}]
}
rect metal4 [expr {[site_x 0] + $strap_west}] [expr {[site_y 8] + 2.7}] [expr {[site_x 18] + $strap_east}] [expr {[site_y 8] + 3.3}]

# bottom-plate tracks on metal2 under each column, one per plate net
set left_band {plate9 plate8 plate7 plate6 plate5 plate_ref plate_test}
set right_band {plate4 plate3 plate2 plate1 plate0}
set index 0
foreach net $left_band {
    set band_y($net) [expr {19.0 + $index}]
    incr index
}
set index 0
foreach net $right_band {
    set band_y($net) [expr {19.0 + $index}]
    incr index
}
foreach column {1 2 3 4 5 6 7 8 9 13 14 15 16 17} {
    set x [site_x $column]
    set nets {}
    for {set row 7} {$row >= 1} {incr row -1} {
        set net $site($column,$row)
        if {[string match plate* $net] && $net ni $nets} {
            lappend nets $net
            set north($net) [site_y $row]
        }
    }
    foreach net $nets slot [lrange $track_x 0 [expr {[llength $nets] - 1}]] {
        set track [expr {$x + $slot}]
        rect metal2 [expr {$track - 0.1}] [expr {$band_y($net) - 0.2}] [expr {$track + 0.1}] [expr {$north($net) + 0.3}]
        via2 $track $band_y($net)
        lappend band_points($net) $track
        for {set row 1} {$row <= 7} {incr row} {
            if {$site($column,$row) eq $net} {
                via2 $track [site_y $row]
            }
        }
    }
}

# switch row: sensor, test and reference, bits 9 to 5, reset gates, bits 4 to 0
set row_order {sense sense sense sense test test test ref ref 9 9 8 7 6 5 reset 4 3 2 1 0}
array set control {
    sense psense test ptest ref pref 9 p9 8 p8 7 p7 6 p6 5 p5 4 p4 3 p3 2 p2 1 p1 0 p0
}

# the reset gates sit below the dummy columns, with gaps on both sides that
# keep the plate risers away from top, bridge and hold
set reset_x [expr {[site_x 11] + 4.6}]
set row_gap 4.0
set west_gap 16.0
set reset_flip [expr {[lindex $reset_cell(top) 0] > [lindex $reset_cell(bridge) 0]}]
proc reset_pin {name} {
    global reset_cell reset_x reset_flip
    lassign $reset_cell($name) pin0 pin1
    set middle [expr {($pin0 + $pin1) / 2.0}]
    if {$reset_flip} {
        return [expr {$reset_x + $reset_cell(width) - $middle}]
    }
    return [expr {$reset_x + $middle}]
}

set row_start [expr {$reset_x - $west_gap - 15 * $switch_cell(width)}]
set x $row_start
set cell_index 0
foreach entry $row_order {
    if {$entry eq "reset"} {
        if {$reset_flip} {
            getcell reset_gates child 0 0 parent [snap_um [expr {$reset_x + $reset_cell(width)}]] 0um h
        } else {
            getcell reset_gates child 0 0 parent [snap_um $reset_x] 0um
        }
        identify reset_gates_0
        set x [expr {$reset_x + $reset_cell(width) + $row_gap}]
        continue
    }
    getcell bottom_switch child 0 0 parent [snap_um $x] 0um
    identify switch_$cell_index
    incr cell_index
    lassign $switch_cell(plate) pin0 pin1
    set plate_x [expr {$x + ($pin0 + $pin1) / 2.0}]
    lassign $switch_cell(in) pin0 pin1
    set in_x [expr {$x + ($pin0 + $pin1) / 2.0}]
    lappend inputs($control($entry)) $in_x
    if {$entry eq "sense"} {
        lappend sense_points $plate_x
    } else {
        lappend riser($plate_name($entry)) $plate_x
    }
    set x [expr {$x + $switch_cell(width)}]
    if {$entry eq "5"} {
        set x [expr {$x + $west_gap}]
    }
}
set row_end $x

# rails and well across the gaps
foreach {gap_x gap} [list [expr {$reset_x - $west_gap}] $west_gap [expr {$reset_x + $reset_cell(width)}] $row_gap] {
    foreach rail {vss vdd vss_upper vref} {
        lassign $switch_cell($rail) rail0 rail1
        rect metal1 $gap_x $rail0 [expr {$gap_x + $gap}] $rail1
    }
    rect nwell $gap_x 4.15 [expr {$gap_x + $gap}] 11.73
}
foreach {name rail} {vss vss vdd vdd vref vref} {
    lassign $switch_cell($rail) rail0 rail1
    label_on $name metal1 [expr {$reset_x - 3.0}] $rail0 [expr {$reset_x - 1.0}] $rail1
}

# plate pins up to the bands on metal2
set cell_top $switch_cell(height)
foreach net [concat $left_band $right_band] {
    foreach plate_x $riser($net) {
        rect metal2 [expr {$plate_x - 0.14}] [expr {$cell_top - 0.3}] [expr {$plate_x + 0.14}] [expr {$band_y($net) + 0.2}]
        via2 $plate_x $band_y($net)
        lappend band_points($net) $plate_x
    }
    set points [lsort -real $band_points($net)]
    rect metal3 [expr {[lindex $points 0] - 0.3}] [expr {$band_y($net) - 0.25}] [expr {[lindex $points end] + 0.3}] [expr {$band_y($net) + 0.25}]
    label $net c metal3
}

# sensor plate
foreach plate_x $sense_points {
    rect metal2 [expr {$plate_x - 0.14}] [expr {$cell_top - 0.3}] [expr {$plate_x + 0.14}] [expr {$cell_top + 0.8}]
    via2 $plate_x [expr {$cell_top + 0.6}]
}
set points [lsort -real $sense_points]
label_on sense_bot metal3 [expr {[lindex $points 0] - 0.3}] [expr {$cell_top + 0.35}] [expr {[lindex $points end] + 0.3}] [expr {$cell_top + 0.85}]

# inputs below the row
foreach name [array names inputs] {
    foreach in_x $inputs($name) {
        rect metal2 [expr {$in_x - 0.14}] -1.0 [expr {$in_x + 0.14}] 0.3
        via2 $in_x -0.7
    }
    set points [lsort -real $inputs($name)]
    label_on $name metal3 [expr {[lindex $points 0] - 0.3}] -0.95 [expr {[lindex $points end] + 0.3}] -0.45
}
set reset_pin [reset_pin reset]
label_on reset metal2 [expr {$reset_pin - 0.14}] -1.0 [expr {$reset_pin + 0.14}] 0.3

# top, bridge and hold down to the reset gates: top from the west on metal4,
# bridge from the east on metal4 and then metal3, hold on metal5 across a
# grounded metal4 plate that covers the bridge
foreach net {top bridge hold} {
    set pin($net) [reset_pin $net]
    pin_stack $pin($net) $cell_top [expr {$net ne "bridge"}]
}
set top_y [expr {$cell_top + 0.4}]
rect metal4 $top_channel $top_y [expr {$top_channel + 1.4}] [expr {[site_y 7] + 3.3}]
rect metal4 $top_channel $top_y [expr {$pin(top) + 0.3}] [expr {$top_y + 0.6}]

set bridge_y 23.4
rect metal4 $bridge_channel $bridge_y [expr {$bridge_channel + 0.6}] [expr {$bridge_y + 0.6}]
rect metal4 [expr {$pin(bridge) - 0.3}] $bridge_y [expr {$bridge_channel + 0.6}] [expr {$bridge_y + 0.6}]
via3 $pin(bridge) [expr {$bridge_y + 0.3}]
rect metal3 [expr {$pin(bridge) - 0.2}] [expr {$cell_top + 0.25}] [expr {$pin(bridge) + 0.2}] [expr {$bridge_y + 0.5}]

set hold_y 19.4
rect metal5 [expr {$hold_x - 0.8}] [expr {$hold_y - 0.8}] [expr {$pin(hold) + 0.8}] [expr {$hold_y + 0.8}]
rect metal4 [expr {$pin(hold) - 0.59}] [expr {$cell_top + 0.4}] [expr {$pin(hold) + 0.59}] [expr {$hold_y + 0.59}]
via4 $pin(hold) $hold_y

# grounded metal4: beside the zone, between top and bridge, over the bridge
# where hold crosses, and between the bridge jog and hold
set top_shield [expr {($pin(top) + $pin(bridge)) / 2.0}]
set hold_shield [expr {($pin(bridge) + $pin(hold)) / 2.0}]
foreach shield [list [expr {[site_x 10] - 0.3}] $top_shield [expr {[site_x 13] - 2.0}]] {
    rect metal4 [expr {$shield - 0.3}] [expr {$cell_top + 0.4}] [expr {$shield + 0.3}] [expr {[site_y 0] - 0.5}]
}
rect metal4 [expr {$top_shield - 0.3}] [expr {$cell_top + 0.4}] [expr {$hold_shield + 0.2}] [expr {$bridge_y - 0.4}]
rect metal4 [expr {$top_shield - 0.3}] [expr {$bridge_y - 2.0}] [expr {[site_x 13] - 1.7}] [expr {$bridge_y - 1.4}]
foreach shield [list $top_shield $hold_shield] {
    rect metal2 [expr {$shield - 0.15}] [expr {$cell_top + 0.15}] [expr {$shield + 0.15}] [expr {$cell_top + 1.1}]
    rect metal3 [expr {$shield - 0.2}] [expr {$cell_top + 0.15}] [expr {$shield + 0.2}] [expr {$hold_y + 1.0}]
    via2 $shield [expr {$cell_top + 0.6}]
    via3 $shield [expr {$cell_top + 0.6}]
    via3 $shield [expr {$hold_y + 0.6}]
}

# supplies: vss joined to the dummy ring at the east end
lassign $switch_cell(vss) rail0 rail1
rect metal1 [expr {$row_end - 0.5}] $rail0 [expr {$row_end + 2.6}] $rail1
set vss_x [expr {$row_end + 2.0}]
set vss_low [expr {($rail0 + $rail1) / 2.0}]
via1 $vss_x $vss_low
lassign $switch_cell(vss_upper) rail0 rail1
rect metal1 [expr {$row_end - 0.5}] $rail0 [expr {$row_end + 2.6}] $rail1
set vss_y [expr {($rail0 + $rail1) / 2.0}]
via1 $vss_x $vss_y
rect metal2 [expr {$vss_x - 0.2}] $vss_low [expr {$vss_x + 0.2}] $vss_y
rect metal2 [expr {$vss_x - 0.2}] [expr {$vss_y - 0.2}] [expr {$vss_x + 0.2}] [expr {$vss_y + 0.5}]
via2 $vss_x [expr {$vss_y + 0.3}]
rect metal3 [expr {$vss_x - 0.5}] [expr {$vss_y}] [expr {$vss_x + 0.5}] [expr {[site_y 0] + 1.0}]
rect metal3 [expr {[site_x 18] + 2.0}] [expr {[site_y 0] - 1.0}] [expr {$vss_x + 0.5}] [expr {[site_y 0] + 1.0}]

select top cell
expand
gds write balance_array.gds
quit -noprompt
