package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches logic.tcl]
set cases [file join $root tests cases]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] logic-test-[pid]]
file delete -force $scratch
file mkdir $scratch

proc read_case {name} {
    global cases
    set handle [open [file join $cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

# runs the bench in its own folder, on the tree's rtl or on a copy with a patch applied
proc run_bench {name {patch {}} args} {
    global root cases scratch env
    set folder [file join $scratch $name]
    file mkdir $folder
    set rtl [file join $root rtl]
    if {$patch ne ""} {
        file copy $rtl $folder
        set rtl [file join $folder rtl]
        exec patch -s -p1 -d $folder -i [file join $cases $patch]
    }
    set env(SIGNOFF_DIR) [file join $folder run]
    exec [info nameofexecutable] [file join $root benches logic.tcl] --rtl $rtl {*}$args 2>@1
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\d+)\$" $output -> value]} {
        error "no $name in the output"
    }
    return $value
}

test bench-clean "the tree's logic passes both testbenches and runs every case" -body {
    set output [run_bench clean]
    list [figure $output failures] [figure $output cases] [figure $output unknown_outputs]
} -result {0 1006 0}

test bench-sleep-late "sleep raised one edge after done fails the logic bench" -body {
    set output [run_bench sleep_late logic_sleep_late.patch]
    expr {[figure $output failures] > 0}
} -result 1

test bench-wrong-code "a code that drops bit 0 fails the logic bench" -body {
    set output [run_bench wrong_code logic_code_bit0_lost.patch]
    expr {[figure $output failures] > 0}
} -result 1

test reset-unknown-code "a code register left out of reset fails the reset test" -body {
    set output [run_bench not_reset logic_code_not_reset.patch]
    expr {[figure $output unknown_outputs] > 0}
} -result 1

test bench-average-across-park "an average kept across a park fails the logic bench" -body {
    set output [run_bench across_park logic_average_across_park.patch]
    expr {[figure $output failures] > 0}
} -result 1

test reset-unknown-result "a result register left out of reset fails the reset test" -body {
    set output [run_bench result_not_reset logic_result_not_reset.patch]
    expr {[figure $output unknown_outputs] > 0}
} -result 1

test bench-missing-cases "a missing case file stops the bench" -body {
    run_bench missing_cases {} --cases [file join $cases no_such.cases]
} -returnCodes error -match glob -result "*missing*"

test bench-missing-rtl "an rtl folder without the logic stops the bench" -body {
    file mkdir [file join $scratch empty]
    run_bench missing_rtl {} --rtl [file join $scratch empty]
} -returnCodes error -match glob -result "*iverilog failed*"

test read-unknown "unknown bits add up from their lines" -body {
    lassign [logic::read_result [read_case logic_unknown.log] unknown_outputs unknown \
        {has (\d+) unknown bits$}] value items
    list $value [llength $items]
} -result {11 2}

test read-cases "the case count is read beside the failures" -body {
    lassign [logic::read_result [read_case logic_cases.log] failures failure {} cases] \
        value items others
    list $value [llength $items] [dict get $others cases]
} -result {1 1 1006}

test read-cases-missing "output without its case count fails" -body {
    logic::read_result [read_case logic_miscount.log] failures failure {} cases
} -returnCodes error -match glob -result "*no 'cases = N' line*"

test read-cases-twice "a case count printed twice fails" -body {
    logic::read_result [read_case logic_cases_twice.log] failures failure {} cases
} -returnCodes error -match glob -result "*line 3: cases printed twice*"

test read-cases-unasked "a case count that was not asked for fails" -body {
    logic::read_result [read_case logic_cases.log] failures failure
} -returnCodes error -match glob -result "*line 2 not understood*"

test read-garbled "a line of another form fails" -body {
    logic::read_result [read_case logic_garbled.log] failures failure
} -returnCodes error -match glob -result "*line 2 not understood*"

test read-no-figure "output that stops before its figure fails" -body {
    logic::read_result [read_case logic_no_figure.log] failures failure
} -returnCodes error -match glob -result "*no 'failures = N' line*"

test read-miscount "a figure that disagrees with its lines fails" -body {
    logic::read_result [read_case logic_miscount.log] failures failure
} -returnCodes error -match glob -result "*count 1*"

file delete -force $scratch
cleanupTests
