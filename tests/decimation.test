package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches decimation.tcl]
set cases [file join $root tests cases]

proc case_text {name} {
    global cases
    return [model::read_text [file join $cases $name]]
}

# nominal array, bit i weighing 2^i fF
proc ideal {} {
    set parameters {cref_ff 384.0 sense_ff 0.0}
    for {set bit 0} {$bit < 10} {incr bit} {
        dict set parameters bit${bit}_ff [expr {2.0 ** $bit}]
    }
    return $parameters
}

proc rounded {numbers} {
    set text {}
    foreach number $numbers {
        lappend text [format %.4f $number]
    }
    return $text
}

test results-read "results are read by osr in order" -body {
    set results [decimation::read_results [case_text decimation_good.log] 0 1 2]
    list [dict get $results 0] [dict get $results 1]
} -result {{28608 28672} {28640 28576}}

test results-garbled "a result that is not a count fails" -body {
    decimation::read_results [case_text decimation_garbled.log] 0 1 2
} -returnCodes error -match glob -result "*2857.6*not a count*"

test results-short "an osr with too few results fails" -body {
    decimation::read_results [case_text decimation_short.log] 0 1 2
} -returnCodes error -match glob -result "*1 results at osr 1, expected 2*"

test results-order "results out of order fail" -body {
    decimation::read_results [case_text decimation_order.log] 0 1 2
} -returnCodes error -match glob -result "*out of order*"

test results-missing "a run with no results fails" -body {
    decimation::read_results "\$finish called\n" 0 6 16
} -returnCodes error -match glob -result "*no results at osr 0*"

test spread-known "mean and rms deviation of four numbers" -body {
    rounded [decimation::spread {1 2 3 4}]
} -result {2.5000 1.1180}

test spread-one "one number has no spread" -body {
    decimation::spread {5}
} -returnCodes error -match glob -result "*two numbers or more*"

# 831.4 fF over a 384 fF reference is 447.4 codes, read half a code low by the floor
test equation-ideal "the equation's value sits half a code under the sensor's place" -body {
    format %.4f [decimation::equation_value [ideal] 831.4]
} -result 446.9000

test equation-wide-bit "a code twice as wide places the sensor by its own width" -body {
    set parameters [dict replace [ideal] bit0_ff 2.0]
    format %.4f [decimation::equation_value $parameters 385.5]
} -result 0.2500

test equation-top "the last code has no width to place a sensor in" -body {
    decimation::equation_value [ideal] 1500.0
} -returnCodes error -match glob -result "*last code*"

test values-spread "eight values step an eighth of the code from its transition" -body {
    rounded [decimation::sensor_values [ideal] 831.4 8]
} -result {831.0000 831.1250 831.2500 831.3750 831.5000 831.6250 831.7500 831.8750}

# At 831.0 fF the value is 446.5 codes and the quiet run reads 445.5, a code low. At 831.5 fF
# it is 447.0 and the noisy run reads 447 and 448 alike, half a code high with 0.5 code rms.
set quiet [list 831.0 [dict create 0 {28512 28512 28512 28512}]]
set noisy [list 831.5 [dict create 0 {28608 28672 28608 28672}]]

test worst-noise "the noisier value is the worst, in fF, in either order" -body {
    set first [decimation::worst [ideal] [list $quiet $noisy] 0 2.0]
    set second [decimation::worst [ideal] [list $noisy $quiet] 0 2.0]
    list [rounded [lrange $first 0 0]] [lindex $first 1] [rounded [lrange $second 0 0]] [lindex $second 1]
} -result {1.0000 831.5 1.0000 831.5}

test worst-error "the mean farthest from the equation is the worst, in either order" -body {
    set first [decimation::worst [ideal] [list $quiet $noisy] 0 2.0]
    set second [decimation::worst [ideal] [list $noisy $quiet] 0 2.0]
    list [rounded [lrange $first 2 2]] [lindex $first 3] [rounded [lrange $second 2 2]] [lindex $second 3]
} -result {1.0000 831.0 1.0000 831.0}

cleanupTests
