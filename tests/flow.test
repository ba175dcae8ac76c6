package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches flow_reports.tcl]
set cases [file join $root tests cases]

proc read_case {name} {
    global cases
    return [flow_reports::read_file [file join $cases $name]]
}

test route-count "every violation of the report is counted" -body {
    flow_reports::route_violations [read_case flow_route_drc.rpt]
} -result 3

test route-clean "an empty report is a clean route" -body {
    flow_reports::route_violations "\n"
} -result 0

test route-garbled "a violation without its bbox line fails" -body {
    flow_reports::route_violations [read_case flow_route_drc_garbled.rpt]
} -returnCodes error -match glob -result "*without a bbox*"

test route-missing "a missing report fails" -body {
    flow_reports::route_violations [read_case flow_no_such_report.rpt]
} -returnCodes error -match glob -result "*missing report*"

test slack-worst "the worse corner is taken, with its sign" -body {
    set slacks [flow_reports::corner_slacks [read_case flow_corner_slack.rpt]]
    list [flow_reports::worst_slack $slacks setup {slow fast}] \
        [flow_reports::worst_slack $slacks hold {slow fast}]
} -result {46.2859 -0.1591}

test slack-worst-swapped "the corner order does not change the worse one" -body {
    set slacks [flow_reports::corner_slacks [read_case flow_corner_slack.rpt]]
    list [flow_reports::worst_slack $slacks setup {fast slow}] \
        [flow_reports::worst_slack $slacks hold {fast slow}]
} -result {46.2859 -0.1591}

test slack-lines-swapped "the line order does not change the worse one" -body {
    set text [join [lreverse [split [string trim [read_case flow_corner_slack.rpt]] "\n"]] "\n"]
    set slacks [flow_reports::corner_slacks $text]
    list [flow_reports::worst_slack $slacks setup {slow fast}] \
        [flow_reports::worst_slack $slacks hold {slow fast}]
} -result {46.2859 -0.1591}

test slack-missing-corner "a corner without its slack fails" -body {
    set slacks [flow_reports::corner_slacks "slow setup 1.0\nslow hold 0.2\n"]
    flow_reports::worst_slack $slacks hold {slow fast}
} -returnCodes error -match glob -result "*no hold slack for corner fast*"

test slack-garbled "a slack that is not a number fails" -body {
    flow_reports::corner_slacks [read_case flow_corner_slack_garbled.rpt]
} -returnCodes error -match glob -result "*unreadable slack line*"

test power-total "the Total row is read in microwatts" -body {
    format %.3f [flow_reports::total_power_uw [read_case flow_power.log]]
} -result 8.730

test power-garbled "a Total that is not a number fails" -body {
    flow_reports::total_power_uw [read_case flow_power_garbled.log]
} -returnCodes error -match glob -result "*no number*"

test power-no-total "a report without its Total row fails" -body {
    flow_reports::total_power_uw "Group  Internal\n  Power (Watts)\n"
} -returnCodes error -match glob -result "*without a Total row*"

test activity-counts "the unannotated count is read" -body {
    list [flow_reports::unannotated_pins [read_case flow_power.log]] \
        [flow_reports::unannotated_pins [read_case flow_power_garbled.log]]
} -result {0 12}

test activity-missing "a log without annotation counts fails" -body {
    flow_reports::unannotated_pins "Annotated 0 pin activities.\n"
} -returnCodes error -match glob -result "*no activity annotation*"


test parked-interval "a park's length and clk rises are read from its VCD" -body {
    lassign [flow_reports::parked_interval [read_case flow_parked.vcd.txt] flow_activity/dut] \
        seconds rises
    list [format %.4g $seconds] $rises
} -result {2.25e-06 4}

test parked-timescale "the VCD's timescale sets the unit of the interval" -body {
    set text [string map {1ns 1ps} [read_case flow_parked.vcd.txt]]
    format %.4g [lindex [flow_reports::parked_interval $text flow_activity/dut] 0]
} -result 2.25e-09

test parked-awake "pd falling inside the VCD fails" -body {
    flow_reports::parked_interval [read_case flow_parked_awake.vcd.txt] flow_activity/dut
} -returnCodes error -match glob -result "*pd is 0 at time 2250*"

test parked-garbled "a vector change without its identifier fails" -body {
    flow_reports::parked_interval [read_case flow_parked_garbled.vcd.txt] flow_activity/dut
} -returnCodes error -match glob -result "*without its identifier*"

test parked-no-pd "a VCD without pd in the scope fails" -body {
    flow_reports::parked_interval [read_case flow_parked_no_pd.vcd.txt] flow_activity/dut
} -returnCodes error -match glob -result "*no pd in scope flow_activity/dut*"

test parked-missing "a missing VCD fails" -body {
    flow_reports::parked_interval [read_case flow_no_such.vcd] flow_activity/dut
} -returnCodes error -match glob -result "*missing report*"

cleanupTests
