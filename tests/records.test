package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches records.tcl]
set cases [file join $root tests cases]

proc read_case {name} {
    global cases
    set handle [open [file join $cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

test rows-met-and-missed "both row lines read back with their figures and states" -body {
    set rows [records::read_rows [read_case sim_rows.log]]
    set first [lindex $rows 0]
    set second [lindex $rows 1]
    list [llength $rows] [dict get $first name] [dict get $first value] [dict get $first limit] \
        [dict get $first where] [dict get $second status] [dict get $second value] \
        [dict get $second unit]
} -result {2 cmfb_stability 71.6751 {at least 60} {ss temp=-40.0 vdd=1.62} {missed on the schematic} 249 LSB}

test rows-garbled "a row line of another form fails" -body {
    records::read_rows [read_case sim_rows_garbled.log]
} -returnCodes error -match glob -result "*unreadable row line*"

test rows-none "output without a row line fails" -body {
    records::read_rows [read_case sim_rows_none.log]
} -returnCodes error -match glob -result "*no row line*"

test values-samples "per-sample figures keep their order and numbers" -body {
    set values [records::read_values [read_case values.csv]]
    list [dict get $values code_error_mismatch] [llength [dict get $values mim_units_differ]]
} -result {{{{tt sample 1} 0.75 schematic} {{tt sample 2} 1.25 schematic}} 1}

test values-garbled "a value that is not a number fails" -body {
    records::read_values [read_case values_garbled.csv]
} -returnCodes error -match glob -result "*no number*"

test values-short "a line with missing fields fails" -body {
    records::read_values [read_case values_short.csv]
} -returnCodes error -match glob -result "*3 fields*"

test values-header "a file that is not a values table fails" -body {
    records::read_values [read_case sim_rows.log]
} -returnCodes error -match glob -result "*not a values table*"

test section-replaced "only the lines between the markers change" -body {
    records::replace_section [read_case sections.rst] crossings {{new one} {new two}}
} -result "Title\n=====\n\n.. begin crossings\nnew one\nnew two\n.. end crossings\n\nTail\n"

test section-missing "a document without the markers fails" -body {
    records::replace_section "Title\n" crossings {x}
} -returnCodes error -match glob -result "*markers*"

cleanupTests
