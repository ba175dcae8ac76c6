package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches measure.tcl]
set cases [file join $root tests cases]

test cases-read "the project's case file gives two trims and eight tests" -body {
    set found [measure::read_cases [file join $cases conversion.cases]]
    list [dict get $found trims] [llength [dict get $found tests]] [lindex [dict get $found tests] 2]
} -result {{470.4 1170.5} 8 640.7}

test cases-missing "a missing case file fails" -body {
    measure::read_cases [file join $cases no_such.cases]
} -returnCodes error -match glob -result "*missing*"

test cases-garbled "a line with extra words fails with its number" -body {
    measure::read_cases [file join $cases garbled.cases]
} -returnCodes error -match glob -result "*line 2*"

test cases-one-trim "a single trim point fails" -body {
    measure::read_cases [file join $cases one_trim.cases]
} -returnCodes error -match glob -result "*2 trim points*"

test cases-number "a value that is not a number fails" -body {
    measure::read_cases [file join $cases not_a_number.cases]
} -returnCodes error -match glob -result "*not a capacitance*"

test decode-msb-first "the first bit is the most significant" -body {
    measure::decode_code {1.8 0 0 0 0 0 0 0 0 0.01} 1.8
} -result 512

test decode-lsb "the last bit is the least significant" -body {
    measure::decode_code {0 0 0 0 0 0 0 0 0 1.79} 1.8
} -result 1

test decode-447 "a mixed code reads back" -body {
    measure::decode_code {0 1.62 1.62 0 1.62 1.62 1.62 1.62 1.62 1.62} 1.62
} -result 447

test decode-undecided "a bit at mid supply fails" -body {
    measure::decode_code {0 0 0 0 0.9 0 0 0 0 0} 1.8
} -returnCodes error -match glob -result "*neither low nor high*"

test decode-short "nine bits fail" -body {
    measure::decode_code {0 0 0 0 0 0 0 0 0} 1.8
} -returnCodes error -match glob -result "*10 code bits*"

test decode-garbled "a bit that is not a number fails" -body {
    measure::decode_code {0 0 0 0 nan? 0 0 0 0 0} 1.8
} -returnCodes error -match glob -result "*not a voltage*"

# ideal floor codes at the typical corner: trimmed values land on code centres
test trim-ideal "ideal codes trim to code centres" -body {
    set trim [measure::trim 470.5 86 1170.5 786]
    format %.3f [measure::trimmed $trim 256]
} -result 256.500

# a gain of 1.1 LSB per fF (cap low) is removed by the trim
test trim-gain "a 10% gain error is trimmed out" -body {
    set trim [measure::trim 470.5 [expr {int(86.5 * 1.1)}] 1170.5 [expr {int(786.5 * 1.1)}]]
    set code [expr {int((640.7 - 384) * 1.1)}]
    set error [lindex [measure::code_errors $trim {640.7} [list $code]] 0]
    expr {abs($error) < 1.0}
} -result 1

test trim-sign "a code one high reads one LSB high, not low" -body {
    set trim [measure::trim 470.5 86 1170.5 786]
    lindex [measure::code_errors $trim {640.5} {257}] 0
} -result 1.0

test trim-equal "equal trim codes fail" -body {
    measure::trim 470.5 100 1170.5 100
} -returnCodes error -match glob -result "*equal*"

test errors-count "a missing code fails" -body {
    measure::code_errors {1.0 0.5} {455.0 560.3} {71}
} -returnCodes error -match glob -result "*2 sensor values but 1 codes*"

test worst-order-a "the worst is found first in the list" -body {
    measure::worst {-2.5 1.0 0.25}
} -result {2.5 0}

test worst-order-b "the worst is found last in the list" -body {
    measure::worst {0.25 1.0 -2.5}
} -result {2.5 2}

test worst-empty "an empty list fails" -body {
    measure::worst {}
} -returnCodes error -match glob -result "*no values*"

proc read_case {name} {
    global cases
    set handle [open [file join $cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

test log-good "a conversion log reads back its code" -body {
    measure::read_log [read_case conversion_good.log] 1.8
} -result 447

test log-no-bits "a log without code bits fails" -body {
    measure::read_log [read_case conversion_no_bits.log] 1.8
} -returnCodes error -match glob -result "*no code_bits*"

test log-done-low "a code read while done is low fails" -body {
    measure::read_log [read_case conversion_done_low.log] 1.8
} -returnCodes error -match glob -result "*done is not high*"

test log-garbled "an unexpanded bit fails" -body {
    measure::read_log [read_case conversion_garbled.log] 1.8
} -returnCodes error -match glob -result "*not a voltage*"

test log-empty "an empty log fails" -body {
    measure::read_log "" 1.8
} -returnCodes error -match glob -result "*no code_bits*"

test margins-known "margins of a known set of codes" -body {
    measure::code_margins {70 176 1001 256}
} -result {70 22}

test margins-order "the same margins whatever the order" -body {
    list [measure::code_margins {5 1020 300}] [measure::code_margins {1020 300 5}]
} -result {{5 3} {5 3}}

test margins-ends "codes at 0 and 1023 leave no margin" -body {
    measure::code_margins {1023 0 512}
} -result {0 0}

test margins-empty "no codes fails" -body {
    measure::code_margins {}
} -returnCodes error -match glob -result "*no codes*"

test margins-garbled "a code out of range fails" -body {
    measure::code_margins {12 1024}
} -returnCodes error -match glob -result "*not a 10-bit code*"

cleanupTests
