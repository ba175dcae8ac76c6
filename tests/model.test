package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches measure.tcl]
source [file join $root benches model.tcl]
set cases [file join $root tests cases]

proc case_text {name} {
    global cases
    return [model::read_text [file join $cases $name]]
}

test figures-weights "the weights log reads back its figures" -body {
    set figures [model::read_figures [case_text weights_good.log] $model::weight_names]
    list [dict get $figures cref_ff] [dict get $figures bit9_lsb] [dict get $figures sense_ff]
} -result {405.855 511.909 3.18052e-5}

test figures-missing "a log without Cref fails" -body {
    model::read_figures [case_text weights_no_cref.log] $model::weight_names
} -returnCodes error -match glob -result "*no figure cref_ff*"

test figures-garbled "an unexpanded figure fails" -body {
    model::read_figures [case_text weights_garbled.log] $model::weight_names
} -returnCodes error -match glob -result "*top_ff is*not a number*"

test figures-known-failed "a deck that refused its known capacitor gives no figure" -body {
    model::read_figures [case_text weights_known_failed.log] $model::weight_names
} -returnCodes error -match glob -result "*no figure known_ff*"

test figures-nan "a figure of nan fails" -body {
    model::read_figures "top_ff = nan" {top_ff}
} -returnCodes error -match glob -result "*not a number*"

# bit 9 of the extracted array at tt: 511.909 LSB of 1.05692 fF
test parameters-bit9 "bit weights in fF are LSB times the LSB" -body {
    set figures [model::read_figures [case_text weights_good.log] $model::weight_names]
    set parameters [model::parameters $figures -0.01]
    list [format %.3f [dict get $parameters bit9_ff]] [format %.4f [dict get $parameters bit0_ff]] \
        [dict get $parameters cref_ff] [dict get $parameters offset_mv]
} -result {541.047 1.0631 405.855 -0.01}

test parameters-lsb "a zero LSB fails" -body {
    model::parameters {lsb_ff 0.0} 0.0
} -returnCodes error -match glob -result "*LSB is*"

test deck-body "the title line is dropped and the rest kept" -body {
    model::deck_body "title\nr1 a 0 1k\n.end\n"
} -result "r1 a 0 1k\n.end\n"

test deck-body-weights "the weights deck keeps its known capacitor and .ac" -body {
    set body [model::deck_body [model::read_text [file join $root benches weights.sp]]]
    list [string match "weights:*" $body] [string match "*cknown known top 10f*" $body] \
        [string match "*ac lin 1 1meg 1meg*" $body]
} -result {0 1 1}

test deck-body-garbled "text without .end fails" -body {
    model::deck_body "title\nr1 a 0 1k\n"
} -returnCodes error -match glob -result "*not a deck*"

test deck-weights-includes "the includes come after the title, ahead of the body" -body {
    set lines [split [model::weights_deck "weights" /h.spice /n.spice "r1 a 0 1k\n.end"] "\n"]
    lrange $lines 0 2
} -result {weights {.include /h.spice} {.include /n.spice}}

test trip-known "the trip point is midway between the last low and first high decisions" -body {
    format %.5f [model::trip_point [model::read_trials [case_text trip_good.log]] 1.8]
} -result -0.01015

test trip-sign "a trip point above zero reads positive" -body {
    model::trip_point {{-0.1 0} {0.1 0} {0.3 1.8}} 1.8
} -result 0.2

test trip-undecided "a decision between the rails fails" -body {
    model::trip_point [model::read_trials [case_text trip_undecided.log]] 1.8
} -returnCodes error -match glob -result "*neither low nor high*"

test trip-not-monotonic "a low decision above a high one fails" -body {
    model::trip_point [model::read_trials [case_text trip_not_monotonic.log]] 1.8
} -returnCodes error -match glob -result "*decided low at 0.0776 mV*"

test trip-outside "no high decision fails" -body {
    model::trip_point [model::read_trials [case_text trip_all_low.log]] 1.8
} -returnCodes error -match glob -result "*outside the staircase*"

test trip-failed-meas "a level left from a failed measure fails" -body {
    model::trip_point [model::read_trials [case_text trip_failed_meas.log]] 1.8
} -returnCodes error -match glob -result "*off the staircase*"

test trip-falling "levels that do not rise fail" -body {
    model::trip_point {{-0.1 0} {-0.2 0} {0.3 1.8}} 1.8
} -returnCodes error -match glob -result "*do not rise*"

test trip-garbled "a trial line with a field missing fails" -body {
    model::read_trials [case_text trip_garbled.log]
} -returnCodes error -match glob -result "*trial 4*"

test trip-empty "a log without trials fails" -body {
    model::read_trials [case_text weights_good.log]
} -returnCodes error -match glob -result "*no trial lines*"

test codes-good "model codes read back in order" -body {
    model::read_codes [case_text model_codes_good.log] 3
} -result {71 146 256}

test codes-skipped "a skipped index fails" -body {
    model::read_codes [case_text model_codes_skipped.log] 2
} -returnCodes error -match glob -result "*code 2 out of order*"

test codes-garbled "a code that is not a number fails" -body {
    model::read_codes [case_text model_codes_garbled.log] 3
} -returnCodes error -match glob -result "*not a 10-bit code*"

test codes-count "fewer codes than sensor values fails" -body {
    model::read_codes [case_text model_codes_good.log] 4
} -returnCodes error -match glob -result "*expected 4 codes, got 3*"

test differences-sign "a model code one high is +1" -body {
    model::code_differences {86 724 71} {86 723 72}
} -result {0 1 -1}

test differences-worst-first "the worst difference is found first in the list" -body {
    measure::worst [model::code_differences {69 146 257} {71 146 256}]
} -result {2 0}

test differences-worst-last "the worst difference is found last in the list" -body {
    measure::worst [model::code_differences {72 146 254} {71 146 256}]
} -result {2 2}

test differences-count "a missing transistor code fails" -body {
    model::code_differences {71 146} {71}
} -returnCodes error -match glob -result "*2 model codes but 1 transistor codes*"

test sweep-nominal "the sweep covers the nominal full scale with 10 fF to spare" -body {
    set parameters {cref_ff 384.0 sense_ff 0.0}
    for {set bit 0} {$bit < 10} {incr bit} {
        dict set parameters bit${bit}_ff [expr {2.0 ** $bit}]
    }
    model::sweep_range $parameters
} -result {374.0 1417.0}

# transitions 2 fF apart with a triangular bow of 1 fF at code 512, so 0.5 LSB
test inl-bow "a bow of half an LSB at mid scale" -body {
    set profile [model::inl_profile [model::read_transitions [case_text transitions_bow.log]]]
    lassign [measure::worst $profile] worst index
    list [format %.4f $worst] [expr {$index + 1}] [format %.4f [lindex $profile $index]] \
        [format %.4f [lindex $profile 0]] [format %.4f [lindex $profile end]]
} -result {0.5000 512 0.5000 0.0000 0.0000}

test inl-sign "a transition late by a quarter LSB is +0.25, one early -0.25" -body {
    set late [model::inl_profile {0.0 1.0 2.25 3.0 4.0}]
    set early [model::inl_profile {0.0 1.0 1.75 3.0 4.0}]
    list [lindex $late 2] [lindex $early 2]
} -result {0.25 -0.25}

test inl-falling "a transition below the one before fails" -body {
    model::inl_profile {0.0 1.0 0.5 3.0}
} -returnCodes error -match glob -result "*falls below*"

test inl-few "two transitions fail" -body {
    model::inl_profile {0.0 1.0}
} -returnCodes error -match glob -result "*too few*"

test transitions-short "three transitions fail" -body {
    model::read_transitions [case_text transitions_short.log]
} -returnCodes error -match glob -result "*expected 1023 transitions, got 3*"

test transitions-garbled "a transition that is not a number fails" -body {
    model::read_transitions [case_text transitions_garbled.log]
} -returnCodes error -match glob -result "*transition 700*not a capacitance*"

# the model itself in Icarus, nominal and with a parameter file
set build [makeDirectory model_build]
set image [model::compile $build $root]

test model-nominal "nominal codes are floor(Cs - 384) and test mode is 256" -body {
    set normal [model::read_codes [model::run $image {+sensor0=470.5 +sensor1=640.7 +sensor2=384.0 +sensor3=1406.99}] 4]
    set test [model::read_codes [model::run $image {+test_mode=1 +sensor0=470.5}] 1]
    list $normal $test
} -result {{86 256 0 1022} 256}

test model-parameters "a parameter file moves Cref and bit 9" -body {
    set path [file join $cases model_parameters_good.txt]
    model::read_codes [model::run $image [list +model_parameters=$path +sensor0=900.0 +sensor1=1000.0]] 2
} -result {494 565}

test model-unknown "an unknown parameter name fails" -body {
    model::run $image [list +model_parameters=[file join $cases model_parameters_unknown.txt] +sensor0=900.0]
} -returnCodes error -match glob -result "*unknown parameter 'cu_ff'*"

test model-garbled "a line without '=' fails" -body {
    model::run $image [list +model_parameters=[file join $cases model_parameters_garbled.txt] +sensor0=900.0]
} -returnCodes error -match glob -result "*is not 'name = value'*"

test model-missing "a missing parameter file fails" -body {
    model::run $image [list +model_parameters=[file join $cases no_such.txt] +sensor0=900.0]
} -returnCodes error -match glob -result "*cannot open*"

# nominal array: bit i weighs 2^i fF, Cref 384 fF
proc ideal_parameters {} {
    set parameters [dict create cref_ff 384.0 sense_ff 0.0]
    for {set bit 0} {$bit < 10} {incr bit} {
        dict set parameters bit${bit}_ff [expr {double(1 << $bit)}]
    }
    return $parameters
}

test charge-ideal "the charge equation floors Cs less Cref in LSB" -body {
    set parameters [ideal_parameters]
    list [model::charge_code $parameters 831.4] [model::charge_code $parameters 640.7] \
        [model::charge_code $parameters 1406.9]
} -result {447 256 1022}

test charge-weights "a heavier bit 9 is searched with its own weight" -body {
    set parameters [dict replace [ideal_parameters] bit9_ff 600.0]
    list [model::charge_code $parameters 1000.0] [model::charge_code [ideal_parameters] 1000.0]
} -result {528 616}

test charge-reference "a sensor below Cref codes 0, one above it counts up" -body {
    set parameters [dict replace [ideal_parameters] sense_ff 2.0]
    list [model::charge_code $parameters 381.5] [model::charge_code $parameters 385.5]
} -result {0 3}

test charge-missing "a missing bit weight fails" -body {
    model::charge_code [dict remove [ideal_parameters] bit3_ff] 800.0
} -returnCodes error -match glob -result "*bit3_ff*"

test charge-garbled "a weight that is not a number fails" -body {
    model::charge_code [dict replace [ideal_parameters] bit0_ff nan] 800.0
} -returnCodes error -match glob -result "*bit 0 weighs*"

removeDirectory model_build
cleanupTests
