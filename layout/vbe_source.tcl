proc snap_um {value} {
    return [format %.3f [expr {round($value * 200) / 200.0}]]um
}

proc rect {layer x0 y0 x1 y1} {
    box values [snap_um $x0] [snap_um $y0] [snap_um $x1] [snap_um $y1]
    paint $layer
}

proc label_on {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

load vbe_source -silent

# the kit's fixed cell lands with its corner at the origin, 6.7 um square
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 pnp \
    {*}[sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40_defaults]
select clear

# lower sides of the collector and base rings, on local interconnect only
set collector_y 0.3775
set base_y 1.125
set tie_x0 1.1
set tie_x1 5.6

# ring ties
foreach y [list $collector_y $base_y] {
    rect locali $tie_x0 [expr {$y - 0.18}] $tie_x1 [expr {$y + 0.18}]
    for {set x [expr {$tie_x0 + 0.1}]} {$x + 0.085 < $tie_x1} {set x [expr {$x + 0.36}]} {
        rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
}

# vss plate down to the south edge
rect metal1 [expr {$tie_x0 - 0.1}] 0 [expr {$tie_x1 + 0.1}] [expr {$base_y + 0.2}]

# emitter strap up to the north edge
rect metal1 2.85 4.8 3.85 6.7

# ports, in the symbol's order
label_on vbe metal1 2.85 6.4 3.85 6.7
label_on vss metal1 2.85 0 3.85 0.3

select top cell
expand
gds write vbe_source.gds
quit -noprompt
