package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches census.tcl]
set cases [file join $root tests cases]
set base /ci/build/signoff

proc read_case {name} {
    global cases
    set handle [open [file join $cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

test ticks-user-and-system "user and system ticks are added" -body {
    census::read_ticks [read_case census_proc/101/stat]
} -result 300

test ticks-odd-name "a command name with spaces and parentheses is passed over" -body {
    census::read_ticks [read_case census_proc/102/stat]
} -result 100

test ticks-no-name "a stat line without its command name fails" -body {
    census::read_ticks [read_case census_stat_garbled.txt]
} -returnCodes error -match glob -result "*no command name*"

test ticks-garbled "ticks that are not whole numbers fail" -body {
    census::read_ticks [read_case census_stat_ticks.txt]
} -returnCodes error -match glob -result "*unreadable ticks*"

test group-names "benches, checks and folders outside the run" -body {
    list [census::group $base/ticsense/spec/conversion/tt/trim0 $base] \
        [census::group $base/ticsense_core/drc/klayout $base] \
        [census::group /tmp/elsewhere $base] [census::group ${base}_old/ticsense/lvs $base]
} -result {ticsense/spec/conversion ticsense_core/drc {} {}}

test sample-and-summary "a folder of processes sums to seconds for each group" -body {
    set seen [census::sample [file join $cases census_proc] $base]
    census::summary [census::merge {} $seen] $base
} -result {{ticsense/spec/conversion 4.0 2} {ticsense_core/drc 5.0 1}}

test summary-order "groups come out sorted whatever order they were seen in" -body {
    set first [census::merge {} [dict create 7 [list $base/zeta/lvs 100] 8 [list $base/alpha/drc 300]]]
    set second [census::merge {} [dict create 8 [list $base/alpha/drc 300] 7 [list $base/zeta/lvs 100]]]
    list [census::summary $first $base] [census::summary $second $base]
} -result {{{alpha/drc 3.0 1} {zeta/lvs 1.0 1}} {{alpha/drc 3.0 1} {zeta/lvs 1.0 1}}}

test merge-last-sample "a process sampled twice counts its last ticks once" -body {
    set totals [census::merge {} [dict create 7 [list $base/cfg/spec/noise/tt 100]]]
    set totals [census::merge $totals [dict create 7 [list $base/cfg/spec/noise/tt 300]]]
    census::summary $totals $base
} -result {{cfg/spec/noise 3.0 1}}

test merge-reused-pid "a pid that returns with fewer ticks is a second process" -body {
    set totals [census::merge {} [dict create 7 [list $base/cfg/spec/noise/tt 300]]]
    set totals [census::merge $totals [dict create 7 [list $base/cfg/spec/noise/tt 50]]]
    census::summary $totals $base
} -result {{cfg/spec/noise 3.5 2}}

test merge-other-folder "a pid that returns in another folder counts in both groups" -body {
    set totals [census::merge {} [dict create 7 [list $base/cfg/spec/noise/tt 300]]]
    set totals [census::merge $totals [dict create 7 [list $base/cfg/spec/power/tt 50]]]
    census::summary $totals $base
} -result {{cfg/spec/noise 3.0 1} {cfg/spec/power 0.5 1}}

cleanupTests
