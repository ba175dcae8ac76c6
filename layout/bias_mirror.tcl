proc snap_um {value} {
    return [format %.3f [expr {round($value * 200) / 200.0}]]um
}

proc rect {layer x0 y0 x1 y1} {
    box values [snap_um $x0] [snap_um $y0] [snap_um $x1] [snap_um $y1]
    paint $layer
}

proc hwire {layer y x0 x1 {width 0.23}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x0, $x1) - $half}] [expr {$y - $half}] [expr {max($x0, $x1) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y0 y1 {width 0.23}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y0, $y1) - $half}] [expr {$x + $half}] [expr {max($y0, $y1) + $half}]
}

# metal1 pad tall for a stripe, wide for a gate pad or a head
proc via1 {x y {pad tall}} {
    if {$pad eq "tall"} {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.16}] [expr {$x + 0.14}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc stack {x y {pad tall}} {
    via1 $x $y $pad
    via2 $x $y
}

# a contact on a guard ring side, with a metal1 stub to a rail
proc ring_tie {x y rail} {
    rect locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    vwire metal1 $x $y $rail 0.29
}

proc label_on {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

# one generator cell, placed later by its centre; the guard rings stay on
# local interconnect, so that metal1 wires leave a device across its ring
proc device {device args} {
    box values 0 0 0 0
    set parameters [dict merge [sky130::sky130_fd_pr__${device}_defaults] \
        [list guard 1 viagb 0 viagt 0 viagl 0 viagr 0] $args]
    magic::gencell sky130::sky130_fd_pr__$device scratch {*}$parameters
    select cell scratch
    set cell [instance list celldef scratch]
    delete
    select clear
    return $cell
}

proc place {cell name x y {orient 0}} {
    getcell $cell $orient child 0 0 parent [snap_um $x] [snap_um $y]
    identify $name
    select clear
}

load bias_mirror -silent

set unit_n [device nfet_01v8 w 2 l 1 nf 5 doverlap 0]
set unit_p [device pfet_01v8_lvt w 2 l 1 nf 3 doverlap 0]
set switch_n [device nfet_01v8 w 0.42 l 0.15]
set switch_p [device pfet_01v8 w 0.42 l 0.15]
set invert_p_cell [device pfet_01v8 w 0.84 l 0.15]
set connect_n_cell [device nfet_01v8_lvt w 2 l 0.15]
set connect_p_cell [device pfet_01v8_lvt w 2 l 0.35]
set pass_cell [device nfet_01v8 w 2 l 0.15]
set nor_n_cell [device nfet_01v8 w 0.42 l 0.15 nf 2]
set nor_p_cell [device pfet_01v8 w 0.84 l 0.15 nf 2]
set filter_cell [device res_high_po_0p35 l 20]
set drop_cell [device res_high_po_0p35 l 17.65 nx 3]
load bias_mirror -silent

# rows and columns
set row_n 3.9
set row_p 9.0
set invert_x 0.875
set connect_n_x 3.425
set connect_p_x 3.525
set unit_x 10.12
set clear_mirror_x 16.815
set clear_vbn_x 25.0
set lift_vbp_x 14.955
set lift_vcasp_x 22.5
set pass_vbn_x 19.3
set pass_branch_x 21.9
set nor_p_x 18.75
set nor_n_x 25.3
set nor_n_y 7.25
set sleep_vbn_x 25.2
set sleep_vbn_y 10.15
set filter_x 14.4
set filter_y 0
set drop_x 13.5
set drop_y 13.9
set vss_rail 1.4
set vdd_rail 11.65

# dummy, branch, reference, dummy, dummy; one pmos diode between dummies
place $unit_n units_n $unit_x $row_n
place $unit_p units_p $unit_x $row_p
place $invert_p_cell invert_p $invert_x $row_p
place $switch_n invert_n $invert_x $row_n
place $connect_n_cell connect_n $connect_n_x $row_n
place $connect_p_cell connect_p $connect_p_x $row_p
place $switch_n clear_mirror $clear_mirror_x $row_n
place $switch_n clear_vbn $clear_vbn_x $row_n
place $switch_p lift_vbp $lift_vbp_x $row_p
place $switch_p lift_vcasp $lift_vcasp_x $row_p
place $connect_n_cell pass_vbn $pass_vbn_x $row_n
place $pass_cell pass_branch $pass_branch_x $row_n
place $nor_p_cell nor_p $nor_p_x $row_p
place $nor_n_cell nor_n $nor_n_x $nor_n_y
place $switch_n sleep_vbn $sleep_vbn_x $sleep_vbn_y
place $filter_cell filter $filter_x $filter_y 90
place $drop_cell drop $drop_x $drop_y 90

proc finger {k} {
    global unit_x
    return [expr {$unit_x + ($k - 2) * 1.86}]
}

proc diode_finger {k} {
    global unit_x
    return [expr {$unit_x + ($k - 1) * 1.86}]
}

# one nwell over the pmos row
rect nwell -0.2 6.8 23.6 11.2

# supply rails
hwire metal1 $vss_rail -0.6 27.2 0.4
hwire metal1 $vdd_rail -0.6 23.6 0.4

# guard rings tied to the rails
foreach x {7.0 15.0 23.0} {
    ring_tie $x [expr {$filter_y + 0.74}] $vss_rail
}
ring_tie 0.3 [expr {$row_n - 0.995}] $vss_rail
ring_tie 2.8 [expr {$row_n - 1.785}] $vss_rail
ring_tie 11.05 [expr {$row_n - 1.785}] $vss_rail
ring_tie 14.8 [expr {$row_n - 1.785}] $vss_rail
ring_tie 17.4 [expr {$row_n - 0.995}] $vss_rail
ring_tie 25.6 [expr {$row_n - 0.995}] $vss_rail
ring_tie 0.3 [expr {$row_p + 1.25}] $vdd_rail
ring_tie 2.8 [expr {$row_p + 1.83}] $vdd_rail
ring_tie 7.25 [expr {$row_p + 1.83}] $vdd_rail
ring_tie 14.4 [expr {$row_p + 1.04}] $vdd_rail
ring_tie 23.1 [expr {$row_p + 1.04}] $vdd_rail
ring_tie 20.0 [expr {$row_n - 1.785}] $vss_rail
ring_tie 22.6 [expr {$row_n - 1.785}] $vss_rail
ring_tie 19.6 [expr {$row_p + 1.25}] $vdd_rail

# nmos row: sources and dummies on a metal2 track
set track [expr {$row_n - 0.6}]
foreach k {0 1 2 3 4} {
    via1 [expr {[finger $k] - 0.645}] $track
}
foreach k {0 3 4} {
    via1 [expr {[finger $k] + 0.645}] $track
}
hwire metal2 $track [expr {[finger 0] - 0.645}] [expr {[finger 4] + 0.645}] 0.32
vwire metal2 [expr {[finger 0] - 0.645}] $track $vss_rail 0.28
via1 [expr {[finger 0] - 0.645}] $vss_rail

# dummy gates to their sources
set pad_low [expr {$row_n - 1.39}]
set pad_high [expr {$row_n - 1.16}]
rect metal1 [expr {[finger 0] - 0.76}] $pad_low [expr {[finger 0] - 0.48}] [expr {$row_n - 1.0}]
rect metal1 [expr {[finger 3] - 0.48}] $pad_low [expr {[finger 4] + 0.48}] $pad_high
rect metal1 [expr {[finger 4] - 0.76}] $pad_low [expr {[finger 4] - 0.53}] [expr {$row_n - 1.0}]

# branch and reference gates, reference drain
rect metal1 [expr {[finger 1] - 0.48}] [expr {$row_n + 1.16}] [expr {[finger 2] + 0.76}] [expr {$row_n + 1.39}]
rect metal1 [expr {[finger 2] + 0.53}] [expr {$row_n + 1.0}] [expr {[finger 2] + 0.76}] [expr {$row_n + 1.39}]

# pmos row: sources and dummies on a metal2 track, dummy gates up to vdd
set track [expr {$row_p - 0.6}]
foreach k {0 1 2} {
    via1 [expr {[diode_finger $k] - 0.645}] $track
}
foreach k {0 2} {
    via1 [expr {[diode_finger $k] + 0.645}] $track
    vwire metal1 [diode_finger $k] [expr {$row_p + 1.32}] $vdd_rail 0.3
}
hwire metal2 $track [expr {[diode_finger 0] - 0.645}] [expr {[diode_finger 2] + 0.645}] 0.32
vwire metal2 [expr {[diode_finger 2] + 0.645}] $track $vdd_rail 0.28
via1 [expr {[diode_finger 2] + 0.645}] $vdd_rail

# diode: drain to gate
rect metal1 [expr {[diode_finger 1] - 0.48}] [expr {$row_p + 1.205}] [expr {[diode_finger 1] + 0.76}] [expr {$row_p + 1.435}]
rect metal1 [expr {[diode_finger 1] + 0.53}] [expr {$row_p + 1.0}] [expr {[diode_finger 1] + 0.76}] [expr {$row_p + 1.435}]

# gate contacts left unused, grown outwards to the minimum metal1 area
proc gate_cap {x y0 y1} {
    rect metal1 [expr {$x - 0.145}] [expr {min($y0, $y1)}] [expr {$x + 0.145}] [expr {max($y0, $y1)}]
}
foreach x [list $invert_x $clear_mirror_x $clear_vbn_x] {
    gate_cap $x [expr {$row_n - 0.37}] [expr {$row_n - 0.75}]
}
foreach x [list $connect_n_x $pass_vbn_x $pass_branch_x] {
    gate_cap $x [expr {$row_n - 1.16}] [expr {$row_n - 1.54}]
}
gate_cap $sleep_vbn_x [expr {$sleep_vbn_y - 0.37}] [expr {$sleep_vbn_y - 0.75}]
rect metal1 [expr {$connect_p_x - 0.155}] [expr {$row_p + 1.205}] [expr {$connect_p_x + 0.155}] [expr {$row_p + 1.56}]
gate_cap $invert_x [expr {$row_p + 0.625}] [expr {$row_p + 1.0}]
foreach x [list $lift_vbp_x $lift_vcasp_x] {
    gate_cap $x [expr {$row_p + 0.415}] [expr {$row_p + 0.79}]
}

# pd inverter
set x [expr {$invert_x - 0.22}]
hwire metal1 $row_n $x -0.4
vwire metal1 -0.4 $row_n $vss_rail
hwire metal1 $row_p $x -0.4
vwire metal1 -0.4 $row_p $vdd_rail
rect metal1 [expr {$invert_x - 0.145}] [expr {$row_n + 0.37}] [expr {$invert_x + 0.145}] [expr {$row_p - 0.625}]
set x [expr {$invert_x + 0.22}]
via1 $x $row_n
via1 $x $row_p
vwire metal2 $x $row_n $row_p 0.28

# pd across the channel to every switch gate it drives
set pd_y 5.75
hwire metal1 $pd_y $invert_x $clear_vbn_x
vwire metal1 $connect_p_x $pd_y [expr {$row_p - 1.36}] 0.31
foreach x [list $clear_mirror_x $clear_vbn_x] {
    vwire metal1 $x [expr {$row_n + 0.515}] $pd_y 0.29
}

# pd_n on metal3 to the transmission gate
set gate_y 7.2
via2 [expr {$invert_x + 0.22}] $gate_y
hwire metal3 $gate_y [expr {$invert_x + 0.22}] $connect_n_x 0.3
stack $connect_n_x [expr {$row_n + 1.275}] wide
vwire metal3 $connect_n_x [expr {$row_n + 1.275}] $gate_y 0.3

# awake on the same metal3 track, from the nor to the lifts and the pass gates
hwire metal3 $gate_y $lift_vbp_x $nor_n_x 0.3
foreach x [list $lift_vbp_x $lift_vcasp_x] {
    stack $x [expr {$row_p - 0.53}] wide
    vwire metal3 $x [expr {$row_p - 0.53}] $gate_y 0.3
}
set x [expr {$nor_p_x + 0.48}]
stack $x $row_p
vwire metal3 $x $row_p $gate_y 0.3
stack $nor_n_x $nor_n_y
set awake_y [expr {$row_n + 1.275}]
hwire metal1 $awake_y $pass_vbn_x $pass_branch_x
set x 20.6
via1 $x $awake_y wide
vwire metal2 $x $awake_y $gate_y 0.28
via2 $x $gate_y

# nor: pmos in series from vdd, nmos in parallel to vss
vwire metal1 [expr {$nor_p_x - 0.48}] [expr {$row_p + 0.42}] $vdd_rail
set x [expr {$nor_n_x - 0.48}]
set vss_x 24.45
set vss_y 8.7
hwire metal1 $nor_n_y $x $vss_x
vwire metal1 $vss_x $nor_n_y $sleep_vbn_y
hwire metal1 $vss_y $vss_x 27.0
via1 27.0 $vss_y
hwire metal1 $nor_n_y [expr {$nor_n_x + 0.48}] 27.0
via1 27.0 $nor_n_y
ring_tie [expr {$nor_n_x + 1.05}] $nor_n_y $nor_n_y

# pd to the nor's lower gates
set x [expr {$nor_p_x - 0.15}]
via1 $x [expr {$row_p - 0.74}] wide
vwire metal2 $x [expr {$row_p - 0.74}] $pd_y 0.28
via1 $x $pd_y
vwire metal1 [expr {$nor_n_x - 0.24}] $pd_y [expr {$nor_n_y - 0.6}] 0.29

# sleep from the west edge over the pmos row to the nor's upper gates and sleep_vbn;
# it crosses vcasp's metal2 on metal3
set sleep_x -0.4
set sleep_y 12.2
set hop_x 23.3
set riser_x [expr {$nor_n_x + 0.24}]
vwire metal2 $sleep_x 6.9 $sleep_y 0.28
hwire metal2 $sleep_y $sleep_x $hop_x 0.28
via2 $hop_x $sleep_y
hwire metal3 $sleep_y $hop_x $riser_x 0.3
via2 $riser_x $sleep_y
vwire metal2 $riser_x $sleep_y [expr {$nor_n_y + 0.55}] 0.28
via1 $riser_x [expr {$nor_n_y + 0.55}] wide
set x [expr {$nor_p_x + 0.24}]
vwire metal2 $x $sleep_y [expr {$row_p + 0.74}] 0.28
via1 $x [expr {$row_p + 0.74}] wide
set y [expr {$sleep_vbn_y + 0.55}]
via1 $sleep_vbn_x $y wide
hwire metal2 $y $sleep_vbn_x $riser_x 0.32

# sleep_vbn: vbn to vss
hwire metal1 $sleep_vbn_y [expr {$sleep_vbn_x - 0.22}] $vss_x
ring_tie 25.9 [expr {$sleep_vbn_y - 0.995}] $vss_y

# ibias to the transmission gate
set ibias_x 2.15
hwire metal1 $row_n [expr {$connect_n_x - 0.22}] $ibias_x
hwire metal1 $row_p [expr {$connect_p_x - 0.32}] $ibias_x
via1 $ibias_x $row_n
via1 $ibias_x $row_p
vwire metal2 $ibias_x $row_n $row_p 0.28

# mirror: transmission gate, unit gates, clear_mirror and pass_vbn
set mirror_x 4.7
set mirror_y 6.2
hwire metal1 $row_n [expr {$connect_n_x + 0.22}] $mirror_x
hwire metal1 $row_p [expr {$connect_p_x + 0.32}] $mirror_x
via1 $mirror_x $row_n
via1 $mirror_x $row_p
vwire metal2 $mirror_x $row_n $row_p 0.28
via1 [finger 1] [expr {$row_n + 1.275}] wide
vwire metal2 [finger 1] [expr {$row_n + 1.275}] $mirror_y 0.28
set x [expr {$clear_mirror_x + 1.285}]
hwire metal1 $row_n [expr {$clear_mirror_x + 0.22}] [expr {$pass_vbn_x - 0.22}]
via1 $x $row_n
vwire metal2 $x $row_n $mirror_y 0.28
hwire metal2 $mirror_y $mirror_x $x 0.32
hwire metal1 $row_n [expr {$clear_mirror_x - 0.22}] 15.54
vwire metal1 15.54 $row_n $vss_rail

# filter's mirror end, under the row to pass_vbn
set x [expr {$pass_vbn_x + 0.22}]
via1 4.3 $filter_y wide
hwire metal2 $filter_y 4.3 $x 0.32
vwire metal2 $x $filter_y [expr {$row_n - 0.5}] 0.28
via1 $x [expr {$row_n - 0.5}]

# vbn: filter head, clear_vbn and sleep_vbn
set x [expr {$clear_vbn_x + 1.25}]
hwire metal1 $row_n [expr {$clear_vbn_x + 0.22}] $x
via1 $x $row_n
via1 $x $filter_y wide
vwire metal2 $x $filter_y $sleep_vbn_y 0.28
hwire metal1 $sleep_vbn_y [expr {$sleep_vbn_x + 0.22}] $x
via1 $x $sleep_vbn_y
hwire metal1 $row_n [expr {$clear_vbn_x - 0.22}] 23.7
vwire metal1 23.7 $row_n $vss_rail

# branch drain on metal3 to pass_branch
set branch_y 5.1
set x [expr {[finger 1] + 0.645}]
stack $x [expr {$row_n + 0.6}]
vwire metal3 $x [expr {$row_n + 0.6}] $branch_y 0.34
set y [expr {$row_n + 0.5}]
hwire metal3 $branch_y $x [expr {$pass_branch_x - 0.22}] 0.34
stack [expr {$pass_branch_x - 0.22}] $y
vwire metal3 [expr {$pass_branch_x - 0.22}] $y $branch_y 0.34

# vcasp: pass_branch, lift_vcasp and the drop
set vcasp_y 6.4
set vcasp_x [expr {$lift_vcasp_x + 1.275}]
set x [expr {$pass_branch_x + 0.22}]
via1 $x [expr {$row_n - 0.5}]
vwire metal2 $x [expr {$row_n - 0.5}] $vcasp_y 0.28
via2 $x $vcasp_y
hwire metal3 $vcasp_y 18.0 $vcasp_x 0.3
via2 $vcasp_x $vcasp_y
vwire metal2 $vcasp_x $vcasp_y [expr {$drop_y + 0.83}] 0.28
hwire metal1 $row_p [expr {$lift_vcasp_x + 0.22}] $vcasp_x
via1 $vcasp_x $row_p
via1 $vcasp_x [expr {$drop_y + 0.83}] wide
hwire metal1 $row_p [expr {$lift_vcasp_x - 0.22}] 21.2
vwire metal1 21.2 $row_p $vdd_rail

# vbp: diode, lift_vbp and the drop
set vbp_y [expr {$row_p + 1.32}]
stack [diode_finger 1] $vbp_y wide
set x 13.68
hwire metal1 $row_p [expr {$lift_vbp_x - 0.22}] $x
stack $x $row_p
vwire metal3 $x $row_p $vbp_y 0.3
set head_x [expr {$drop_x - 9.8}]
hwire metal3 $vbp_y $head_x $x 0.3
vwire metal3 $head_x $vbp_y [expr {$drop_y - 0.83}] 0.3
stack $head_x [expr {$drop_y - 0.83}] wide
hwire metal1 $row_p [expr {$lift_vbp_x + 0.22}] 16.2
vwire metal1 16.2 $row_p $vdd_rail

# drop: three strips in series, vbp at the lower left, vcasp at the upper right
vwire metal1 [expr {$drop_x + 9.15}] [expr {$drop_y - 0.83}] $drop_y 0.3
vwire metal1 [expr {$drop_x - 9.15}] $drop_y [expr {$drop_y + 0.83}] 0.3

# drop guard ring down to vss
set x 27.0
ring_tie [expr {$drop_x + 11.47}] $drop_y $drop_y
hwire metal1 $drop_y [expr {$drop_x + 11.47}] $x
via1 $x $drop_y
vwire metal2 $x $drop_y $vss_rail 0.28
via1 $x $vss_rail

# ports, in the symbol's order
label_on ibias metal2 2.01 6.0 2.29 6.6
label_on pd metal1 [expr {$invert_x - 0.145}] 5.635 [expr {$invert_x + 0.145}] 5.865
label_on sleep metal2 [expr {$sleep_x - 0.14}] 6.6 [expr {$sleep_x + 0.14}] 7.2
label_on vbn metal2 26.11 2.0 26.39 2.6
label_on vbp metal3 5.0 [expr {$vbp_y - 0.15}] 6.0 [expr {$vbp_y + 0.15}]
label_on vcasp metal3 18.0 [expr {$vcasp_y - 0.15}] 19.0 [expr {$vcasp_y + 0.15}]
label_on vdd metal1 -0.6 [expr {$vdd_rail - 0.2}] 0.4 [expr {$vdd_rail + 0.2}]
label_on vss metal1 -0.6 [expr {$vss_rail - 0.2}] 0.4 [expr {$vss_rail + 0.2}]

select top cell
expand
gds write bias_mirror.gds
quit -noprompt
