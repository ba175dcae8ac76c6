proc snap_um {value} {
    return [format %.3f [expr {round($value * 200) / 200.0}]]um
}

proc rect {layer x0 y0 x1 y1} {
    box values [snap_um $x0] [snap_um $y0] [snap_um $x1] [snap_um $y1]
    paint $layer
}

# a rectangle drawn on the west side and its mirror image on the east side
proc pair {layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    rect $layer [expr {-$x1}] $y0 [expr {-$x0}] $y1
}

proc mcon {x y} {
    rect locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc pin {name layer x0 y0 x1 y1} {
    box values [snap_um $x0] [snap_um $y0] [snap_um $x1] [snap_um $y1]
    label $name c $layer
    port make
}

proc tag {name layer x0 y0 x1 y1} {
    box values [snap_um $x0] [snap_um $y0] [snap_um $x1] [snap_um $y1]
    label $name c $layer
}

# the generator places one instance; keep its cell and place copies with getcell
proc device {type w l {nf 1}} {
    box values 0 0 0 0
    set params [dict merge [sky130::sky130_fd_pr__${type}_defaults] \
        [list w $w l $l nf $nf guard 0 topc 1 botc 0 viagate 0]]
    magic::gencell sky130::sky130_fd_pr__$type latch_scratch {*}$params
    select cell latch_scratch
    set cell [instance list celldef latch_scratch]
    delete
    select clear
    return $cell
}

proc place {cell x y orient} {
    getcell $cell $orient child 0 0 parent [snap_um $x] [snap_um $y]
    select clear
}

# substrate and well rails across the whole block, tap strips inset like the
# array's switch cells
proc vss_rail {x0 x1 y} {
    rect metal1 $x0 $y $x1 [expr {$y + 0.48}]
    rect ptap $x0 [expr {$y + 0.125}] $x1 [expr {$y + 0.415}]
    rect locali $x0 [expr {$y + 0.07}] $x1 [expr {$y + 0.41}]
    rect psc [expr {$x0 + 0.2}] [expr {$y + 0.185}] [expr {$x1 - 0.2}] [expr {$y + 0.355}]
    rect mcon [expr {$x0 + 0.2}] [expr {$y + 0.155}] [expr {$x1 - 0.2}] [expr {$y + 0.325}]
}

proc vdd_rail {x0 x1 y} {
    rect metal1 $x0 $y $x1 [expr {$y + 0.48}]
    rect ntap [expr {$x0 + 0.32}] [expr {$y + 0.07}] [expr {$x1 - 0.32}] [expr {$y + 0.41}]
    rect locali $x0 [expr {$y + 0.07}] $x1 [expr {$y + 0.41}]
    rect nsc [expr {$x0 + 0.44}] [expr {$y + 0.155}] [expr {$x1 - 0.44}] [expr {$y + 0.325}]
    rect mcon [expr {$x0 + 0.2}] [expr {$y + 0.155}] [expr {$x1 - 0.2}] [expr {$y + 0.325}]
}

load strongarm_latch -silent

set nmos_tail [device nfet_01v8 1 0.15]
set nmos_input [device nfet_01v8 2 0.5 2]
set nmos_cross [device nfet_01v8 1 0.3]
set pmos_cross [device pfet_01v8 1 0.3]
set pmos_pre [device pfet_01v8 0.5 0.15]
foreach w {0.42 0.5 0.84 1} {
    set nmos($w) [device nfet_01v8 $w 0.15]
}
foreach w {0.42 0.84 1 1.68 2} {
    set pmos($w) [device pfet_01v8 $w 0.15]
}

set west -7.4
set east 7.4
set vdd_y 10.6

# core rails and well; the well runs on under the back end's pmos row
vss_rail $west $east 0
vdd_rail $west $east $vdd_y
rect nwell $west 8.0 $east [expr {$vdd_y + 4.28}]

# tail, split in two mirrored units with the tail node on the inside
foreach x {-0.7 0.7} {
    place $nmos_tail $x 1.555 0
}
pair metal1 -1.035 0.3 -0.805 0.9
pair metal1 -0.595 1.9 -0.365 2.8
rect locali -0.865 2.09 0.865 2.26
mcon 0 2.175
via1 0 2.175
via2 0 2.175

# input pair, the drain in the middle of each device
foreach x {-1.18 1.18} {
    place $nmos_input $x 4.155 0
}
rect metal1 -2.085 2.5 2.085 2.8
foreach x {-1.97 -0.39} {
    pair metal1 [expr {$x - 0.115}] 2.5 [expr {$x + 0.115}] 3.0
}
pair locali -3.285 5.19 -0.535 5.36
mcon -3.2 5.275
mcon 3.2 5.275
pair metal1 -3.45 5.08 -2.95 5.47

# cross-coupled nmos, sources over the input drains
foreach x {-0.885 0.885} {
    place $nmos_cross $x 6.455 0
}
pair metal1 -1.295 5 -1.065 5.8

# drains of the input pair out to the precharge pfets
pair metal1 -2.705 5.45 -1.065 5.65
pair metal1 -2.705 5.45 -2.475 9.35

# cross-coupled pmos, sharing the vdd source on the axis
foreach x {-0.295 0.295} {
    place $pmos_cross $x 9.09 v
}
pair metal1 -0.705 6.8 -0.475 8.77

# gates: nmos and pmos of each side joined on local interconnect
pair locali -0.97 6.99 -0.80 8.085
pair locali -0.97 7.915 -0.21 8.085
pair locali -0.38 7.915 -0.21 8.45

# cross-coupling on metal2: both far contacts at one height, right_out
# crossing low and left_out high, each with a riser at the far contact
pair locali -1.285 7.115 -0.80 7.285
foreach x {-1.2 1.2} {
    mcon $x 7.2
    via1 $x 7.2
}
pair metal2 -1.34 7.2 -1.06 7.84
via1 0.59 7.2
rect metal2 -1.36 7.06 0.75 7.34
via1 -0.59 7.7
rect metal2 -0.75 7.56 1.34 7.84

# precharge pfets, gates up on one strobe bar
foreach x {-2.37 -1.37 1.37 2.37} {
    place $pmos_pre $x 9.7 0
}
pair metal1 -1.265 9.35 -0.475 9.6
rect locali -2.535 10.005 2.535 10.175
foreach x {-0.6 0.6} {
    mcon $x 10.09
    via1 $x 10.09
}
rect metal2 -0.76 9.95 0.76 10.23
via2 0 10.09
rect metal3 -0.2 0 0.2 10.29

# vdd sources up to the rail
rect metal1 -0.115 9.77 0.115 $vdd_y
pair metal1 -1.705 9.77 -1.475 $vdd_y
pair metal1 -2.265 9.77 -2.035 $vdd_y

# latch outputs up to the back end
foreach x {-1.1 1.1} {
    via1 $x 9.475
}
pair metal2 -1.24 9.475 -0.96 14.72

# back end, drawn as a row flipped about the vdd rail: local y runs from the
# vss rail down towards vdd, so nmos sit above the gate zone and pmos below
set flip [expr {$vdd_y + 8.58}]
proc abs_y {local} {
    global flip
    return [expr {$flip - $local}]
}
set track_low [abs_y 4.60]
set track_high [abs_y 4.10]
vss_rail $west $east [abs_y 0.48]

# one gate column: nmos above, pmos below, gates joined on local interconnect
proc column {x wn wp} {
    global nmos pmos
    place $nmos($wn) $x [abs_y [expr {3.48 - $wn / 2.0 + 0.155}]] v
    place $pmos($wp) $x [abs_y [expr {5.28 + $wp / 2.0 - 0.18}]] 0
    rect locali [expr {$x - 0.165}] [abs_y 5.045] [expr {$x + 0.165}] [abs_y 3.67]
}

# strip of a column to its rail: side -1 west, 1 east
proc to_vss {x side wn} {
    set strip [expr {$x + 0.22 * $side}]
    rect metal1 [expr {$strip - 0.115}] [abs_y [expr {3.48 - $wn + 0.05}]] [expr {$strip + 0.115}] [abs_y 0.3]
}

proc to_vdd {x side wp} {
    set strip [expr {$x + 0.22 * $side}]
    rect metal1 [expr {$strip - 0.115}] [abs_y 8.3] [expr {$strip + 0.115}] [abs_y [expr {5.28 + $wp - 0.05}]]
}

# drain strips of both devices joined through the gate zone
proc output {x side} {
    set strip [expr {$x + 0.22 * $side}]
    rect metal1 [expr {$strip - 0.115}] [abs_y 5.28] [expr {$strip + 0.115}] [abs_y 3.48]
}

# gate input: contact beside the column, on side -1 or 1, on a track
proc input {x side y} {
    set contact [expr {$x + 0.2 * $side}]
    mcon $contact $y
}

proc hop {x0 x1 y} {
    rect metal1 [expr {min($x0, $x1) - 0.115}] [expr {$y - 0.115}] [expr {max($x0, $x1) + 0.115}] [expr {$y + 0.115}]
}

proc jump {x0 x1 y} {
    via1 $x0 $y
    via1 $x1 $y
    rect metal2 [expr {min($x0, $x1)}] [expr {$y - 0.14}] [expr {max($x0, $x1)}] [expr {$y + 0.14}]
}

# gate columns, mirrored about the axis where the row touches the latch
set column_x {
    out -6.5 first -5.5 set_b -4.5 set_a -3.5 set_inv -2.5 left_hit -1.5 nor_a -0.5
    nor_b 0.5 right_hit 1.5 clear_inv 2.5 clear_a 3.5 clear_b 4.5 dummy 5.5 decided 6.5
}
array set col $column_x
array set sizes {
    out {1 2} first {0.5 1} set_b {0.84 0.84} set_a {0.84 0.84} set_inv {0.42 0.84}
    left_hit {1 0.42} nor_a {0.42 1.68} nor_b {0.42 1.68} right_hit {1 0.42}
    clear_inv {0.42 0.84} clear_a {0.84 0.84} clear_b {0.84 0.84} dummy {0.5 1} decided {1 2}
}
foreach {name x} $column_x {
    lassign $sizes($name) wn wp
    column $x $wn $wp
}

# inverters: sources to the rails, output on the far side from the input
foreach {name side} {out 1 first 1 set_inv 1 left_hit 1 right_hit -1 clear_inv -1 dummy -1 decided -1} {
    lassign $sizes($name) wn wp
    to_vss $col($name) $side $wn
    to_vdd $col($name) $side $wp
    output $col($name) [expr {-$side}]
}

# hit inverters from the latch outputs
foreach side {-1 1} {
    input [expr {1.5 * $side}] [expr {-$side}] $track_low
    via1 [expr {1.3 * $side}] $track_low
}
pair metal2 -1.46 [expr {$track_low - 0.14}] -0.96 [expr {$track_low + 0.14}]

# hits to the set and clear inverters, and over to the nor
foreach side {-1 1} {
    input [expr {2.5 * $side}] [expr {-$side}] $track_low
    hop [expr {2.3 * $side}] [expr {1.72 * $side}] $track_low
    input [expr {0.5 * $side}] $side $track_high
    jump [expr {1.72 * $side}] [expr {0.7 * $side}] $track_high
}

# nor: series pmos, parallel nmos, decided_bar down the axis and over to pb
lassign $sizes(nor_a) wn wp
to_vss -0.5 -1 $wn
to_vss 0.5 1 $wn
to_vdd -0.5 -1 $wp
rect metal1 -0.335 [abs_y [expr {5.28 + 0.4}]] 0.335 [abs_y [expr {5.28 + 0.15}]]
rect metal1 -0.395 [abs_y 3.55] 0.395 [abs_y 3.08]
rect metal1 -0.115 [expr {$track_low - 0.115}] 0.115 [abs_y 3.55]
hop 0 0.72 $track_low
rect metal1 0.605 [abs_y 5.28] 0.835 $track_low

# a mirror of the jog over to pb, so that decided_bar loads the two hit
# inputs alike
hop 0 -0.72 $track_low
rect metal1 -0.835 [abs_y 5.13] -0.605 $track_low

# set and clear gates (nand): pmos in parallel with the output between them,
# nmos in series with the stack node between them
foreach side {-1 1} {
    set a [expr {3.5 * $side}]
    set b [expr {4.5 * $side}]
    set a_in [expr {$a - 0.22 * $side}]
    set a_out [expr {$a + 0.22 * $side}]
    set b_in [expr {$b - 0.22 * $side}]
    to_vdd $a [expr {-$side}] 0.84
    to_vdd $b $side 0.84
    to_vss $b $side 0.84
    rect metal1 [expr {min($a_out, $b_in) - 0.115}] [abs_y 5.88] [expr {max($a_out, $b_in) + 0.115}] [abs_y 5.58]
    rect metal1 [expr {min($a_out, $b_in) - 0.115}] [abs_y 3.18] [expr {max($a_out, $b_in) + 0.115}] [abs_y 2.88]

    # output: nmos strip on the inverter side, jogged over to the pmos pair
    rect metal1 [expr {$a_in - 0.115}] [expr {$track_low - 0.115}] [expr {$a_in + 0.115}] [abs_y 3.48]
    hop $a_in $a_out $track_low
    rect metal1 [expr {$a_out - 0.115}] [abs_y 5.28] [expr {$a_out + 0.115}] $track_low

    # set_bar or clear_bar from the inverter beside, and the other gate's
    # output on the far input
    input $a $side $track_high
    jump [expr {2.72 * $side}] [expr {$a + 0.2 * $side}] $track_high
    input $b [expr {-$side}] $track_high
    via1 [expr {$b - 0.2 * $side}] $track_high
}

# held to the output buffer and held_bar to its spare load
input -5.5 1 $track_low
jump -3.72 -5.3 $track_low
input 5.5 -1 $track_low
jump 3.72 5.3 $track_low
input -6.5 1 $track_low
hop -5.72 -6.3 $track_low

# decided buffer
input 6.5 -1 $track_low
via1 6.3 $track_low
via1 0 $track_high

# long nets on metal3 over the nmos row: held, held_bar, decided_bar
set held_y [abs_y 2.78]
set held_bar_y [abs_y 2.08]
set decided_bar_y [abs_y 1.38]
proc drop {x y0 y1} {
    rect metal2 [expr {$x - 0.14}] $y0 [expr {$x + 0.14}] $y1
    via2 $x $y1
}
drop -5.0 $track_low $held_y
drop 4.3 $track_high $held_y
rect metal3 -5.2 [expr {$held_y - 0.2}] 4.5 [expr {$held_y + 0.2}]
drop 5.0 $track_low $held_bar_y
drop -4.3 $track_high $held_bar_y
rect metal3 -4.5 [expr {$held_bar_y - 0.2}] 5.2 [expr {$held_bar_y + 0.2}]
drop 0 $track_high $decided_bar_y
drop 6.3 $track_low $decided_bar_y
rect metal3 -0.2 [expr {$decided_bar_y - 0.2}] 6.5 [expr {$decided_bar_y + 0.2}]

# vss rails joined at both ends
foreach x {-7.1 7.1} {
    via1 $x 0.24
    via1 $x [abs_y 0.24]
    rect metal2 [expr {$x - 0.15}] 0.24 [expr {$x + 0.15}] [abs_y 0.24]
}

pin inp metal1 -3.45 5.08 -2.95 5.47
pin inn metal1 2.95 5.08 3.45 5.47
pin strobe metal3 -0.2 0 0.2 0.4
pin decision metal1 -6.835 [abs_y 4.98] -6.605 [abs_y 3.78]
pin decided metal1 6.605 [abs_y 4.98] 6.835 [abs_y 3.78]
pin vdd metal1 $west $vdd_y $east [expr {$vdd_y + 0.48}]
pin vss metal1 $west 0 $east 0.48
tag left_out metal1 -0.705 8.2 -0.475 8.5
tag right_out metal1 0.475 8.2 0.705 8.5

select top cell
expand
gds write strongarm_latch.gds
quit -noprompt
