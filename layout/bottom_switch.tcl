proc switch_box {tier layer x0 y0 x1 y1} {
    # tier 2 is tier 1 mirrored about the centre of the vdd rail
    if {$tier == 2} {
        lassign [list [expr {15.88 - $y1}] [expr {15.88 - $y0}]] y0 y1
    }
    box values [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

# the generator places one instance; keep its cell and place copies with getcell
proc switch_device {device w l} {
    box values 0 0 0 0
    set params [dict merge [sky130::sky130_fd_pr__${device}_defaults] \
        [list w $w l $l guard 0 botc 0 viagate 0]]
    magic::gencell sky130::sky130_fd_pr__$device switch_scratch {*}$params
    select cell switch_scratch
    set cell [instance list celldef switch_scratch]
    delete
    select clear
    return $cell
}

proc switch_place {tier cell x y orient} {
    if {$tier == 2} {
        set y [expr {15.88 - $y}]
        set orient [dict get {0 v v 0 270 270} $orient]
    }
    getcell $cell $orient child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    select clear
}

proc switch_mcon {tier x y} {
    switch_box $tier locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    switch_box $tier mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    switch_box $tier metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

proc switch_via {tier x y} {
    switch_box $tier metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    switch_box $tier via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    switch_box $tier metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc switch_pin {name layer x0 y0 x1 y1} {
    box values [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    label $name c $layer
    port make
}

# rails, taps and nwell of both cells, with a metal2 strap at x joining the
# two vss rails
proc switch_rails {width x} {
    foreach {tier} {1 2} {
        switch_box $tier metal1 0 0 $width 0.48
        switch_box $tier ptap 0 0.125 $width 0.415
        switch_box $tier locali 0 0.07 $width 0.41
        switch_box $tier psc 0.2 0.185 [expr {$width - 0.2}] 0.355
        switch_box $tier mcon 0.2 0.155 [expr {$width - 0.2}] 0.325
    }
    switch_box 1 nwell 0 4.15 $width 11.73

    # the n taps stop 0.32 um inside the outline, so that the n+ implants of
    # abutted cells stay 0.38 um apart
    switch_box 1 metal1 0 7.70 $width 8.18
    switch_box 1 ntap 0.32 7.77 [expr {$width - 0.32}] 8.11
    switch_box 1 locali 0 7.77 $width 8.11
    switch_box 1 nsc 0.44 7.855 [expr {$width - 0.44}] 8.025
    switch_box 1 mcon 0.2 7.855 [expr {$width - 0.2}] 8.025
    switch_box 1 metal1 0 16.16 $width 16.64

    switch_via 1 $x 0.24
    switch_via 1 $x 15.64
    switch_box 1 metal2 [expr {$x - 0.16}] 0.08 [expr {$x + 0.16}] 15.80

    switch_pin vss metal1 0 0 $width 0.48
    switch_pin vss metal1 0 15.40 $width 15.88
    switch_pin vdd metal1 0 7.70 $width 8.18
    switch_pin vref metal1 0 16.16 $width 16.64
}

# in the tier's own coordinates the nmos row ends at 3.48, the pmos row starts
# at 4.68, and gate inputs land at y 4.065 (mid) or 4.36 (high)
proc switch_gate_input {tier c side kind} {
    set x [expr {$c + 0.2 * $side}]
    switch $kind {
        mid {
            switch_box $tier locali [expr {min($x - 0.085, $c)}] 3.98 [expr {max($x + 0.085, $c)}] 4.15
            switch_mcon $tier $x 4.065
        }
        high {
            switch_box $tier locali [expr {min($x - 0.085, $c)}] 4.275 [expr {max($x + 0.085, $c)}] 4.445
            switch_mcon $tier $x 4.36
        }
        via {
            switch_box $tier locali [expr {min($x - 0.085, $c)}] 3.98 [expr {max($x + 0.085, $c)}] 4.15
            switch_mcon $tier $x 4.065
            switch_via $tier $x 4.065
        }
    }
}

# with only the top gate contact drawn, the generators put the diffusion
# centre 0.155 um (nmos) or 0.18 um (pmos) below the cell origin
proc switch_short_pair {tier c ncell wn pcell wp} {
    switch_place $tier $ncell $c [expr {3.48 - $wn / 2 + 0.155}] 0
    switch_place $tier $pcell $c [expr {4.68 + $wp / 2 - 0.18}] v
}

proc switch_inverter {tier c ncell pcell input} {
    switch_short_pair $tier $c $ncell 0.42 $pcell 0.42
    switch_box $tier locali [expr {$c - 0.165}] 3.67 [expr {$c + 0.165}] 4.445
    switch_box $tier locali [expr {$c - 0.305}] 0.30 [expr {$c - 0.135}] 3.10
    switch_box $tier locali [expr {$c - 0.305}] 4.66 [expr {$c - 0.135}] 7.90
    switch_box $tier metal1 [expr {$c + 0.105}] 3.06 [expr {$c + 0.335}] 5.10
    switch_gate_input $tier $c -1 $input
}

proc switch_nor {tier c ncell pcell input_b} {
    set b [expr {$c + 1.0}]
    switch_short_pair $tier $c $ncell 0.42 $pcell 0.84
    switch_short_pair $tier $b $ncell 0.42 $pcell 0.84
    foreach x [list $c $b] {
        switch_box $tier locali [expr {$x - 0.165}] 3.67 [expr {$x + 0.165}] 4.445
    }
    switch_box $tier locali [expr {$c - 0.305}] 0.30 [expr {$c - 0.135}] 3.10
    switch_box $tier locali [expr {$b + 0.135}] 0.30 [expr {$b + 0.305}] 3.10
    switch_box $tier locali [expr {$c - 0.305}] 5.10 [expr {$c - 0.135}] 7.90

    # parallel nmos and series pmos
    switch_box $tier metal1 [expr {$c + 0.105}] 3.06 [expr {$b - 0.105}] 3.48
    switch_box $tier metal1 [expr {$c + 0.105}] 4.90 [expr {$b - 0.105}] 5.30

    # output on the high track, continued to the next gate by the caller
    switch_box $tier metal1 [expr {$c + 0.43}] 3.40 [expr {$c + 0.57}] 4.53
    switch_box $tier metal1 [expr {$c + 0.43}] 4.39 [expr {$b + 0.335}] 4.53
    switch_box $tier metal1 [expr {$b + 0.105}] 4.39 [expr {$b + 0.335}] 4.70
    switch_gate_input $tier $b 1 $input_b
}

# the long-channel pair is turned on its side to keep the cell narrow, with
# both gate contacts on the left
proc switch_delay {tier c ncell pcell} {
    switch_place $tier $ncell [expr {$c - 0.155}] 2.19 270
    switch_place $tier $pcell [expr {$c - 0.18}] 5.97 270
    switch_box $tier locali [expr {$c - 0.59}] 3.00 [expr {$c - 0.42}] 5.10
    switch_box $tier metal1 [expr {$c - 0.1}] 3.22 [expr {$c + 0.1}] 4.94
    switch_box $tier metal1 [expr {$c - 0.1}] 0.40 [expr {$c + 0.1}] 1.16
    switch_box $tier metal1 [expr {$c - 0.1}] 7.00 [expr {$c + 0.1}] 7.78
    switch_box $tier locali [expr {$c - 0.585}] 3.98 [expr {$c - 0.415}] 4.15
    switch_mcon $tier [expr {$c - 0.5}] 4.065
}

proc switch_hop {tier x0 x1} {
    switch_box $tier metal1 $x0 3.95 $x1 4.18
}

proc draw_bottom_switch {} {
    global switch_cell
    set previous [cellname list window]
    load bottom_switch -silent
    set width 9.50

    set nmos [switch_device nfet_01v8 0.42 0.15]
    set pmos [switch_device pfet_01v8 0.42 0.15]
    set pmos_wide [switch_device pfet_01v8 0.84 0.15]
    set nmos_long [switch_device nfet_01v8 0.42 2]
    set pmos_long [switch_device pfet_01v8 0.42 2]
    set nmos_lvt [switch_device nfet_01v8_lvt 0.42 0.15]
    set pmos_lvt [switch_device pfet_01v8_lvt 1 0.35]

    switch_rails $width 1.10

    # tier 1: input inverter, reference nor, its inverters and delay
    lassign {0.6 1.6 3.6 4.6 5.83 7.08} input ref_nor ref_bar ref_on ref_delay ref_delay2
    switch_inverter 1 $input $nmos $pmos via
    switch_hop 1 [expr {$input + 0.105}] [expr {$ref_nor - 0.055}]
    switch_nor 1 $ref_nor $nmos $pmos_wide via
    switch_gate_input 1 $ref_nor -1 mid
    switch_box 1 metal1 [expr {$ref_nor + 0.43}] 4.39 [expr {$ref_bar - 0.2}] 4.53
    switch_inverter 1 $ref_bar $nmos $pmos high
    switch_hop 1 [expr {$ref_bar + 0.105}] [expr {$ref_on - 0.055}]
    switch_inverter 1 $ref_on $nmos $pmos mid
    switch_hop 1 [expr {$ref_on + 0.105}] [expr {$ref_delay - 0.355}]
    switch_delay 1 $ref_delay $nmos_long $pmos_long
    switch_hop 1 [expr {$ref_delay - 0.1}] [expr {$ref_delay2 - 0.355}]
    switch_delay 1 $ref_delay2 $nmos_long $pmos_long

    # tier 2: low nor, its inverters and delay, then the plate switches
    lassign {0.6 2.6 3.6 4.83 6.08 7.23 8.48} low_nor low_bar low_on low_delay low_delay2 low ref
    switch_nor 2 $low_nor $nmos $pmos_wide via
    switch_gate_input 2 $low_nor -1 via
    switch_box 2 metal1 [expr {$low_nor + 0.43}] 4.39 [expr {$low_bar - 0.2}] 4.53
    switch_inverter 2 $low_bar $nmos $pmos high
    switch_hop 2 [expr {$low_bar + 0.105}] [expr {$low_on - 0.055}]
    switch_inverter 2 $low_on $nmos $pmos mid
    switch_hop 2 [expr {$low_on + 0.105}] [expr {$low_delay - 0.355}]
    switch_delay 2 $low_delay $nmos_long $pmos_long
    switch_hop 2 [expr {$low_delay - 0.1}] [expr {$low_delay2 - 0.355}]
    switch_delay 2 $low_delay2 $nmos_long $pmos_long

    # in, from the bottom edge to both nor gates
    switch_box 1 metal2 0.24 0 0.56 11.975

    # ref_late up to the low nor
    set x [expr {$low_nor + 1.2}]
    switch_box 1 metal1 [expr {$ref_delay2 - 0.1}] 4.94 [expr {$ref_delay2 + 0.1}] 6.57
    switch_box 1 metal1 [expr {$x - 0.16}] 6.43 [expr {$ref_delay2 + 0.1}] 6.57
    switch_via 1 $x 6.5
    switch_box 1 metal2 [expr {$x - 0.16}] 6.34 [expr {$x + 0.16}] 11.975

    # low_late back down to the reference nor
    set x [expr {$ref_nor + 1.2}]
    switch_via 2 $low_delay2 4.065
    switch_box 1 metal2 [expr {$x - 0.16}] 11.655 [expr {$low_delay2 + 0.16}] 11.975
    switch_box 1 metal2 [expr {$x - 0.16}] 3.905 [expr {$x + 0.16}] 11.975

    # low switch, vss on the left and plate on the right
    switch_short_pair 2 $low $nmos 0.42 $pmos 0.42
    switch_box 2 locali [expr {$low - 0.735}] 3.67 $low 3.84
    switch_box 2 locali [expr {$low - 0.735}] 4.275 $low 4.445
    switch_mcon 2 [expr {$low - 0.65}] 3.755
    switch_mcon 2 [expr {$low - 0.65}] 4.36
    switch_box 2 metal1 [expr {$low - 0.335}] 0.40 [expr {$low - 0.105}] 5.10

    # low_on_n and low_on from their inverters
    set x [expr {$low - 0.65}]
    switch_box 2 metal1 [expr {$low_bar + 0.105}] 5.10 [expr {$low_bar + 0.335}] 6.07
    switch_box 2 metal1 [expr {$low_bar + 0.105}] 5.93 [expr {$x + 0.07}] 6.07
    switch_box 2 metal1 [expr {$x - 0.07}] 4.245 [expr {$x + 0.07}] 6.07
    switch_box 2 metal1 [expr {$low_on + 0.105}] 1.93 [expr {$low_on + 0.335}] 3.06
    switch_box 2 metal1 [expr {$low_on + 0.105}] 1.93 [expr {$x + 0.07}] 2.07
    switch_box 2 metal1 [expr {$x - 0.07}] 1.93 [expr {$x + 0.07}] 3.87

    # reference switch, plate on the left and vref on the right
    switch_place 2 $nmos_lvt $ref [expr {3.48 - 0.21 + 0.155}] 0
    switch_place 2 $pmos_lvt $ref [expr {4.68 + 0.5 - 0.18}] v
    switch_box 2 locali $ref 3.67 [expr {$ref + 0.835}] 3.84
    switch_box 2 locali $ref 4.275 [expr {$ref + 0.835}] 4.445
    switch_box 2 metal1 [expr {$ref + 0.2}] 0.69 [expr {$ref + 0.36}] 5.68
    switch_via 2 [expr {$ref + 0.28}] 0.85
    switch_box 1 metal2 [expr {$ref + 0.12}] 14.87 [expr {$ref + 0.44}] 16.56
    switch_via 1 [expr {$ref + 0.28}] 16.40

    # ref_on_n and ref_on from their inverters to the reference switch gates
    set x [expr {$ref + 0.75}]
    set column [expr {$ref - 0.3}]
    switch_box 1 metal1 [expr {$ref_bar + 0.105}] 5.10 [expr {$ref_bar + 0.335}] 5.90
    switch_via 1 [expr {$ref_bar + 0.22}] 5.90
    switch_box 1 metal2 [expr {$ref_bar + 0.06}] 5.74 [expr {$column + 0.16}] 6.06
    switch_box 1 metal2 [expr {$column - 0.16}] 5.74 [expr {$column + 0.16}] 9.84
    switch_via 2 $column 6.20
    switch_box 2 metal1 [expr {$column - 0.16}] 6.13 [expr {$x + 0.07}] 6.27
    switch_box 2 metal1 [expr {$x - 0.07}] 4.245 [expr {$x + 0.07}] 6.27
    switch_mcon 2 $x 4.36
    switch_box 1 metal1 [expr {$ref_on + 0.105}] 5.10 [expr {$ref_on + 0.335}] 5.40
    switch_via 1 [expr {$ref_on + 0.22}] 5.40
    switch_box 1 metal2 [expr {$ref_on + 0.06}] 5.24 [expr {$x + 0.16}] 5.56
    switch_box 1 metal2 [expr {$x - 0.16}] 5.24 [expr {$x + 0.16}] 12.285
    switch_mcon 2 $x 3.755
    switch_via 2 $x 3.755

    # plate
    set x [expr {($low + $ref) / 2 - 0.05}]
    switch_box 2 metal1 [expr {$low + 0.105}] 3.06 [expr {$ref - 0.105}] 3.48
    switch_box 2 metal1 [expr {$low + 0.105}] 4.90 [expr {$ref - 0.205}] 5.30
    switch_box 2 metal1 [expr {$x - 0.07}] 3.06 [expr {$x + 0.07}] 5.30
    switch_via 2 $x 4.065
    switch_box 1 metal2 [expr {$x - 0.16}] 11.655 [expr {$x + 0.16}] 16.80

    switch_pin in metal2 0.24 0 0.56 0.30
    switch_pin plate metal2 [expr {$x - 0.16}] 16.50 [expr {$x + 0.16}] 16.80

    array set switch_cell [list width $width height 16.80 \
        vss {0.00 0.48} vss_upper {15.40 15.88} vdd {7.70 8.18} vref {16.16 16.64} \
        in {0.24 0.56} plate [format "%.3f %.3f" [expr {$x - 0.16}] [expr {$x + 0.16}]]]
    select top cell
    property FIXED_BBOX "0 0 [expr {round($width * 100)}] 1680"
    if {$previous ne "(UNNAMED)"} {
        load $previous -silent
    }
}

draw_bottom_switch
