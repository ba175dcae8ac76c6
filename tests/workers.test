package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches workers.tcl]
set folder [makeDirectory workers_build]

proc divider_job {name volts} {
    global folder
    set deck [file join $folder $name.sp]
    set handle [open $deck w]
    puts $handle "divider $name\nv1 in 0 $volts\nr1 in out 1k\nr2 out 0 3k\n.control\nop\nprint v(out)\n.endc\n.end"
    close $handle
    return [list $name [file join $folder $name] $deck [file join $folder $name.log]]
}

proc log_text {name} {
    global folder
    set handle [open [file join $folder $name.log] r]
    set text [read $handle]
    close $handle
    return $text
}

test workers-three "three runs on two workers each write their own log" -body {
    set seconds [workers::run [list [divider_job a 1] [divider_job b 2] [divider_job c 4]] 2]
    set outputs {}
    foreach name {a b c} {
        regexp {v\(out\) = (\S+)} [log_text $name] -> volts
        lappend outputs [format %.3f $volts]
    }
    list [lsort [dict keys $seconds]] $outputs [expr {[dict get $seconds a] >= 0}]
} -result {{a b c} {0.750 1.500 3.000} 1}

test workers-failed "a run of a missing deck fails the call and names it" -body {
    workers::run [list [divider_job good 1] [list missing [file join $folder missing] \
        [file join $folder no_such.sp] [file join $folder missing.log]]] 2
} -returnCodes error -match glob -result "*ngspice failed for missing*"

test workers-none "no worker is refused" -body {
    workers::run [list [divider_job d 1]] 0
} -returnCodes error -match glob -result "*at least one worker*"

removeDirectory workers_build
cleanupTests
