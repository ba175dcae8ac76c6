proc snap_um {value} {
    return [format %.3f [expr {round($value * 200) / 200.0}]]um
}

proc rect {layer x0 y0 x1 y1} {
    box values [snap_um [expr {min($x0, $x1)}]] [snap_um [expr {min($y0, $y1)}]] \
        [snap_um [expr {max($x0, $x1)}]] [snap_um [expr {max($y0, $y1)}]]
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

# metal1 up to metal3, via2 set off from via1
proc stack12 {x y} {
    via1 $x $y
    rect metal2 [expr {$x - 0.16}] $y [expr {$x + 0.16}] [expr {$y + 0.45}]
    via2 $x [expr {$y + 0.45}]
}

proc hbus {layer x0 x1 y {half 0.15}} {
    rect $layer $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

proc vbus {layer x y0 y1 {half 0.2}} {
    rect $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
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

# one generator call per device kind; copies are placed with getcell
proc device {kind params} {
    box values 0 0 0 0
    set params [dict merge [sky130::sky130_fd_pr__${kind}_defaults] $params]
    magic::gencell sky130::sky130_fd_pr__$kind scratch {*}$params
    select cell scratch
    set cell [instance list celldef scratch]
    delete
    select clear
    return $cell
}

proc place {cell x y {orient 0}} {
    getcell $cell $orient child 0 0 parent [snap_um $x] [snap_um $y]
    select clear
}

# substrate and well taps as horizontal rails on metal1
proc tap_rail {kind x0 x1 y0 y1 metal_x} {
    set diff [dict get {p ptap n ntap} $kind]
    set contact [dict get {p psc n nsc} $kind]
    rect metal1 -$metal_x $y0 $metal_x $y1
    rect $diff $x0 [expr {$y0 + 0.07}] $x1 [expr {$y1 - 0.07}]
    rect locali $x0 [expr {$y0 + 0.07}] $x1 [expr {$y1 - 0.07}]
    rect $contact [expr {$x0 + 0.2}] [expr {$y0 + 0.155}] [expr {$x1 - 0.2}] [expr {$y1 - 0.155}]
    rect mcon [expr {$x0 + 0.2}] [expr {$y0 + 0.155}] [expr {$x1 - 0.2}] [expr {$y1 - 0.155}]
}

load preamp -silent

# device kinds: the generator centres the diffusion on the origin when both
# gate contacts are drawn; the logic row devices keep only the contact facing
# the gate tracks, which moves the diffusion 0.155 um (nmos) or 0.18 um (pmos)
set source [device pfet_01v8_lvt {w 2 l 1 nf 1 guard 0}]
set cascode [device pfet_01v8_lvt {w 4 l 0.5 nf 1 guard 0}]
set input [device nfet_01v8 {w 12.5 l 0.4 nf 2 guard 0}]
set unit [device nfet_01v8 {w 2 l 1 nf 1 guard 0}]
set logic(nfet) [device nfet_01v8 {w 0.42 l 0.15 nf 1 guard 0 botc 0}]
set logic(nlvt) [device nfet_01v8_lvt {w 0.42 l 0.15 nf 1 guard 0 botc 0}]
set logic(plvt) [device pfet_01v8_lvt {w 0.42 l 0.35 nf 1 guard 0 topc 0}]
set logic(pinv) [device pfet_01v8 {w 0.84 l 0.15 nf 1 guard 0 topc 0}]
set logic(pdrive) [device pfet_01v8 {w 1.68 l 0.15 nf 1 guard 0 topc 0}]
set logic(peq) [device pfet_01v8_lvt {w 4 l 0.35 nf 1 guard 0 topc 0}]
array set logic_width {nfet 0.42 nlvt 0.42 plvt 0.42 pinv 0.84 pdrive 1.68 peq 4}
array set logic_strip {nfet 0.22 nlvt 0.22 plvt 0.32 pinv 0.22 pdrive 0.22 peq 0.32}

# ten segments of 27.52 um keep the resistance of one 280 um strip with its
# nine extra contacts
set segment_l 27.52
set segments 10
set bank [device res_high_po_0p35 [list l $segment_l nx [expr {4 * $segments + 2}] guard 1]]
set degeneration [device res_high_po_0p35 {l 25 nx 4 guard 0}]

set cap(storage) [device cap_mim_m3_1 {w 6.88 l 6.88}]
set cap(lead) [device cap_mim_m3_1 {w 2 l 2}]
set band_size 4.85
set cap(band) [device cap_mim_m3_1 [list w $band_size l $band_size]]

# vertical plan
set y_source 70.0
set y_cascode 64.0
set y_input 50.0
set y_tail 39.0
set y_sink 33.0
set y_degeneration 27.8
set y_bank 7.0
set y_mim -38.6

# trunks on metal3
set x_fold 17.5
set x_out 19.0
set x_tail 16.0
set x_vss 24.4
set x_vdd 25.0
set x_lat 22.82

# a row of units under metal2 buses: each unit is {left right gate}, a
# dummy is "-"; via1 lands on each strip at its net's bus
proc unit_row {cell pitch y strip_dx buses units} {
    set count [llength $units]
    set x [expr {-($count - 1) * $pitch / 2.0}]
    set centres {}
    foreach unit $units {
        place $cell $x $y
        if {$unit ne "-"} {
            lassign $unit left right
            via1 [expr {$x - $strip_dx}] [expr {$y + [dict get $buses $left]}]
            via1 [expr {$x + $strip_dx}] [expr {$y + [dict get $buses $right]}]
        }
        lappend centres $x
        set x [expr {$x + $pitch}]
    }
    return $centres
}

# dummy: strips and the gate contact facing the rail joined onto the rail
proc dummy_tie {x half_width y_from y_to} {
    rect metal1 [expr {$x - $half_width}] $y_from [expr {$x + $half_width}] $y_to
}

# folding sources, p and n sides in alternate pairs
set pattern {n p p n n p p n n p p n n p}
set units [list -]
foreach side $pattern {
    lappend units [list vdd fold$side vbp]
}
lappend units -
set source_buses {vdd 0.55 foldn 0.0 foldp -0.55}
set xs [unit_row $source 2.0 $y_source 0.645 $source_buses $units]
foreach index {0 15} {
    dummy_tie [lindex $xs $index] 0.76 [expr {$y_source + 0.9}] [expr {$y_source + 1.9}]
}
hbus metal2 [expr {[lindex $xs 0] - 0.8}] [expr {[lindex $xs end] + 0.8}] [expr {$y_source + 0.55}]
set first_n [lindex $xs 1]
set last_n [lindex $xs 13]
set first_p [lindex $xs 2]
set last_p [lindex $xs 14]
hbus metal2 -$x_fold [expr {$last_n + 0.8}] $y_source
hbus metal2 [expr {$first_p + 0.4}] $x_fold [expr {$y_source - 0.55}]
via1 [expr {[lindex $xs 0] - 0.645}] [expr {$y_source + 0.55}]
via1 [expr {[lindex $xs 15] - 0.645}] [expr {$y_source + 0.55}]
hbus metal1 [expr {[lindex $xs 1] - 0.48}] [expr {[lindex $xs 14] + 0.48}] [expr {$y_source - 1.32}] 0.115
via1 [lindex $xs 14] [expr {$y_source - 1.32}]
rect metal2 [expr {[lindex $xs 14] - 0.16}] [expr {$y_source - 2.2}] [expr {[lindex $xs 14] + 0.16}] [expr {$y_source - 1.32}]
set vbp_pin [list [expr {[lindex $xs 14] - 0.16}] [expr {$y_source - 2.2}] [expr {[lindex $xs 14] + 0.16}] [expr {$y_source - 1.9}]]

# cascodes
set cascode_buses {foldn 1.2 foldp 0.4 outn -0.4 outp -1.2}
set xs [unit_row $cascode 1.6 $y_cascode 0.395 $cascode_buses {- {foldn outn vcasp} {foldp outp vcasp} -}]
foreach index {0 3} {
    dummy_tie [lindex $xs $index] 0.51 [expr {$y_cascode - 3.1}] [expr {$y_cascode - 1.9}]
}
hbus metal2 -$x_fold [expr {[lindex $xs 1] - 0.2}] [expr {$y_cascode + 1.2}]
hbus metal2 [expr {[lindex $xs 2] - 0.6}] $x_fold [expr {$y_cascode + 0.4}]
hbus metal2 -$x_out [expr {[lindex $xs 1] + 0.6}] [expr {$y_cascode - 0.4}]
hbus metal2 [expr {[lindex $xs 2] + 0.2}] $x_out [expr {$y_cascode - 1.2}]
hbus metal1 [expr {[lindex $xs 1] - 0.23}] [expr {[lindex $xs 2] + 0.23}] [expr {$y_cascode + 2.32}] 0.115
via1 0 [expr {$y_cascode + 2.32}]
rect metal2 -0.16 [expr {$y_cascode + 2.32}] 0.16 [expr {$y_cascode + 3.2}]
set vcasp_pin [list -0.16 [expr {$y_cascode + 2.9}] 0.16 [expr {$y_cascode + 3.2}]]

# well and taps of the pmos rows
rect nwell -22.0 [expr {$y_cascode - 3.7}] 22.0 [expr {$y_source + 2.6}]
tap_rail n -21.5 21.5 [expr {$y_source + 1.8}] [expr {$y_source + 2.28}] [expr {$x_vdd + 0.2}]
tap_rail n -21.5 21.5 [expr {$y_cascode - 3.4}] [expr {$y_cascode - 2.92}] [expr {$x_vdd + 0.2}]

# input pair, halves placed A B B A between dummies
set input_buses {tail 0.0 foldn 2.0 foldp -2.0}
set pair {- {p} {n} {n} {p} -}
set xs {}
set x -5.5
foreach half $pair {
    place $input $x $y_input
    lappend xs $x
    if {$half eq "-"} {
        dummy_tie $x 0.805 [expr {$y_input - 7.4}] [expr {$y_input - 5.9}]
        rect metal1 [expr {$x - 0.805}] [expr {$y_input - 6.64}] [expr {$x + 0.805}] [expr {$y_input - 6.25}]
    } else {
        set fold [dict get {p foldn n foldp} $half]
        via1 [expr {$x - 0.69}] $y_input
        via1 [expr {$x + 0.69}] $y_input
        via1 $x [expr {$y_input + [dict get $input_buses $fold]}]
        # inp above, inn below; the via sits high on the joined contacts
        # to clear the drain strip
        set pad_y [expr {$half eq "p" ? $y_input + 6.625 : $y_input - 6.625}]
        via1 $x $pad_y
    }
    # both gate contact pairs joined, as single contacts are under the
    # minimum metal1 area
    foreach pad_y [list [expr {$y_input + 6.525}] [expr {$y_input - 6.525}]] {
        hbus metal1 [expr {$x - 0.525}] [expr {$x + 0.525}] $pad_y 0.115
    }
    set x [expr {$x + 2.2}]
}
hbus metal2 -$x_tail $x_tail $y_input
hbus metal2 -$x_fold [expr {[lindex $xs 4] + 0.2}] [expr {$y_input + 2.0}]
hbus metal2 [expr {[lindex $xs 2] - 0.2}] $x_fold [expr {$y_input - 2.0}]
hbus metal2 [lindex $xs 1] [lindex $xs 4] [expr {$y_input + 6.625}] 0.16
hbus metal2 [lindex $xs 2] [lindex $xs 3] [expr {$y_input - 6.625}] 0.16
set inp_pin [list -0.5 [expr {$y_input + 6.465}] 0.5 [expr {$y_input + 6.785}]]
set inn_pin [list -0.5 [expr {$y_input - 6.785}] 0.5 [expr {$y_input - 6.465}]]

# tail units
set units [list -]
for {set index 0} {$index < 12} {incr index} {
    lappend units {vss tail vbn}
}
lappend units -
set tail_buses {tail 0.5 vss -0.5}
set xs [unit_row $unit 2.0 $y_tail 0.645 $tail_buses $units]
foreach index {0 13} {
    dummy_tie [lindex $xs $index] 0.76 [expr {$y_tail + 0.9}] [expr {$y_tail + 3.6}]
    via1 [expr {[lindex $xs $index] - 0.645}] [expr {$y_tail - 0.5}]
}
hbus metal2 -$x_tail $x_tail [expr {$y_tail + 0.5}]
hbus metal2 [expr {[lindex $xs 0] - 0.8}] [expr {[lindex $xs end] + 0.8}] [expr {$y_tail - 0.5}]
hbus metal1 [expr {[lindex $xs 1] - 0.48}] [expr {[lindex $xs 12] + 0.48}] [expr {$y_tail - 1.275}] 0.115
via1 [lindex $xs 12] [expr {$y_tail - 1.275}]
rect metal2 [expr {[lindex $xs 12] - 0.16}] [expr {$y_tail - 2.2}] [expr {[lindex $xs 12] + 0.16}] [expr {$y_tail - 1.275}]
set vbn_pin [list [expr {[lindex $xs 12] - 0.16}] [expr {$y_tail - 2.2}] [expr {[lindex $xs 12] + 0.16}] [expr {$y_tail - 1.9}]]

# sinks
set sink_buses {outn 0.75 outp 0.25 degenerate_n -0.25 degenerate_p -0.75}
set xs [unit_row $unit 2.0 $y_sink 0.645 $sink_buses {- {outn degenerate_n cm} {outp degenerate_p cm} -}]
foreach index {0 3} {
    dummy_tie [lindex $xs $index] 0.76 [expr {$y_sink - 2.0}] [expr {$y_sink - 0.9}]
}
hbus metal2 -$x_out [expr {[lindex $xs 1] - 0.4}] [expr {$y_sink + 0.75}]
hbus metal2 [expr {[lindex $xs 2] - 0.8}] $x_out [expr {$y_sink + 0.25}]
hbus metal2 -13.0 [expr {[lindex $xs 1] + 0.8}] [expr {$y_sink - 0.25}]
hbus metal2 [expr {[lindex $xs 2] + 0.4}] 13.0 [expr {$y_sink - 0.75}]
hbus metal1 [expr {[lindex $xs 1] - 0.48}] [expr {[lindex $xs 2] + 0.48}] [expr {$y_sink + 1.275}] 0.115
stack12 0 [expr {$y_sink + 1.275}]

# substrate taps of the nmos rows
tap_rail p -21.5 21.5 [expr {$y_input + 7.6}] [expr {$y_input + 8.08}] [expr {$x_vss + 0.2}]
tap_rail p -21.5 21.5 [expr {$y_tail + 3.4}] [expr {$y_tail + 3.88}] [expr {$x_vss + 0.2}]
tap_rail p -21.5 21.5 [expr {$y_sink - 2.2}] [expr {$y_sink - 1.72}] [expr {$x_vss + 0.2}]

# degeneration strips on their side: dummy, degeneration_n, degeneration_p, dummy
place $degeneration 0 $y_degeneration 90
set end_x 13.5
set strips {}
for {set index 0} {$index < 4} {incr index} {
    lappend strips [expr {$y_degeneration + (1.5 - $index) * 0.83}]
}
foreach side {-1 1} {
    set outer [expr {$side * ($end_x + 0.7)}]
    set inner [expr {$side * ($end_x - 0.5)}]
    rect metal2 [expr {$outer - 0.16}] [expr {[lindex $strips 3] - 0.16}] [expr {$outer + 0.16}] [expr {[lindex $strips 0] + 0.16}]
    foreach index {0 1 2 3} {
        set y [lindex $strips $index]
        set live [expr {($side < 0 && $index == 1) || ($side > 0 && $index == 2)}]
        if {$live} {
            stack12 $inner $y
        } else {
            via1 $outer $y
        }
    }
    hbus metal2 [expr {$side * $x_vss}] $outer [lindex $strips 0] 0.16
    via1 [expr {$side * $x_vss}] [lindex $strips 0]
    vbus metal3 $inner [lindex $strips [expr {$side < 0 ? 1 : 2}]] [expr {$y_sink - 0.25 * (2 + $side)}]
}
via2 -13.0 [expr {$y_sink - 0.25}]
via2 13.0 [expr {$y_sink - 0.75}]

# load bank: dummy, shunt_n, load_n, load_p, shunt_p, dummy; each group is
# joined in series, with both ends on top
set pitch 0.83
set strip_count [expr {4 * $segments + 2}]
proc strip_x {index} {
    global pitch strip_count
    return [expr {($index - ($strip_count - 1) / 2.0) * $pitch}]
}
place $bank 0 $y_bank
set pad_top [expr {$y_bank + 15.0 - (28 - $segment_l) / 2.0}]
set pad_bottom [expr {$y_bank - 15.0 + (28 - $segment_l) / 2.0}]
for {set group 0} {$group < 4} {incr group} {
    set first [expr {1 + $group * $segments}]
    for {set index 0} {$index < $segments - 1} {incr index} {
        set a [strip_x [expr {$first + $index}]]
        set b [strip_x [expr {$first + $index + 1}]]
        set y [expr {$index % 2 == 0 ? $pad_bottom : $pad_top}]
        rect metal1 [expr {$a - 0.125}] [expr {$y - 0.3}] [expr {$b + 0.125}] [expr {$y + 0.3}]
    }
}
foreach {a b} [list 10 11 20 21 30 31] {
    set xa [strip_x $a]
    set xb [strip_x $b]
    rect metal1 [expr {$xa - 0.125}] [expr {$pad_top - 0.3}] [expr {$xb + 0.125}] [expr {$pad_top + 0.3}]
    stack12 [expr {($xa + $xb) / 2}] $pad_top
}
set y_mid [expr {$pad_top + 1.45}]
set y_out [expr {$pad_top + 2.5}]
foreach index [list 1 [expr {$strip_count - 2}]] {
    set x [strip_x $index]
    via1 $x [expr {$pad_top + 0.5}]
    rect metal2 [expr {$x - 0.16}] [expr {$pad_top + 0.5}] [expr {$x + 0.16}] [expr {$y_mid + 0.15}]
}
hbus metal2 [expr {[strip_x 1] - 0.16}] [expr {[strip_x [expr {$strip_count - 2}]] + 0.16}] $y_mid
foreach side {-1 1} {
    set x [expr {$side * ([strip_x 30] + [strip_x 31]) / 2}]
    vbus metal3 $x [expr {$pad_top + 0.05}] [expr {$y_out + 0.2}]
    hbus metal3 [expr {$side * $x_out}] $x $y_out 0.2
}

# bank dummies and guard ring on vss
set ring_x [expr {[strip_x $strip_count] - $pitch + 0.48 + 0.26}]
foreach side {-1 1} {
    set ring [expr {$side * $ring_x}]
    rect locali [expr {$ring - 0.17}] [expr {$pad_bottom - 0.8}] [expr {$ring + 0.17}] [expr {$pad_top + 0.8}]
    rect mcon [expr {$ring - 0.085}] [expr {$pad_bottom - 0.8}] [expr {$ring + 0.085}] [expr {$pad_top + 0.8}]
    rect metal1 [expr {$ring - 0.17}] [expr {$pad_bottom - 0.85}] [expr {$ring + 0.17}] [expr {$pad_top + 0.85}]
    set dummy [expr {$side * [strip_x [expr {$strip_count - 1}]]}]
    foreach y [list $pad_top $pad_bottom] {
        rect metal1 $ring [expr {$y - 0.3}] $dummy [expr {$y + 0.3}]
    }
    rect metal1 $ring [expr {$y_bank - 0.24}] [expr {$side * $x_vss}] [expr {$y_bank + 0.24}]
    via1 [expr {$side * $x_vss}] $y_bank
}

# logic row: pmos over the gate tracks, nmos under them; strips run out to
# their nets' tracks on metal2, gate contacts in to the gate tracks
set y_vdd_rail -11.0
set y_p_bottom -21.5
set y_n_top -25.9
set y_vss_rail -31.8
set top_tracks {latn -11.8 latp -11.8 vref -12.4 store_b -13.0 drive_mid -13.6 equalize_b -14.2 outn -14.8 outp -15.4}
set gate_tracks {store_b -22.6 equalize_b -23.2 eq -23.8 dec -24.4 store -25.0}
set bottom_tracks {latn -26.9 latp -26.9 vref -27.5 store_b -28.1 equalize_b -28.7 outp -29.3 outn -29.9}

proc logic_device {kind x left right gate} {
    global logic logic_width logic_strip top_tracks gate_tracks bottom_tracks
    global y_p_bottom y_n_top y_vdd_rail y_vss_rail
    set w $logic_width($kind)
    set dx $logic_strip($kind)
    if {[string index $kind 0] eq "p"} {
        set centre [expr {$y_p_bottom + $w / 2}]
        place $logic($kind) $x [expr {$centre - 0.18}]
        set pad [expr {$y_p_bottom - 0.32}]
        set tracks $top_tracks
        set rail $y_vdd_rail
        set supply vdd
    } else {
        set centre [expr {$y_n_top - $w / 2}]
        place $logic($kind) $x [expr {$centre + 0.155}]
        set pad [expr {$y_n_top + 0.275}]
        set tracks $bottom_tracks
        set rail $y_vss_rail
        set supply vss
    }
    foreach net [list $left $right] strip [list [expr {$x - $dx}] [expr {$x + $dx}]] {
        set end [expr {$net eq $supply ? $rail : [dict get $tracks $net]}]
        rect metal1 [expr {$strip - 0.115}] $centre [expr {$strip + 0.115}] $end
        if {$net ne $supply} {
            via1 $strip $end
        }
    }
    set track [dict get $gate_tracks $gate]
    rect metal1 [expr {$x - 0.085}] $pad [expr {$x + 0.085}] $track
    via1 $x $track
}

foreach side {-1 1} {
    set x [expr {$side * 21.5}]
    set lat [expr {$side < 0 ? "latn" : "latp"}]
    set left [expr {$side < 0 ? $lat : "vref"}]
    set right [expr {$side < 0 ? "vref" : $lat}]
    logic_device nlvt $x $left $right store
    logic_device plvt $x $left $right store_b
}
logic_device nfet -5.0 vss store_b store
logic_device pinv -5.0 vdd store_b store
logic_device nfet -3.0 vss equalize_b eq
logic_device pdrive -3.0 vdd drive_mid eq
logic_device nfet -1.6 equalize_b vss dec
logic_device pdrive -1.6 drive_mid equalize_b dec
logic_device nfet 2.0 outn outp eq
logic_device nfet 3.4 outp outn dec
logic_device peq 2.7 outn outp equalize_b

# tracks
hbus metal2 -21.82 -$x_lat [dict get $top_tracks latn] 0.16
hbus metal2 $x_lat 21.82 [dict get $top_tracks latp] 0.16
hbus metal2 -21.82 -$x_lat [dict get $bottom_tracks latn] 0.16
hbus metal2 $x_lat 21.82 [dict get $bottom_tracks latp] 0.16
hbus metal2 -21.18 -20.3 [dict get $top_tracks vref] 0.16
hbus metal2 20.3 21.18 [dict get $top_tracks vref] 0.16
hbus metal2 -21.18 21.18 [dict get $bottom_tracks vref] 0.16
hbus metal2 -6.3 -4.78 [dict get $top_tracks store_b] 0.16
hbus metal2 -6.3 -4.78 [dict get $bottom_tracks store_b] 0.16
hbus metal2 -2.78 -1.82 [dict get $top_tracks drive_mid] 0.16
hbus metal2 -2.3 -1.38 [dict get $top_tracks equalize_b] 0.16
hbus metal2 -2.78 -1.82 [dict get $bottom_tracks equalize_b] 0.16
hbus metal2 -$x_out 2.38 [dict get $top_tracks outn] 0.16
hbus metal2 3.02 $x_out [dict get $top_tracks outp] 0.16
hbus metal2 -$x_out 3.62 [dict get $bottom_tracks outn] 0.16
hbus metal2 2.22 $x_out [dict get $bottom_tracks outp] 0.16
hbus metal2 -21.5 21.5 [dict get $gate_tracks store_b] 0.16
hbus metal2 -2.3 2.7 [dict get $gate_tracks equalize_b] 0.16
hbus metal2 -3.0 2.0 [dict get $gate_tracks eq] 0.16
hbus metal2 -1.6 3.4 [dict get $gate_tracks dec] 0.16
hbus metal2 -21.5 21.5 [dict get $gate_tracks store] 0.16

# links between the channels on metal3
proc link {x tracks} {
    foreach y $tracks {
        via2 $x $y
    }
    set ys [lsort -real $tracks]
    vbus metal3 $x [expr {[lindex $ys 0] - 0.2}] [expr {[lindex $ys end] + 0.2}]
}
link -6.3 [list [dict get $top_tracks store_b] [dict get $gate_tracks store_b] [dict get $bottom_tracks store_b]]
link -2.3 [list [dict get $top_tracks equalize_b] [dict get $gate_tracks equalize_b] [dict get $bottom_tracks equalize_b]]
foreach side {-1 1} {
    link [expr {$side * 20.3}] [list [dict get $top_tracks vref] [dict get $bottom_tracks vref]]
}

# well and taps of the logic row
rect nwell -23.4 [expr {$y_p_bottom - 0.9}] 23.4 [expr {$y_vdd_rail + 0.6}]
tap_rail n -23.0 23.0 [expr {$y_vdd_rail - 0.24}] [expr {$y_vdd_rail + 0.24}] [expr {$x_vdd + 0.2}]
tap_rail p -23.0 23.0 [expr {$y_vss_rail - 0.24}] [expr {$y_vss_rail + 0.24}] [expr {$x_vss + 0.2}]

# capacitor row: dummy, storage_n, lead_n, band_n, band_p, lead_p,
# storage_p, dummy; the n side is mirrored, so that the bottom-plate
# contacts of the storage and lead pairs face outwards and those of the
# band halves face each other
set row {
    dummy storage -28.7 h
    storage_n storage -18.71 h
    lead_n lead -10.81 h
    band_n band -3.9 0
    band_p band 3.9 h
    lead_p lead 10.81 0
    storage_p storage 18.71 0
    dummy storage 28.7 0
}
array set cap_size [list storage 6.88 lead 2 band $band_size]
set y_bus [expr {$y_mim + 5.2}]
set y_cm [expr {$y_mim + 6.3}]
set y_cross [expr {$y_mim + 4.1}]
foreach {name kind x orient} $row {
    place $cap($kind) $x $y_mim $orient
    set size $cap_size($kind)
    set width [expr {$size + 1.86}]
    set half [expr {$size / 2}]
    set flip [expr {$orient eq "h" ? -1 : 1}]
    set contact [expr {$x + $flip * ($width / 2 - 0.26)}]
    set plate [expr {$x + $flip * (-$width / 2 + 0.4 + ($size + 0.4) / 2)}]
    switch -glob $name {
        dummy {
            rect metal4 [expr {$plate}] [expr {$y_mim - 0.5}] $contact [expr {$y_mim + 0.5}]
            set tab [expr {$flip * $x_vss}]
            vbus metal3 $tab [expr {$y_mim + $half}] [expr {$y_vss_rail - 0.5}] 0.3
            via2 $tab [expr {$y_vss_rail - 0.45}]
            rect metal2 [expr {$tab - 0.16}] [expr {$y_vss_rail - 0.5}] [expr {$tab + 0.16}] $y_vss_rail
            via1 $tab $y_vss_rail
        }
        storage_* {
            vbus metal4 $plate [expr {$y_mim + $half - 0.3}] $y_bus 0.5
            set link_x [expr {$flip * $x_lat}]
            set lat [dict get {storage_n latn storage_p latp} $name]
            link $link_x [list [expr {$y_mim + $half - 1.0}] [dict get $bottom_tracks $lat] [dict get $top_tracks $lat]]
        }
        lead_* {
            vbus metal4 $plate [expr {$y_mim + $half - 0.3}] $y_bus 0.4
            rect metal3 [expr {$contact - 0.3}] [expr {$y_mim + $half - 0.5}] [expr {$contact + 0.3}] [expr {$y_cm + 0.2}]
        }
        band_n {
            vbus metal4 $plate [expr {$y_mim + $half - 0.6}] $y_bus 0.5
            vbus metal4 $contact [expr {$y_mim + $half - 0.3}] [expr {$y_cross + 0.17}] 0.24
            via3 $contact $y_cross
            set band_cross $contact
        }
        band_p {
            vbus metal4 $plate [expr {$y_mim + $half - 0.6}] $y_bus 0.5
            vbus metal4 $contact [expr {$y_mim + $half - 0.3}] $y_bus 0.24
            via3 $plate $y_cross
            set outn_end $contact
            set outp_start $plate
        }
    }
}

# the outp contact of band_n dips under the outn bus to the top plate of band_p
hbus metal3 $band_cross $outp_start $y_cross 0.2
hbus metal4 -$x_out $outn_end $y_bus 0.3
hbus metal4 $outp_start $x_out $y_bus 0.3
set lead_contact [expr {10.81 + 1.93 - 0.26}]
hbus metal3 [expr {-$lead_contact - 0.3}] [expr {$lead_contact + 0.3}] $y_cm 0.2

# cm down the axis, from the sink gates over the bank to both lead capacitors
vbus metal3 0 [expr {$y_cm - 0.2}] [expr {$y_sink + 1.9}]

# trunks
foreach side {-1 1} {
    set fold [expr {$side < 0 ? "foldn" : "foldp"}]
    set out [expr {$side < 0 ? "outn" : "outp"}]
    set fold_ys [list [expr {$y_source + [dict get $source_buses $fold]}] \
        [expr {$y_cascode + [dict get $cascode_buses $fold]}] \
        [expr {$y_input + [dict get $input_buses $fold]}]]
    set out_ys [list [expr {$y_cascode + [dict get $cascode_buses $out]}] \
        [expr {$y_sink + [dict get $sink_buses $out]}] \
        [dict get $top_tracks $out] [dict get $bottom_tracks $out]]
    link [expr {$side * $x_fold}] $fold_ys
    link [expr {$side * $x_out}] $out_ys
    vbus metal3 [expr {$side * $x_out}] [expr {$y_bus - 0.2}] [expr {$y_out + 0.2}]
    via3 [expr {$side * $x_out}] $y_bus
    link [expr {$side * $x_tail}] [list $y_input [expr {$y_tail + 0.5}]]

    vbus metal2 [expr {$side * $x_vss}] [expr {$y_vss_rail - 0.24}] [expr {$y_input + 8.08}] 0.16
    vbus metal2 [expr {$side * $x_vdd}] [expr {$y_vdd_rail - 0.24}] [expr {$y_source + 2.28}] 0.16
    foreach y [list [expr {$y_input + 7.84}] [expr {$y_tail + 3.64}] [expr {$y_sink - 1.96}] $y_vss_rail] {
        via1 [expr {$side * $x_vss}] $y
    }
    foreach y [list [expr {$y_source + 2.04}] [expr {$y_cascode - 3.16}] $y_vdd_rail] {
        via1 [expr {$side * $x_vdd}] $y
    }
}

# ports in the symbol's order, then the nets that the benches probe
pin inp metal2 {*}$inp_pin
pin inn metal2 {*}$inn_pin
pin latp metal3 [expr {$x_lat - 0.2}] -20.0 [expr {$x_lat + 0.2}] -19.0
pin latn metal3 [expr {-$x_lat - 0.2}] -20.0 [expr {-$x_lat + 0.2}] -19.0
pin eq metal2 -2.0 [expr {[dict get $gate_tracks eq] - 0.16}] -1.0 [expr {[dict get $gate_tracks eq] + 0.16}]
pin dec metal2 -1.0 [expr {[dict get $gate_tracks dec] - 0.16}] 0.0 [expr {[dict get $gate_tracks dec] + 0.16}]
pin store metal2 -12.0 [expr {[dict get $gate_tracks store] - 0.16}] -11.0 [expr {[dict get $gate_tracks store] + 0.16}]
pin vref metal2 -12.0 [expr {[dict get $bottom_tracks vref] - 0.16}] -11.0 [expr {[dict get $bottom_tracks vref] + 0.16}]
pin vbn metal2 {*}$vbn_pin
pin vbp metal2 {*}$vbp_pin
pin vcasp metal2 {*}$vcasp_pin
pin vdd metal1 -21.5 [expr {$y_source + 1.8}] -20.5 [expr {$y_source + 2.28}]
pin vss metal1 -21.5 [expr {$y_tail + 3.4}] -20.5 [expr {$y_tail + 3.88}]
tag cm metal3 -0.2 [expr {$y_sink - 4.0}] 0.2 [expr {$y_sink - 3.0}]
tag outp metal3 [expr {$x_out - 0.2}] 45.0 [expr {$x_out + 0.2}] 46.0
tag outn metal3 [expr {-$x_out - 0.2}] 45.0 [expr {-$x_out + 0.2}] 46.0

select top cell
expand
gds write preamp.gds
quit -noprompt
