# CPU seconds of every process whose working folder lies under a sign-off run, sampled
# from /proc while the run goes on and summed for each configuration, check and bench:
#   tclsh benches/census.tcl SIGNOFF_FOLDER OUTPUT [INTERVAL_MS]
# It stops once the file OUTPUT.stop exists, and writes one line a group:
#   GROUP CPU_SECONDS PROCESSES
# A process is read until its last sample, so each loses at most one interval of CPU.

namespace eval census {
    variable ticks_per_second 100
}

# user and system ticks of one /proc/PID/stat text; the command name can hold spaces and
# parentheses, so the fields are counted from the last closing parenthesis
proc census::read_ticks {text} {
    set close [string last ")" $text]
    if {$close < 0} {
        error "no command name in stat line '$text'"
    }
    set fields [regexp -all -inline {\S+} [string range $text [expr {$close + 1}] end]]
    if {[llength $fields] < 13} {
        error "stat line too short: '$text'"
    }
    lassign [lrange $fields 11 12] user system
    if {![string is digit -strict $user] || ![string is digit -strict $system]} {
        error "unreadable ticks in stat line '$text'"
    }
    return [expr {$user + $system}]
}

# the group of a working folder: CONFIG/spec/BENCH for a bench, CONFIG/CHECK otherwise
proc census::group {folder base} {
    set base [string trimright $base /]
    if {[string first "$base/" $folder] != 0} {
        return ""
    }
    set parts [file split [string range $folder [string length "$base/"] end]]
    if {[llength $parts] >= 3 && [lindex $parts 1] eq "spec"} {
        return [join [lrange $parts 0 2] /]
    }
    if {[llength $parts] >= 2} {
        return [join [lrange $parts 0 1] /]
    }
    return [lindex $parts 0]
}

# one pass over a proc folder: a dict of pid to {folder ticks} for folders under base;
# a process that ends while it is read is passed over
proc census::sample {proc_root base} {
    set seen {}
    foreach entry [glob -nocomplain -directory $proc_root -tails {[0-9]*}] {
        if {![string is digit -strict $entry]} continue
        set path [file join $proc_root $entry]
        if {[catch {file readlink [file join $path cwd]} folder]} continue
        if {[census::group $folder $base] eq ""} continue
        if {[catch {open [file join $path stat] r} handle]} continue
        set text [read $handle]
        close $handle
        dict set seen $entry [list $folder [census::read_ticks $text]]
    }
    return $seen
}

# keeps the last sample of each process, keyed by pid and folder; a pid that comes back in
# the same folder with fewer ticks is a new process, and the old one's ticks are kept
proc census::merge {totals seen} {
    dict for {pid entry} $seen {
        lassign $entry folder ticks
        set key [list $pid $folder]
        if {[dict exists $totals $key]} {
            set before [dict get $totals $key]
            if {$ticks < [lindex $before end]} {
                dict set totals [list $pid $folder [dict size $totals]] $before
            }
        }
        dict set totals $key [list $folder $ticks]
    }
    return $totals
}

# group to {seconds processes}, in the order of the groups' names
proc census::summary {totals base} {
    variable ticks_per_second
    set groups {}
    dict for {key entry} $totals {
        lassign $entry folder ticks
        set name [census::group $folder $base]
        lassign [expr {[dict exists $groups $name] ? [dict get $groups $name] : {0 0}}] sum count
        dict set groups $name [list [expr {$sum + $ticks}] [expr {$count + 1}]]
    }
    set lines {}
    foreach name [lsort [dict keys $groups]] {
        lassign [dict get $groups $name] sum count
        lappend lines [format "%s %.1f %d" $name [expr {double($sum) / $ticks_per_second}] $count]
    }
    return $lines
}

if {[info exists argv0] && [file tail $argv0] eq "census.tcl"} {
    lassign $argv base output interval
    if {$base eq "" || $output eq ""} {
        puts stderr "usage: tclsh benches/census.tcl SIGNOFF_FOLDER OUTPUT \[INTERVAL_MS\]"
        exit 2
    }
    if {$interval eq ""} {
        set interval 500
    }
    set census::ticks_per_second [exec getconf CLK_TCK]
    set base [file normalize $base]
    set totals {}
    while {![file exists $output.stop]} {
        set totals [census::merge $totals [census::sample /proc $base]]
        after $interval
    }
    set handle [open $output w]
    puts $handle [join [census::summary $totals $base] \n]
    close $handle
}
