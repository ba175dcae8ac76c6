set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches model.tcl]

namespace eval vbe_sweep {
    variable first_c -40
    variable last_c 85
    variable step_c 5
    variable trim_c 27
    variable feed_ua 5

    # code_T = Ctest x VBE / (LSB x vref), and Ctest is 20 Cu of 32 LSB each
    variable full_scale 640.0
    variable default_vref 1.0

    variable curve_path [file join $root benches vbe_curve.txt]
    variable curve_names {c0 c1 c2}
}

proc vbe_sweep::deck {header netlist} {
    variable first_c
    variable last_c
    variable step_c
    variable trim_c
    variable feed_ua
    return [join [list \
        "vbe_source over temperature" \
        ".include $header" \
        ".include $netlist" \
        "xsource vbe 0 vbe_source" \
        "ifeed 0 vbe dc ${feed_ua}u" \
        ".control" \
        "set num_threads=1" \
        "dc temp $first_c $last_c $step_c" \
        "let temps = \"temp-sweep\"" \
        "let emitter = v(vbe)" \
        "let point = 0" \
        "while point < length(emitter)" \
        "  let sweep_t = temps\[point\]" \
        "  let sweep_v = emitter\[point\]" \
        "  echo \"sweep \$&sweep_t \$&sweep_v\"" \
        "  let point = point + 1" \
        "end" \
        "dc temp $trim_c $trim_c 1" \
        "let trim_v = v(vbe)" \
        "echo \"trim $trim_c \$&trim_v\"" \
        ".endc" \
        ".end"] "\n"]
}

proc vbe_sweep::job {run_dir header netlist} {
    set folder [file join $run_dir sweep]
    file mkdir $folder
    set deck [file join $folder sweep.sp]
    model::write_text $deck "[deck $header $netlist]\n"
    return [list sweep $folder $deck [file join $folder sweep.log]]
}

proc vbe_sweep::read_log {path} {
    if {![file isfile $path]} {
        error "sweep log $path is missing"
    }
    return [model::read_text $path]
}

proc vbe_sweep::number {text what} {
    if {![string is double -strict $text] || [string match -nocase *nan* $text]
            || [string match -nocase *inf* $text]} {
        error "$what '$text' is not a number"
    }
    return [expr {double($text)}]
}

# The "sweep T VBE" lines and the "trim T VBE" line of a log, as a dict of temps, vbes and
# trim_vbe. The sweep must cover the whole range in order, with VBE falling at every step.
proc vbe_sweep::read_sweep {text} {
    variable first_c
    variable last_c
    variable step_c
    variable trim_c

    set temps {}
    set vbes {}
    set trims {}
    foreach line [split $text "\n"] {
        set fields [regexp -all -inline {\S+} $line]
        set kind [lindex $fields 0]
        if {$kind ni {sweep trim}} continue
        if {[llength $fields] != 3} {
            error "line '[string trim $line]' is not '$kind TEMP VBE'"
        }
        set temp [number [lindex $fields 1] "temperature"]
        set vbe [number [lindex $fields 2] "VBE"]
        if {$vbe <= 0.0 || $vbe >= 2.0} {
            error "VBE $vbe V at $temp C is outside 0 to 2 V"
        }
        if {$kind eq "trim"} {
            if {abs($temp - $trim_c) > 1e-6} {
                error "the trim point is at $temp C, not $trim_c C"
            }
            lappend trims $vbe
        } else {
            lappend temps $temp
            lappend vbes $vbe
        }
    }

    set count [expr {($last_c - $first_c) / $step_c + 1}]
    if {[llength $temps] != $count} {
        error "[llength $temps] points in the sweep, expected $count from $first_c to $last_c C"
    }
    if {[llength $trims] != 1} {
        error "[llength $trims] trim points at $trim_c C, expected 1"
    }
    set index 0
    foreach temp $temps vbe $vbes {
        set expected [expr {$first_c + $index * $step_c}]
        if {abs($temp - $expected) > 1e-6} {
            error "point $index of the sweep is at $temp C, expected $expected C"
        }
        if {$index > 0 && $vbe >= $previous} {
            error "VBE does not fall from [expr {$temp - $step_c}] to $temp C ($previous to $vbe V)"
        }
        set previous $vbe
        incr index
    }
    return [dict create temps $temps vbes $vbes trim_vbe [lindex $trims 0]]
}

proc vbe_sweep::code {vbe vref} {
    variable full_scale
    if {$vref <= 0.0} {
        error "vref $vref V is not positive"
    }
    return [expr {$full_scale * $vbe / $vref}]
}

proc vbe_sweep::codes {vbes vref} {
    set codes {}
    foreach vbe $vbes {
        lappend codes [code $vbe $vref]
    }
    return $codes
}

# magnitude of the mean slope between the ends of the sweep, in codes per K
proc vbe_sweep::sensitivity {temps codes} {
    if {[llength $temps] < 2 || [llength $temps] != [llength $codes]} {
        error "a slope needs two points or more with a code each"
    }
    set span [expr {[lindex $temps end] - [lindex $temps 0]}]
    set slope [expr {([lindex $codes 0] - [lindex $codes end]) / double($span)}]
    if {$span <= 0 || $slope <= 0.0} {
        error "code_T does not fall from [lindex $temps 0] to [lindex $temps end] C"
    }
    return $slope
}

# the typical corner's curve, "c0 = ", "c1 = " and "c2 = " under a first line saying that the
# file is generated
proc vbe_sweep::read_curve {path} {
    variable curve_names
    variable first_c
    variable last_c
    variable trim_c

    if {![file isfile $path]} {
        error "curve file $path is missing"
    }
    set lines [split [model::read_text $path] "\n"]
    if {![string match "# generated*" [lindex $lines 0]]} {
        error "curve file $path does not begin with its '# generated' line"
    }
    set curve {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\w+)\s*=\s*(\S+)$} $line -> name value] || $name ni $curve_names} {
            error "curve file $path line $number: '$line' is not a coefficient"
        }
        if {[dict exists $curve $name]} {
            error "curve file $path line $number: $name given twice"
        }
        dict set curve $name [number $value "curve file $path line $number: $name"]
    }
    foreach name $curve_names {
        if {![dict exists $curve $name]} {
            error "curve file $path has no $name"
        }
    }

    # the inverse needs one sign of slope over the whole range
    foreach temp [list $first_c $last_c] {
        set slope [expr {[dict get $curve c1] + 2.0 * [dict get $curve c2] * ($temp - $trim_c)}]
        if {$slope * [dict get $curve c1] <= 0.0} {
            error "curve file $path: the curve's slope changes sign within $first_c to $last_c C"
        }
    }
    return $curve
}

proc vbe_sweep::curve_code {curve temp} {
    variable trim_c
    set offset [expr {$temp - $trim_c}]
    return [expr {[dict get $curve c0] + [dict get $curve c1] * $offset
        + [dict get $curve c2] * $offset * $offset}]
}

# the temperature at which the curve gives a code, the root nearest the linear one
proc vbe_sweep::curve_temp {curve code} {
    variable trim_c
    set c0 [dict get $curve c0]
    set c1 [dict get $curve c1]
    set c2 [dict get $curve c2]
    set distance [expr {$code - $c0}]
    set discriminant [expr {$c1 * $c1 + 4.0 * $c2 * $distance}]
    if {$discriminant < 0.0} {
        error "code $code is beyond the curve's reach"
    }

    # written so that no difference of near-equal numbers is taken when c2 is small
    set root [expr {sqrt($discriminant)}]
    set denominator [expr {$c1 < 0.0 ? $c1 - $root : $c1 + $root}]
    return [expr {$trim_c + 2.0 * $distance / $denominator}]
}

# VBE falls nearly in proportion to absolute temperature from the bandgap, and a shift of the
# pnp's saturation current moves it by a term proportional to absolute temperature too. The
# trim therefore scales the code about the curve's tangent at the trim point extrapolated to
# 0 K, where such shifts vanish, by the factor that brings the trim point onto the curve; an
# offset alone would leave a third of the shift at -40 C.
proc vbe_sweep::pivot {curve} {
    variable trim_c
    return [expr {[dict get $curve c0] - [dict get $curve c1] * ($trim_c + 273.15)}]
}

# the factor that brings the trim point's code onto the curve
proc vbe_sweep::trim_scale {curve trim_code} {
    set pivot [pivot $curve]
    if {$trim_code >= $pivot} {
        error "the trim point's code $trim_code is at or beyond the curve's 0 K code $pivot"
    }
    return [expr {($pivot - [dict get $curve c0]) / ($pivot - $trim_code)}]
}

# After the trim, the largest distance in K of the sweep from the curve, as
# {magnitude signed_k temp_c}. A positive error reads warmer than the sweep's temperature.
proc vbe_sweep::trim_error {curve temps codes trim_code} {
    if {[llength $temps] == 0 || [llength $temps] != [llength $codes]} {
        error "trim error needs a code at each temperature"
    }
    set pivot [pivot $curve]
    set scale [trim_scale $curve $trim_code]
    set worst {}
    foreach temp $temps code $codes {
        set trimmed [expr {$pivot - ($pivot - $code) * $scale}]
        set error [expr {[curve_temp $curve $trimmed] - $temp}]
        if {$worst eq "" || abs($error) > [lindex $worst 0]} {
            set worst [list [expr {abs($error)}] $error $temp]
        }
    }
    return $worst
}

# least-squares c0, c1 and c2 of the curve through the points, in powers of T - trim_c
proc vbe_sweep::fit {temps codes} {
    variable trim_c
    if {[llength $temps] < 3 || [llength $temps] != [llength $codes]} {
        error "a second-order fit needs three points or more with a code each"
    }
    set sums [lrepeat 5 0.0]
    set moments [lrepeat 3 0.0]
    foreach temp $temps code $codes {
        set offset [expr {$temp - $trim_c}]
        for {set power 0} {$power < 5} {incr power} {
            lset sums $power [expr {[lindex $sums $power] + $offset ** $power}]
        }
        for {set power 0} {$power < 3} {incr power} {
            lset moments $power [expr {[lindex $moments $power] + $code * $offset ** $power}]
        }
    }

    # normal equations, by Gaussian elimination with partial pivoting
    set rows {}
    for {set row 0} {$row < 3} {incr row} {
        lappend rows [list [lindex $sums $row] [lindex $sums [expr {$row + 1}]] \
            [lindex $sums [expr {$row + 2}]] [lindex $moments $row]]
    }
    for {set column 0} {$column < 3} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < 3} {incr row} {
            if {abs([lindex $rows $row $column]) > abs([lindex $rows $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $rows $pivot $column]) < 1e-12} {
            error "the points do not fix a second-order curve"
        }
        set swap [lindex $rows $column]
        lset rows $column [lindex $rows $pivot]
        lset rows $pivot $swap
        for {set row [expr {$column + 1}]} {$row < 3} {incr row} {
            set factor [expr {[lindex $rows $row $column] / [lindex $rows $column $column]}]
            for {set entry $column} {$entry < 4} {incr entry} {
                lset rows $row $entry [expr {[lindex $rows $row $entry]
                    - $factor * [lindex $rows $column $entry]}]
            }
        }
    }
    set solution {0.0 0.0 0.0}
    for {set row 2} {$row >= 0} {incr row -1} {
        set value [lindex $rows $row 3]
        for {set entry [expr {$row + 1}]} {$entry < 3} {incr entry} {
            set value [expr {$value - [lindex $rows $row $entry] * [lindex $solution $entry]}]
        }
        lset solution $row [expr {$value / [lindex $rows $row $row]}]
    }
    return [dict create c0 [lindex $solution 0] c1 [lindex $solution 1] c2 [lindex $solution 2]]
}

proc vbe_sweep::write_curve {path curve source} {
    set lines [list "# generated by 'tclsh benches/vbe_sweep.tcl --fit LOG', a least-squares fit\
of code_T = c0 + c1 (T - 27) + c2 (T - 27)^2 to the typical corner's sweep" "# LOG: $source"]
    foreach name {c0 c1 c2} {
        lappend lines [format "%s = %.8g" $name [dict get $curve $name]]
    }
    model::write_text $path "[join $lines \n]\n"
}

proc vbe_sweep::vref {} {
    global env
    variable default_vref
    if {[info exists env(SIGNOFF_VREF)] && $env(SIGNOFF_VREF) ne ""} {
        return [number $env(SIGNOFF_VREF) "SIGNOFF_VREF"]
    }
    return $default_vref
}

proc vbe_sweep::main {} {
    global env
    variable curve_path

    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
    set run_dir $env(SIGNOFF_DIR)
    file mkdir $run_dir
    set vref [vref]

    set job [job $run_dir $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)]
    model::simulate {*}$job
    set log [lindex $job 3]
    if {[catch {read_sweep [read_log $log]} sweep]} {
        error "$sweep, see $log"
    }
    set temps [dict get $sweep temps]
    set vbes [dict get $sweep vbes]
    set codes [codes $vbes $vref]
    set trim_code [code [dict get $sweep trim_vbe] $vref]

    # the sweep for the datasheet's plot
    set lines [list "# temp_c vbe_v code_t"]
    foreach temp $temps vbe $vbes code $codes {
        lappend lines [format "%g %.6f %.4f" $temp $vbe $code]
    }
    model::write_text [file join $run_dir code_t.txt] "[join $lines \n]\n"

    set curve [read_curve $curve_path]
    lassign [trim_error $curve $temps $codes $trim_code] error_k signed_k error_at
    puts [format "vbe_27c_v = %.5f" [dict get $sweep trim_vbe]]
    puts [format "vbe_cold_v = %.5f" [lindex $vbes 0]]
    puts [format "vbe_hot_v = %.5f" [lindex $vbes end]]
    puts [format "code_t_27c = %.3f" $trim_code]
    puts [format "trim_scale = %.6f" [trim_scale $curve $trim_code]]
    puts [format "sensitivity_code_per_k = %.4f" [sensitivity $temps $codes]]
    puts [format "trim_error_signed_k = %.4f" $signed_k]
    puts [format "trim_error_at_c = %g" $error_at]
    puts [format "trim_error_k = %.4f" $error_k]
}

# the typical corner's curve from the log of its sweep
proc vbe_sweep::generate {log} {
    variable curve_path
    set sweep [read_sweep [read_log $log]]
    set temps [dict get $sweep temps]
    set codes [codes [dict get $sweep vbes] [vref]]
    set curve [fit $temps $codes]
    write_curve $curve_path $curve $log
    set trim_code [code [dict get $sweep trim_vbe] [vref]]
    set fitted [read_curve $curve_path]
    lassign [trim_error $fitted $temps $codes $trim_code] error_k
    puts "vbe_sweep: wrote $curve_path, [dict get $fitted c0] [dict get $fitted c1]\
[dict get $fitted c2], the fitted sweep within [format %.4f $error_k] K of it after trim"
}

if {[file normalize [info script]] eq [file normalize $argv0]} {
    if {[lindex $argv 0] eq "--fit"} {
        if {[llength $argv] != 2} {
            puts stderr "usage: tclsh benches/vbe_sweep.tcl --fit LOG"
            exit 2
        }
        set status [catch {vbe_sweep::generate [lindex $argv 1]} message]
    } else {
        set status [catch {vbe_sweep::main} message]
    }
    if {$status} {
        puts stderr "vbe_sweep: $message"
        exit 1
    }
}
