package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches vbe_sweep.tcl]
set cases [file join $root tests cases]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] vbe-sweep-test-[pid]]
file delete -force $scratch
file mkdir $scratch

set temps {}
for {set temp -40} {$temp <= 85} {incr temp 5} {
    lappend temps $temp
}

proc case_sweep {name} {
    global cases
    return [vbe_sweep::read_sweep [vbe_sweep::read_log [file join $cases $name]]]
}

# codes of a curve read at a warped temperature, so the distance in K is known
proc warped_codes {curve temps warp} {
    set codes {}
    foreach temp $temps {
        lappend codes [vbe_sweep::curve_code $curve [expr [string map [list T $temp] $warp]]]
    }
    return $codes
}

proc rounded {numbers} {
    set result {}
    foreach number $numbers {
        lappend result [format %.4f $number]
    }
    return $result
}

set typical {c0 462.0 c1 -1.135 c2 -0.0005}

# sweep logs
test sweep-line "a straight VBE of -1.8 mV/K reads back" -body {
    set sweep [case_sweep vbe_sweep_line.log]
    list [llength [dict get $sweep temps]] [lindex [dict get $sweep temps] 0] \
        [lindex [dict get $sweep vbes] end] [dict get $sweep trim_vbe]
} -result {26 -40.0 0.6116 0.716}

test sweep-slope "a straight VBE of -1.8 mV/K gives 1.152 codes per K" -body {
    set sweep [case_sweep vbe_sweep_line.log]
    set codes [vbe_sweep::codes [dict get $sweep vbes] 1.0]
    format %.6f [vbe_sweep::sensitivity [dict get $sweep temps] $codes]
} -result 1.152000

test sweep-slope-vref "code_T scales as 1 / vref" -body {
    set sweep [case_sweep vbe_sweep_line.log]
    set codes [vbe_sweep::codes [dict get $sweep vbes] 0.8]
    format %.6f [vbe_sweep::sensitivity [dict get $sweep temps] $codes]
} -result 1.440000

test sweep-missing "a missing log fails" -body {
    case_sweep vbe_sweep_none.log
} -returnCodes error -match glob -result "*missing*"

test sweep-garbled "a sweep line with an extra word fails" -body {
    case_sweep vbe_sweep_garbled.log
} -returnCodes error -match glob -result "*sweep 10 0.746600 V*"

test sweep-number "a VBE that is not a number fails" -body {
    vbe_sweep::read_sweep "sweep -40 0.83o\ntrim 27 0.716"
} -returnCodes error -match glob -result "*not a number*"

test sweep-nan "a VBE of nan fails" -body {
    vbe_sweep::read_sweep "sweep -40 nan\ntrim 27 0.716"
} -returnCodes error -match glob -result "*not a number*"

test sweep-short "a sweep that stops at 60 C fails" -body {
    case_sweep vbe_sweep_short.log
} -returnCodes error -match glob -result "*21 points*expected 26*"

test sweep-rising "a VBE that rises with temperature fails" -body {
    case_sweep vbe_sweep_rising.log
} -returnCodes error -match glob -result "*does not fall from 45.0 to 50.0 C*"

test sweep-no-trim "a log without the 27 C point fails" -body {
    case_sweep vbe_sweep_no_trim.log
} -returnCodes error -match glob -result "*0 trim points*"

test sweep-empty "an empty log fails" -body {
    vbe_sweep::read_sweep ""
} -returnCodes error -match glob -result "*0 points*"

test sweep-falling-codes "a rising code_T gives no slope" -body {
    vbe_sweep::sensitivity {-40 85} {400 530}
} -returnCodes error -match glob -result "*does not fall*"

# curve files
test curve-good "a curve file reads back" -body {
    vbe_sweep::read_curve [file join $cases vbe_curve_good.txt]
} -result {c0 462.0 c1 -1.135 c2 -0.0005}

test curve-committed "the committed curve falls about 1.1 codes per K" -body {
    set curve [vbe_sweep::read_curve $vbe_sweep::curve_path]
    expr {[dict get $curve c1] < -1.0 && [dict get $curve c1] > -1.3}
} -result 1

test curve-missing "a missing curve file fails" -body {
    vbe_sweep::read_curve [file join $cases vbe_curve_none.txt]
} -returnCodes error -match glob -result "*missing*"

test curve-garbled "a coefficient that is not a number fails" -body {
    vbe_sweep::read_curve [file join $cases vbe_curve_garbled.txt]
} -returnCodes error -match glob -result "*line 3*c1*not a number*"

test curve-no-c2 "a curve file without c2 fails" -body {
    vbe_sweep::read_curve [file join $cases vbe_curve_no_c2.txt]
} -returnCodes error -match glob -result "*no c2*"

test curve-not-generated "a curve file that does not say it is generated fails" -body {
    vbe_sweep::read_curve [file join $cases vbe_curve_not_generated.txt]
} -returnCodes error -match glob -result "*generated*"

test curve-turning "a curve whose slope turns within the range fails" -body {
    vbe_sweep::read_curve [file join $cases vbe_curve_turning.txt]
} -returnCodes error -match glob -result "*changes sign*"

test curve-inverse "the curve's temperature of its own code is the temperature" -body {
    rounded [list [vbe_sweep::curve_temp $typical [vbe_sweep::curve_code $typical -40]] \
        [vbe_sweep::curve_temp $typical [vbe_sweep::curve_code $typical 85]]]
} -result {-40.0000 85.0000}

# trim error
test trim-typical "the typical curve itself is 0 K from it" -body {
    set codes [warped_codes $typical $temps T]
    format %.6f [lindex [vbe_sweep::trim_error $typical $temps $codes 462.0] 0]
} -result 0.000000

# a shift proportional to absolute temperature, as a change of the pnp's saturation current
# gives, scales the code about the curve's 0 K code
proc ptat_codes {curve codes scale} {
    set pivot [vbe_sweep::pivot $curve]
    return [lmap code $codes {expr {$pivot - ($pivot - $code) * $scale}}]
}

test trim-ptat "a curve moved in proportion to absolute temperature is 0 K from it after trim" -body {
    set codes [ptat_codes $typical [warped_codes $typical $temps T] 0.99]
    set trim [lindex [ptat_codes $typical {462.0} 0.99] 0]
    format %.6f [lindex [vbe_sweep::trim_error $typical $temps $codes $trim] 0]
} -result 0.000000

# a constant 3 codes on a line of -1 code/K, whose 0 K code is 760.15, is scaled by
# 300.15 / 297.15 and reads 0.676 K cold at -40 C and 0.586 K warm at 85 C
test trim-constant-shift "a constant shift is left 0.68 K cold at -40 C by the trim" -body {
    set line {c0 460.0 c1 -1.0 c2 0.0}
    set codes [lmap temp $temps {expr {463.0 - ($temp - 27)}}]
    rounded [vbe_sweep::trim_error $line $temps $codes 463.0]
} -result {0.6764 -0.6764 -40.0000}

test trim-beyond-pivot "a trim code beyond the curve's 0 K code fails" -body {
    vbe_sweep::trim_error {c0 460.0 c1 -1.0 c2 0.0} {-40 85} {527.0 402.0} 761.0
} -returnCodes error -match glob -result "*beyond the curve's 0 K code*"

test trim-untrimmed "the same shift left untrimmed reads 3.47 K at -40 C" -body {
    set codes {}
    foreach code [warped_codes $typical $temps T] {
        lappend codes [expr {$code + 3.7}]
    }
    format %.2f [lindex [vbe_sweep::trim_error $typical $temps $codes 462.0] 0]
} -result 3.47

# a transfer that runs 1% fast from 27 C reads 0.67 K cold at -40 C
test trim-warp "a curve read 1% fast from 27 C is 0.67 K off, cold at -40 C" -body {
    set codes {}
    set codes [ptat_codes $typical [warped_codes $typical $temps {T + 0.01 * (T - 27)}] 1.01]
    set trim [lindex [ptat_codes $typical {462.0} 1.01] 0]
    rounded [vbe_sweep::trim_error $typical $temps $codes $trim]
} -result {0.6700 -0.6700 -40.0000}

test trim-extra-slope "an extra -0.01 code/K on a line of -1 code/K is 0.67 K at -40 C" -body {
    set line {c0 460.0 c1 -1.0 c2 0.0}
    set codes {}
    foreach temp $temps {
        lappend codes [expr {460.0 - 1.01 * ($temp - 27)}]
    }
    rounded [vbe_sweep::trim_error $line $temps $codes 460.0]
} -result {0.6700 -0.6700 -40.0000}

test trim-worst-hot "the hot end is the worst when it is farther" -body {
    set codes [warped_codes $typical $temps {T + (T > 27 ? 0.01 : 0.005) * (T - 27)}]
    rounded [vbe_sweep::trim_error $typical $temps $codes 462.0]
} -result {0.5800 0.5800 85.0000}

test trim-worst-cold "the cold end is the worst when it is farther" -body {
    set codes [warped_codes $typical $temps {T + (T > 27 ? 0.005 : 0.01) * (T - 27)}]
    rounded [vbe_sweep::trim_error $typical $temps $codes 462.0]
} -result {0.6700 -0.6700 -40.0000}

test trim-count "a code missing from the sweep fails" -body {
    vbe_sweep::trim_error $typical {-40 85} {538.0} 462.0
} -returnCodes error -match glob -result "*a code at each temperature*"

# fit and generator
test fit-exact "the fit of a second-order curve returns its coefficients" -body {
    rounded [dict values [vbe_sweep::fit $temps [warped_codes $typical $temps T]]]
} -result {462.0000 -1.1350 -0.0005}

test fit-short "two points give no second-order fit" -body {
    vbe_sweep::fit {-40 85} {538.0 396.0}
} -returnCodes error -match glob -result "*three points*"

test generate-line "the generator's file of a straight sweep reads back as that line" -setup {
    set saved $vbe_sweep::curve_path
    set vbe_sweep::curve_path [file join $scratch vbe_curve.txt]
} -body {
    vbe_sweep::generate [file join $cases vbe_sweep_line.log]
    set curve [vbe_sweep::read_curve $vbe_sweep::curve_path]
    rounded [list [dict get $curve c0] [dict get $curve c1] [expr {abs([dict get $curve c2])}]]
} -cleanup {
    set vbe_sweep::curve_path $saved
} -output "*" -match glob -result {458.2400 -1.1520 0.0000}

test generate-garbled "the generator refuses a garbled sweep" -body {
    vbe_sweep::generate [file join $cases vbe_sweep_garbled.log]
} -returnCodes error -match glob -result "*is not 'sweep TEMP VBE'*"

# the deck on the stand-in diode, against the diode equation with ngspice's temperature terms
proc diode_vbe {temp_c} {
    set kelvin [expr {$temp_c + 273.15}]
    set ratio [expr {$kelvin / 300.15}]
    set thermal [expr {1.380649e-23 * $kelvin / 1.602176634e-19}]
    set saturation [expr {4.8e-18 * exp(($ratio - 1.0) * 1.125 / $thermal) * $ratio ** 5}]
    return [expr {$thermal * log(5e-6 / $saturation + 1.0)}]
}

proc run_bench {folder netlist} {
    global root cases
    set saved [array get ::env]
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_HEADER) [file join $cases vbe_header.spice]
    set ::env(SIGNOFF_NETLIST) $netlist
    set ::env(SIGNOFF_VREF) 1.0
    set status [catch {exec [info nameofexecutable] [file join $root benches vbe_sweep.tcl] 2>@1} output]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    return [list $status $output]
}

test deck-diode "the deck on the stand-in diode gives the diode equation's slope" -body {
    set folder [file join $scratch diode]
    lassign [run_bench $folder [file join $cases vbe_diode.spice]] status output
    if {$status} {
        error $output
    }
    set figures [model::read_figures $output {sensitivity_code_per_k vbe_27c_v trim_error_k}]
    set expected [expr {640.0 * ([diode_vbe -40] - [diode_vbe 85]) / 125.0}]
    set rows [llength [split [string trim [model::read_text [file join $folder code_t.txt]]] "\n"]]
    list [expr {abs([dict get $figures sensitivity_code_per_k] - $expected) < 1e-3}] \
        [expr {abs([dict get $figures vbe_27c_v] - [diode_vbe 27]) < 2e-5}] \
        [expr {[dict get $figures trim_error_k] >= 0.0}] $rows
} -result {1 1 1 27}

test deck-no-netlist "a run without its netlist fails" -body {
    lassign [run_bench [file join $scratch no_netlist] [file join $cases vbe_none.spice]] status output
    list $status [string match "*vbe_sweep:*" $output]
} -result {1 1}

file delete -force $scratch
cleanupTests
