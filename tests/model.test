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
} -returnCodes error -match glob -result "*outside the search range*"

test trip-failed-meas "a level left from a failed measure fails" -body {
    model::trip_point [model::read_trials [case_text trip_failed_meas.log]] 1.8
} -returnCodes error -match glob -result "*outside the search range*"

test trip-falling "levels that do not rise fail" -body {
    model::trip_point {{-0.1 0} {-0.2 0} {0.3 1.8}} 1.8
} -returnCodes error -match glob -result "*do not rise*"

test trip-garbled "a trial line with a field missing fails" -body {
    model::read_trials [case_text trip_garbled.log]
} -returnCodes error -match glob -result "*trial 4*"

test trip-empty "a log without trials fails" -body {
    model::read_trials [case_text weights_good.log]
} -returnCodes error -match glob -result "*no trial lines*"

# a bisection's levels come out of order and are sorted before the midpoint is taken
test trip-bisection "a bisection log gives the midpoint of its last bracket" -body {
    format %.5f [model::read_trip [file join $cases trip_bisection.log] 1.8]
} -result -0.01185

proc stand_in_trip {name trip} {
    global cases
    set folder [makeDirectory $name]
    set header [file join $folder header.spice]
    model::write_text $header ".param vdd=1.8 vref=1.0 trip=$trip\n"
    set job [model::trip_job $folder $header [file join $cases trip_cells.spice] 2200.0]
    workers::run [list $job] 1
    set result [catch {model::read_trip [lindex $job 3] 1.8} trip]
    removeDirectory $name
    return [list $result $trip]
}

# an ideal comparator on stand-ins: the last bracket is about 0.01 mV wide
test trip-deck-above "the bisection finds a trip point 0.123 mV above the stored level" -body {
    lassign [stand_in_trip trip_above 0.123m] result trip
    list $result [expr {abs($trip - 0.123) < 0.006}]
} -result {0 1}

test trip-deck-below "the bisection finds a trip point 0.123 mV below the stored level" -body {
    lassign [stand_in_trip trip_below -0.123m] result trip
    list $result [expr {abs($trip + 0.123) < 0.006}]
} -result {0 1}

test trip-deck-outside "a trip point beyond 0.5 mV fails" -body {
    stand_in_trip trip_outside 0.7m
} -match glob -result "1 {*outside the search range*}"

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

# the extracted array at tt: bit 4 reaches hold with 16.44 aF, mostly through the bridge
test hold-known "the hold log gives each plate's coupling in fF and hold's total with the preamplifier" -body {
    set hold [model::read_hold [file join $cases hold_good.log] 120.5]
    list [format %.5f [dict get $hold hold_bit4_ff]] [format %.5f [dict get $hold hold_bit0_ff]] \
        [format %.5f [dict get $hold hold_test_ff]] [format %.2f [dict get $hold hold_total_ff]]
} -result {0.01644 0.00073 0.00218 678.48}

test hold-missing "a log without bit 3's coupling fails" -body {
    model::read_hold [file join $cases hold_no_bit3.log] 120.5
} -returnCodes error -match glob -result "*no figure hold_bit3_af*"

test hold-garbled "an unexpanded total fails" -body {
    model::read_hold [file join $cases hold_garbled.log] 120.5
} -returnCodes error -match glob -result "*hold_total_ff is*not a number*"

test hold-known-failed "a deck that refused its known capacitor gives no figure" -body {
    model::read_hold [file join $cases hold_known_failed.log] 120.5
} -returnCodes error -match glob -result "*no figure known_af*"

test hold-deck "hold is driven, top and every plate held, the bridge left floating" -body {
    set text [model::hold_deck /h.spice /n.spice]
    set lines [split $text "\n"]
    list [lrange $lines 1 2] [string match "*vhold hold 0 dc {vref} ac 1*" $text] \
        [string match "*vtop top 0 dc {vref}\n*" $text] [string match "*vplate9 xarray.plate9 vref 0*" $text] \
        [string match "*vplate_sense sense_bot vss 0*" $text] [string match "*bridge*" $text]
} -result {{{.include /h.spice} {.include /n.spice}} 1 1 1 1 0}

# the latch's 10 uV joins the open-phase sample: sqrt(47.7^2 + 10^2) = 48.737 uV
test noise-known "the noise log gives the strobe and store samples" -body {
    set figures [model::read_noise [file join $cases noise_good.log]]
    set noise [model::noise_parameters $figures]
    list [format %.3f [dict get $noise strobe_noise_uv]] [format %.3f [dict get $noise store_noise_uv]]
} -result {48.737 44.400}

# 3687.52 fF in the noise deck at its 1193 fF sensor, less 2222.53 fF of array and 100 fF of bench
test preamp-load "the preamplifier's top-plate load is the noise deck's total less the array's" -body {
    set noise [model::read_noise [file join $cases noise_good.log]]
    set weights [model::read_figures [case_text weights_good.log] $model::weight_names]
    format %.2f [model::preamp_load $noise $weights [model::read_text [file join $root benches noise.sp]]]
} -result 171.99

test preamp-load-negative "a noise deck total below the array's fails" -body {
    set weights [model::read_figures [case_text weights_good.log] $model::weight_names]
    model::preamp_load {top_ff 3400.0} $weights ".param cs=1193f\n"
} -returnCodes error -match glob -result "*loads the top plate with -115.53 fF*"

test preamp-load-no-sensor "a noise deck without its sensor value fails" -body {
    set weights [model::read_figures [case_text weights_good.log] $model::weight_names]
    model::preamp_load {top_ff 3687.52} $weights ".param cref=1193f\n"
} -returnCodes error -match glob -result "*no sensor value*"

# stand-ins of plain capacitors: 50 fF of preamplifier, 1 and 10 aF from bits 0 and 3 to hold
test quiet-decks-known "the quiet decks read hold's coupling and the preamplifier's load" -body {
    set fake [makeDirectory quiet_root]
    file mkdir [file join $fake benches]
    file copy -force [file join $cases quiet_weights.sp] [file join $fake benches weights.sp]
    file copy -force [file join $cases quiet_noise.sp] [file join $fake benches noise.sp]
    set header [makeFile ".param vdd=1.8 vref=1.0\n" quiet_header.spice]
    set cells [file join $cases quiet_cells.spice]
    set jobs [list [model::quiet_job [file join $fake run] $header $cells $fake] \
        [model::preamp_job [file join $fake run] $header $cells $fake]]
    workers::run $jobs 1
    set preamp [model::read_preamp [lindex $jobs 1 3]]
    set hold [model::read_hold [lindex $jobs 0 3] $preamp]
    removeDirectory quiet_root
    removeFile quiet_header.spice
    list [format %.2f $preamp] [format %.5f [dict get $hold hold_bit0_ff]] \
        [format %.5f [dict get $hold hold_bit3_ff]] [format %.3f [dict get $hold hold_total_ff]]
} -result {50.00 0.00100 0.01000 550.011}

test quiet-deck-order "the quiet deck adds hold's known capacitor after the weights circuit" -body {
    set text [model::quiet_deck /h.spice /n.spice $root]
    list [expr {[string first "vknown_bridge known_bridge" $text] < [string first "cknown_hold known_hold hold" $text]}] \
        [regexp -all -line {^\.control\s*$} $text] [regexp -all -line {^ac lin 1 1meg 1meg$} $text] \
        [string match "*alter vhold acmag = 1*" $text]
} -result {1 2 3 1}

test preamp-deck "the preamplifier deck probes the copy's input with one .ac and no .noise" -body {
    set text [model::preamp_deck /h.spice /n.spice $root]
    list [string match "*vprobe top preamp_in 0\nxpreamp preamp_in hold*" $text] \
        [regexp -all -line {^ac } $text] [regexp -line {^\s*noise\s} $text] [string match "*.param cs=1193f*" $text]
} -result {1 1 0 1}

test preamp-deck-no-copy "a noise deck without its top-plate copy fails" -body {
    set fake [makeDirectory quiet_bare]
    file mkdir [file join $fake benches]
    model::write_text [file join $fake benches noise.sp] "title\n.param cs=1193f\nr1 a 0 1k\n.end\n"
    catch {model::preamp_deck /h.spice /n.spice $fake} message
    removeDirectory quiet_bare
    set message
} -match glob -result "*no top-plate copy*"

# the copy at tt, mismatch sample 3
test preamp-known "the preamplifier log gives its load" -body {
    format %.2f [model::read_preamp [file join $cases preamp_good.log]]
} -result 123.70

test preamp-missing "a log without the load fails" -body {
    model::read_preamp [file join $cases preamp_missing.log]
} -returnCodes error -match glob -result "*no figure preamp_ff*"

test preamp-garbled "an unexpanded load fails" -body {
    model::read_preamp [file join $cases preamp_garbled.log]
} -returnCodes error -match glob -result "*preamp_ff is*not a number*"

test preamp-negative "a load of the wrong sign fails" -body {
    model::read_preamp [file join $cases preamp_negative.log]
} -returnCodes error -match glob -result "*loads the top plate with -123.70 fF*"

test noise-missing "a log without vn_closed_uv fails" -body {
    model::read_noise [file join $cases noise_no_closed.log]
} -returnCodes error -match glob -result "*no figure vn_closed_uv*"

test noise-garbled "an unexpanded noise figure fails" -body {
    model::read_noise [file join $cases noise_garbled.log]
} -returnCodes error -match glob -result "*vn_open_uv is*not a number*"

test noise-zero "a zero noise figure fails" -body {
    model::read_noise [file join $cases noise_zero.log]
} -returnCodes error -match glob -result "*vn_open_uv is missing or not positive*"

test noise-deck "the noise deck runs its body under the includes, without KLU" -body {
    set build [makeDirectory noise_job]
    set job [model::noise_job $build /h.spice /n.spice $root]
    set lines [split [model::read_text [lindex $job 2]] "\n"]
    set text [join $lines "\n"]
    list [lindex $job 0] [lrange $lines 0 2] [string match "*noise v(xopen.outp,xopen.outn) vtop_open*" $text] \
        [string match "*ticsense input-referred*" $text] [regexp -nocase {klu} $text]
} -cleanup {
    removeDirectory noise_job
} -result {noise {{preamplifier noise for the model} {.include /h.spice} {.include /n.spice}} 1 0 0}

test noise-deck-klu "a noise deck that asks for KLU is refused" -body {
    set fake [makeDirectory noise_root]
    file mkdir [file join $fake benches]
    model::write_text [file join $fake benches noise.sp] "title\n.options klu\nr1 a 0 1k\n.end\n"
    model::noise_job $fake /h.spice /n.spice $fake
} -cleanup {
    removeDirectory noise_root
} -returnCodes error -match glob -result "*KLU*"

test nearest-known "the transitions on either side read back in order" -body {
    model::read_nearest [case_text nearest_good.log] 2
} -result {{456.0000 455.995667 457.001083} {831.9000 831.222006 832.181250}}

test nearest-garbled "a near line with a field missing fails" -body {
    model::read_nearest [case_text nearest_garbled.log] 2
} -returnCodes error -match glob -result "*near 1 831.9000 447 831.222006*"

test nearest-outside "a sensor value below the transition into its code fails" -body {
    model::read_nearest [case_text nearest_outside.log] 1
} -returnCodes error -match glob -result "*not between*"

test nearest-count "fewer near lines than sensor values fails" -body {
    model::read_nearest [case_text nearest_good.log] 3
} -returnCodes error -match glob -result "*expected 3 near lines, got 2*"

test distance-above "a value just above the transition into its code is positive" -body {
    format %.4f [model::transition_distance {456.0 455.9957 457.0011} 1.0]
} -result 0.0043

test distance-below "a value just below the next transition is negative" -body {
    format %.4f [model::transition_distance {831.9 831.222 832.181} 1.0]
} -result -0.2810

test distance-lsb "the distance is in LSB of the given width" -body {
    list [format %.4f [model::transition_distance {831.9 831.222 832.181} 0.5]] \
        [format %.4f [model::transition_distance {456.0 455.9957 457.0011} 2.0]]
} -result {-0.5620 0.0022}

test distance-ends "a code at either end measures from its one transition" -body {
    list [format %.2f [model::transition_distance {1300.0 1299.3 none} 1.0]] \
        [format %.2f [model::transition_distance {380.0 none 380.25} 1.0]]
} -result {0.70 -0.25}

test distance-zero-lsb "a zero LSB fails" -body {
    model::transition_distance {456.0 455.9957 457.0011} 0.0
} -returnCodes error -match glob -result "*LSB is*"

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

# 831.1 fF sits 0.1 fF above the 446 to 447 transition, 25.44 uV at bit 0's trial over
# 3931.1 fF; 1000 fF more on top lowers it to 20.3 uV, under an offset of 0.023 mV
test model-preamp-load "the preamplifier's load divides the top-plate level" -body {
    set path [makeFile "offset_mv = 0.023\n" offset.parameters]
    set loaded [makeFile "offset_mv = 0.023\npreamp_ff = 1000.0\n" loaded.parameters]
    list [model::convert $image $path {831.1}] [model::convert $image $loaded {831.1}]
} -cleanup {
    removeFile offset.parameters
    removeFile loaded.parameters
} -result {447 446}

# Nominal array: 831.1 fF gives +25.44 uV at the bit 0 trial, under a 0.05 mV offset, where
# bits 4 to 0 are low. 20 aF from bit 4 onto 500 fF of hold lowers hold by 40 uV and lifts
# the trial over the offset; onto 1000 fF, or with the coupling's sign reversed, it does not.
test model-hold "hold's coupling to a low plate moves the trip point" -body {
    set codes {}
    foreach {coupling total} {0.0 500.0 0.02 500.0 0.02 1000.0 -0.02 500.0} {
        set path [makeFile "offset_mv = 0.05\nhold_bit4_ff = $coupling\nhold_total_ff = $total\n" hold.parameters]
        lappend codes [model::convert $image $path {831.1}]
        removeFile hold.parameters
    }
    set codes
} -result {446 447 446 446}

test model-hold-total "a hold total of zero fails" -body {
    set path [makeFile "hold_total_ff = 0.0\n" hold_zero.parameters]
    model::run $image [list +model_parameters=$path +sensor0=900.0]
} -cleanup {
    removeFile hold_zero.parameters
} -returnCodes error -match glob -result "*hold_total_ff is not positive*"

test model-noise-negative "a negative noise rms fails" -body {
    model::run $image [list +model_parameters=[file join $cases model_parameters_negative_noise.txt] +sensor0=900.0]
} -returnCodes error -match glob -result "*strobe_noise_uv is negative*"

# unequal rms, so a swap of the two samples shows; 5000 draws hold the rms within about 1%
test model-noise-draws "the rms of 5000 draws is each parameter's" -body {
    set path [makeFile "strobe_noise_uv = 48.7\nstore_noise_uv = 22.2\n" noise_draws.parameters]
    set output [model::run $image [list +model_parameters=$path +noise_draws=5000 +noise_seed=3]]
    regexp -line {^noise_rms 5000 (\S+) (\S+)$} $output -> strobe store
    list [expr {abs($strobe / 48.7 - 1.0) < 0.04}] [expr {abs($store / 22.2 - 1.0) < 0.04}]
} -cleanup {
    removeFile noise_draws.parameters
} -result {1 1}

# Nominal array: 831.1 fF sits 0.1 fF above the 446 to 447 transition, which only the bit 0
# trial decides, at 0.1 / 3931.1 V = 25.44 uV on the top plate. With a 25.44 uV sample the
# frame codes 446 with a chance of 0.159, so 63 of 400 frames (40 to 90 allowed); half or
# twice the rms gives 9 or 123.
foreach {name sample} {strobe strobe_noise_uv store store_noise_uv} {
    test model-noise-$name "a $name sample of one sigma flips 16% of codes at the transition" -body {
        set path [makeFile "$sample = 25.44\n" noise_$name.parameters]
        set codes [model::read_codes [model::run $image [list +model_parameters=$path +sensor0=831.1 +repeat=400]] 400]
        set low [llength [lsearch -all $codes 446]]
        set high [llength [lsearch -all $codes 447]]
        list [expr {$low + $high}] [expr {$low >= 40 && $low <= 90}]
    } -cleanup {
        removeFile noise_$name.parameters
    } -result {400 1}
}

test model-noise-seed "a seed repeats its codes and another seed changes them" -body {
    set path [makeFile "strobe_noise_uv = 25.44\nstore_noise_uv = 25.44\n" noise_seed.parameters]
    set first [model::read_codes [model::run $image [list +model_parameters=$path +sensor0=831.1 +repeat=40 +noise_seed=5]] 40]
    set again [model::read_codes [model::run $image [list +model_parameters=$path +sensor0=831.1 +repeat=40 +noise_seed=5]] 40]
    set other [model::read_codes [model::run $image [list +model_parameters=$path +sensor0=831.1 +repeat=40 +noise_seed=6]] 40]
    set quiet [model::read_codes [model::run $image {+sensor0=831.1 +repeat=40}] 40]
    list [expr {$first eq $again}] [expr {$first ne $other}] [lsort -unique $quiet]
} -cleanup {
    removeFile noise_seed.parameters
} -result {1 1 447}

# nominal array: the transition into code k sits at 384 + k fF
test model-distances "the model's distances from its transitions, both signs" -body {
    set path [makeFile "cref_ff = 384.0\n" distances.parameters]
    lmap distance [model::transition_distances $image $path {831.3 640.75 1000.5} 1.0] {format %.3f $distance}
} -cleanup {
    removeFile distances.parameters
} -result {0.300 -0.250 0.500}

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
