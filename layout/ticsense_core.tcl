proc snap_um {value} {
    return [format %.3f [expr {round($value * 200) / 200.0}]]um
}

proc rect {layer x0 y0 x1 y1} {
    box values [snap_um [expr {min($x0, $x1)}]] [snap_um [expr {min($y0, $y1)}]] \
        [snap_um [expr {max($x0, $x1)}]] [snap_um [expr {max($y0, $y1)}]]
    paint $layer
}

proc hwire {layer y x0 x1 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x0, $x1) - $half}] [expr {$y - $half}] [expr {max($x0, $x1) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y0 y1 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y0, $y1) - $half}] [expr {$x + $half}] [expr {max($y0, $y1) + $half}]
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

# a metal3 pad between via2 and via3 meets the minimum metal3 area
proc stack {x y from to} {
    if {$from <= 1 && $to >= 2} { via1 $x $y }
    if {$from <= 2 && $to >= 3} { via2 $x $y }
    if {$from <= 3 && $to >= 4} { via3 $x $y }
    if {$from <= 2 && $to >= 4} {
        rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
}

# local interconnect up to metal1; the pad is wider than the contact in x
proc mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.13}] [expr {$x + 0.15}] [expr {$y + 0.13}]
}

proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

proc tag {name layer x y} {
    box values [snap_um [expr {$x - 0.1}]] [snap_um [expr {$y - 0.1}]] [snap_um [expr {$x + 0.1}]] [snap_um [expr {$y + 0.1}]]
    label $name c $layer
}

proc place {cell name x y {orient 0}} {
    getcell $cell $orient child 0 0 parent [snap_um $x] [snap_um $y]
    identify $name
    select clear
}

addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
foreach leaf {balance_array preamp strongarm_latch bias_mirror} {
    gds read $leaf.gds
}
load ticsense_core -silent

# edges, and the leaves' origins
set south -12.0
set north 214.5
set preamp_x 44.0
set preamp_y 139.74
set latch_x 90.0
set latch_y 97.0
set mirror_x 111.4
set mirror_y 184.0

place balance_array xarray 0 0
place preamp xpreamp $preamp_x $preamp_y
place strongarm_latch xlatch $latch_x $latch_y
place bias_mirror xbias $mirror_x $mirror_y h

proc preamp_at {x y} {
    global preamp_x preamp_y
    return [list [expr {$preamp_x + $x}] [expr {$preamp_y + $y}]]
}

# spines: supplies and vref on metal2 down both sides, control lines up the east side
set vss_west -72.5
set vdd_west -73.5
set vss_east 151.5
set vdd_east 152.5
set vref_east 153.5
array set spine {eq 154.5 store 155.5 strobe 156.5 pd 157.5 decision 158.5 sleep 159.5}

# buffer row: a tap and a buf_2 for each line, each output under its array input
set row_y -8.0
set vss_rail $row_y
set vdd_rail [expr {$row_y + 2.72}]
set buffers {
    plate12 pref 1.35      plate11 ptest -22.4    plate10 psense -55.65
    plate9 p9 20.35        plate8 p8 34.6         plate7 p7 44.1
    plate6 p6 53.6         plate5 p5 63.1         plate4 p4 100.0
    plate3 p3 109.5        plate2 p2 119.0        plate1 p1 128.5
    plate0 p0 138.0        reset reset 88.6
    pd pd_drive 141.145    strobe strobe_drive 143.445
    store store_drive 145.745  eq eq_drive 148.045
    sleep sleep_drive 150.345
}
set row_west 0
set row_east 0
foreach {input output target} $buffers {
    set x [expr {$target - 1.145}]
    place sky130_fd_sc_hd__tapvpwrvgnd_1 tap_$input [expr {$x - 0.46}] $row_y
    place sky130_fd_sc_hd__buf_2 xbuf_$input $x $row_y
    set row_west [expr {min($row_west, $x - 0.46)}]
    set row_east [expr {max($row_east, $x + 1.84)}]

    # input down to the south edge
    mcon [expr {$x + 0.23}] [expr {$row_y + 1.19}]
    via1 [expr {$x + 0.23}] [expr {$row_y + 1.19}]
    vwire metal2 [expr {$x + 0.23}] [expr {$row_y + 1.19}] [expr {$south + 0.15}]
    set out_x [expr {$x + 1.145}]
    set out_y [expr {$row_y + 1.87}]
    mcon $out_x $out_y
    set pin_x($input) [expr {$x + 0.23}]
    set out($input) [list $out_x $out_y]
}
hwire metal1 $vss_rail $vdd_west $vdd_east 0.48
hwire metal1 $vdd_rail $vdd_west $vdd_east 0.48
rect nwell [expr {$row_west - 0.19}] [expr {$row_y + 1.305}] [expr {$row_east + 0.19}] [expr {$row_y + 2.91}]

# plate drives and reset straight up into the array's inputs
foreach input {plate12 plate11 plate10 plate9 plate8 plate7 plate6 plate5 plate4
        plate3 plate2 plate1 plate0 reset} {
    lassign $out($input) x y
    stack $x $y 1 3
    vwire metal3 $x $y -0.55 0.3
}
via2 88.6 -0.7

# control drives east along their own tracks, then up the east spines
set track -4.2
foreach input {pd strobe store eq sleep} {
    lassign $out($input) x y
    via1 $x $y
    vwire metal2 $x $y $track 0.28
    via2 $x $track
    hwire metal3 $track $x $spine($input)
    via2 $spine($input) $track
    set spine_low($input) $track
    set track [expr {$track + 0.8}]
}

# supplies: the west spine feeds the array's rails and the buffer row, the east
# spine the blocks above the array
vwire metal2 $vss_west [expr {$south + 0.3}] 93.0 0.6
vwire metal2 $vdd_west [expr {$south + 0.3}] 7.94 0.6
via1 $vss_west $vss_rail
via1 $vdd_west $vdd_rail
hwire metal1 0.24 $vss_west -70.2 0.48
via1 $vss_west 0.24
hwire metal1 7.94 $vdd_west -70.2 0.48
via1 $vdd_west 7.94
vwire metal2 $vss_east $vss_rail [expr {$north - 0.3}] 0.6
vwire metal2 $vdd_east $vdd_rail [expr {$north - 0.3}] 0.6
via1 $vss_east $vss_rail
via1 $vdd_east $vdd_rail

# vref from the north edge to the east end of the array's vref rail
vwire metal2 $vref_east 16.4 [expr {$north - 0.15}]
hwire metal1 16.4 147.0 $vref_east 0.48
via1 $vref_east 16.4

# top and hold leave the west end of their straps and rise as a pair over a
# grounded plane, on metal1 rather than metal3 to keep top's added capacitance
# within its budget; hold's loop makes up the 13.25 um between inp and inn
# and the 12 um between the two straps, so both come to 192.8 um
set top_x -10.5
set hold_x -7.0
set top_exit 74.5
set hold_exit 86.5
lassign [preamp_at 0 56.625] inp_x inp_y
lassign [preamp_at 0 43.375] inn_x inn_y
set loop_low 120.0
set loop_high 122.5
set loop_x [expr {$hold_x + 16.125}]

hwire metal4 $top_exit 5.9 $top_x 0.3
vwire metal4 $top_x $top_exit [expr {$north - 0.15}] 0.3
hwire metal4 $inp_y $top_x $inp_x 0.3
stack $inp_x $inp_y 2 4

hwire metal4 $hold_exit 5.9 $hold_x 0.3
vwire metal4 $hold_x $hold_exit $loop_low 0.3
hwire metal4 $loop_low $hold_x $loop_x 0.3
vwire metal4 $loop_x $loop_low $loop_high 0.3
hwire metal4 $loop_high $loop_x $hold_x 0.3
vwire metal4 $hold_x $loop_high $inn_y 0.3
hwire metal4 $inn_y $hold_x $inn_x 0.3
stack $inn_x $inn_y 2 4

rect metal1 -11.5 72.0 -4.2 93.0
rect metal1 -11.5 93.0 10.3 [expr {$north - 0.5}]
hwire metal1 93.0 $vss_west -11.5 0.6
via1 $vss_west 93.0

# latp and latn from the storage capacitors' bottom plates to the latch inputs;
# latp doubles back on a track of its own to the turn, so that both come to the
# same length and run as a pair from the turn to the latch. The lower track faces
# the array's grounded top row, so the pair is twisted twice, latn crossing on
# metal2, and each lies beside that row for the same length.
lassign [preamp_at 18.7 -42.24] latp_x preamp_bottom
set latn_x [expr {$preamp_x - 18.7}]
set latp_return 96.1
set latp_track 95.2
set latn_track 94.0
set latp_turn 39.6
set twist_west 41.6
set twist_east 84.0
set input_y [expr {$latch_y + 5.275}]
vwire metal3 $latp_x $latp_return [expr {$preamp_bottom + 0.1}] 0.4
hwire metal3 $latp_return $latp_x $latp_turn 0.4
vwire metal3 $latp_turn $latp_return $latp_track 0.4
hwire metal3 $latp_track $latp_turn $twist_west 0.4
vwire metal3 $twist_west $latp_track $latn_track 0.4
hwire metal3 $latn_track $twist_west $twist_east 0.4
vwire metal3 $twist_east $latn_track $latp_track 0.4
hwire metal3 $latp_track $twist_east [expr {$latch_x - 3.2}] 0.4
vwire metal3 [expr {$latch_x - 3.2}] $latp_track $input_y 0.4
stack [expr {$latch_x - 3.2}] $input_y 1 3

# latn runs beside the array's grounded row over more of its length than latp, so
# a grounded metal4 strip over latp's return track makes up the difference
set trim_west 8.0
set trim_east 62.7
stack $trim_west $latp_return 1 4
hwire metal4 $latp_return $trim_west $trim_east 0.6

proc crossing {x from_y to_y} {
    set west [expr {$x - 1.0}]
    set east [expr {$x + 1.0}]
    via2 $west $from_y
    vwire metal2 $west $from_y $to_y 0.28
    hwire metal2 $to_y $west $east 0.28
    via2 $east $to_y
}
vwire metal3 $latn_x $latn_track [expr {$preamp_bottom + 0.1}] 0.4
hwire metal3 $latn_track $latn_x [expr {$twist_west - 1.0}] 0.4
crossing $twist_west $latn_track $latp_track
hwire metal3 $latp_track [expr {$twist_west + 1.0}] [expr {$twist_east - 1.0}] 0.4
crossing $twist_east $latp_track $latn_track
hwire metal3 $latn_track [expr {$twist_east + 1.0}] [expr {$latch_x + 3.2}] 0.4
vwire metal3 [expr {$latch_x + 3.2}] $latn_track $input_y 0.4
stack [expr {$latch_x + 3.2}] $input_y 1 3

# strobe comes down the latch's axis from above
set strobe_y 120.0
vwire metal2 $spine(strobe) $spine_low(strobe) $strobe_y
stack $spine(strobe) $strobe_y 2 4
hwire metal4 $strobe_y $spine(strobe) $latch_x
vwire metal4 $latch_x $strobe_y [expr {$latch_y + 7.0}]
via3 $latch_x [expr {$latch_y + 7.0}]

# decision and decided leave the latch between its rails on metal1
set out_y [expr {$latch_y + 14.8}]
rect metal1 [expr {$latch_x - 9.1}] [expr {$out_y - 0.3}] [expr {$latch_x - 6.7}] [expr {$out_y + 0.3}]
rect metal1 [expr {$latch_x + 6.7}] [expr {$out_y - 0.3}] [expr {$latch_x + 9.1}] [expr {$out_y + 0.3}]
set decision_x [expr {$latch_x - 8.8}]
set decided_x [expr {$latch_x + 8.8}]
set decision_y 118.0
via1 $decision_x $out_y
vwire metal2 $decision_x $out_y $decision_y
via2 $decision_x $decision_y
hwire metal3 $decision_y $decision_x $spine(decision)
via2 $spine(decision) $decision_y
vwire metal2 $spine(decision) $decision_y [expr {$south + 0.15}]

# preamplifier logic inputs: metal4 across the load bank, dropped on metal3
# between the trunks to the gate tracks
lassign [preamp_at 0 -9.0] unused vref_y
lassign [preamp_at 0 -8.0] unused decided_y
lassign [preamp_at 0 -7.0] unused eq_y
lassign [preamp_at 0 -6.0] unused store_y
proc drop {x y0 y1} {
    via3 $x $y0
    vwire metal3 $x $y0 $y1
    via2 $x $y1
}

via1 $decided_x $out_y
vwire metal2 $decided_x $out_y $decided_y
stack $decided_x $decided_y 2 4
hwire metal4 $decided_y $decided_x [expr {$preamp_x + 1.5}]
drop [expr {$preamp_x + 1.5}] $decided_y [lindex [preamp_at 0 -24.4] 1]

vwire metal2 $spine(eq) $spine_low(eq) $eq_y
stack $spine(eq) $eq_y 2 4
hwire metal4 $eq_y $spine(eq) [expr {$preamp_x - 1.2}]
drop [expr {$preamp_x - 1.2}] $eq_y [lindex [preamp_at 0 -23.8] 1]

# store reaches its track on both sides alike, so that its edge moves latp and latn together
vwire metal2 $spine(store) $spine_low(store) $store_y
stack $spine(store) $store_y 2 4
hwire metal4 $store_y $spine(store) [expr {$preamp_x - 13.56}]
foreach side {-1 1} {
    drop [expr {$preamp_x + $side * 13.56}] $store_y [lindex [preamp_at 0 -25.0] 1]
}

stack $vref_east $vref_y 2 4
hwire metal4 $vref_y $vref_east [expr {$preamp_x - 9.5}]
drop [expr {$preamp_x - 9.5}] $vref_y [lindex [preamp_at 0 -27.5] 1]

# bias lines from the mirror to the preamplifier on metal4
proc mirror_at {x y} {
    global mirror_x mirror_y
    return [list [expr {$mirror_x - $x}] [expr {$mirror_y + $y}]]
}
foreach {from_x from_y layer at_x at_y} {
    26.25 2.0 2 11.0 37.36
    18.5 6.4 3 0 66.7
    5.5 10.32 3 13.0 68.36
} {
    lassign [mirror_at $from_x $from_y] x y
    stack $x $y $layer 4
    lassign [preamp_at $at_x $at_y] to_x to_y
    vwire metal4 $x $y $to_y
    hwire metal4 $to_y $x $to_x
    stack $to_x $to_y 2 4
}

# pd from its spine to the mirror's inverter gate
lassign [mirror_at 0.875 5.75] pd_x pd_y
set pd_via [expr {$pd_x + 5.0}]
vwire metal2 $spine(pd) $spine_low(pd) $pd_y
stack $spine(pd) $pd_y 2 4
hwire metal4 $pd_y $spine(pd) $pd_via
stack $pd_via $pd_y 1 4
hwire metal1 $pd_y [expr {$pd_x - 0.1}] $pd_via 0.23

# sleep from its spine over the east spines to the mirror's pin, clear of the
# ibias riser
lassign [mirror_at -0.4 6.9] sleep_x sleep_y
set sleep_via [expr {$sleep_x + 2.7}]
vwire metal2 $spine(sleep) $spine_low(sleep) $sleep_y
stack $spine(sleep) $sleep_y 2 4
hwire metal4 $sleep_y $spine(sleep) $sleep_via
stack $sleep_via $sleep_y 2 4
hwire metal2 $sleep_y $sleep_x $sleep_via 0.28

# ibias up to the north edge
lassign [mirror_at 2.15 4.1] x y
via2 $x $y
set ibias_x [expr {$x + 4.15}]
hwire metal3 $y $x $ibias_x
vwire metal3 $ibias_x $y [expr {$north - 0.15}]

# supply branches from the east spines
proc branch {y x0 spine_x} {
    hwire metal1 $y $x0 $spine_x 0.48
    via1 $spine_x $y
}
branch [expr {$latch_y + 0.24}] [expr {$latch_x + 7.3}] $vss_east
branch [expr {$latch_y + 10.84}] [expr {$latch_x + 7.3}] $vdd_east
branch [lindex [mirror_at 0 1.4] 1] [expr {$mirror_x + 0.5}] $vss_east
branch [lindex [mirror_at 0 11.65] 1] [expr {$mirror_x + 0.7}] $vdd_east
branch [lindex [preamp_at 0 42.64] 1] [expr {$preamp_x + 24.5}] $vss_east
branch [lindex [preamp_at 0 72.04] 1] [expr {$preamp_x + 25.1}] $vdd_east

# sensor bottom plate up the west side to the north edge
via3 -60.0 17.4
vwire metal4 -60.0 17.4 [expr {$north - 0.15}]

# pins: the analog edge on the north, the logic edge on the south
set top_edge [expr {$north - 0.5}]
pin vdd metal2 [expr {$vdd_west - 0.3}] $south [expr {$vdd_west + 0.3}] [expr {$south + 0.5}]
pin vss metal2 [expr {$vss_west - 0.3}] $south [expr {$vss_west + 0.3}] [expr {$south + 0.5}]
pin vref metal2 [expr {$vref_east - 0.15}] $top_edge [expr {$vref_east + 0.15}] $north
pin ibias metal3 [expr {$ibias_x - 0.15}] $top_edge [expr {$ibias_x + 0.15}] $north
pin sense_top metal4 [expr {$top_x - 0.15}] $top_edge [expr {$top_x + 0.15}] $north
pin sense_bot metal4 -60.15 $top_edge -59.85 $north
foreach input {plate12 plate11 plate10 plate9 plate8 plate7 plate6 plate5 plate4
        plate3 plate2 plate1 plate0 reset eq store strobe pd sleep} {
    set x $pin_x($input)
    pin $input metal2 [expr {$x - 0.15}] $south [expr {$x + 0.15}] [expr {$south + 0.5}]
}
pin decision metal2 [expr {$spine(decision) - 0.15}] $south [expr {$spine(decision) + 0.15}] [expr {$south + 0.5}]
box values [snap_um [expr {$vdd_east - 0.3}]] [snap_um $top_edge] [snap_um [expr {$vdd_east + 0.3}]] [snap_um $north]
label vdd c metal2
port make
box values [snap_um [expr {$vss_east - 0.3}]] [snap_um $top_edge] [snap_um [expr {$vss_east + 0.3}]] [snap_um $north]
label vss c metal2
port make

# inner nets named for the extraction
tag hold metal4 $hold_x 150.0
tag latp metal3 [expr {$latch_x - 4.0}] $latp_track
tag latn metal3 [expr {$latch_x - 4.0}] $latn_track
tag decided metal2 $decided_x 125.0
tag eq_drive metal2 $spine(eq) 60.0
tag store_drive metal2 $spine(store) 60.0
tag strobe_drive metal2 $spine(strobe) 60.0
tag pd_drive metal2 $spine(pd) 60.0
tag sleep_drive metal2 $spine(sleep) 60.0

select top cell
expand
gds write ticsense_core.gds
lef write ticsense_core.lef -hide
quit -noprompt
