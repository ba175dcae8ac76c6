namespace eval flow_reports {}

# a finite decimal number, where string is double would also take nan and inf
proc flow_reports::is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

proc flow_reports::read_file {path} {
    if {![file readable $path]} {
        error "missing report $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# detailed_route's -output_drc text: an empty report means a clean route
proc flow_reports::route_violations {text} {
    set count 0
    set open 0
    foreach line [split $text "\n"] {
        if {[string trim $line] eq ""} continue
        if {[regexp {^violation type: \S} $line]} {
            if {$open} {
                error "violation without a bbox line before '$line'"
            }
            incr count
            set open 1
        } elseif {[regexp {^\s+srcs:} $line] && $open} {
        } elseif {[regexp {^\s+bbox = \(.*\) on Layer \S+} $line] && $open} {
            set open 0
        } else {
            error "unreadable route report line '$line'"
        }
    }
    if {$open} {
        error "last violation has no bbox line"
    }
    return $count
}

# "CORNER setup|hold SLACK" lines, as corner_slack.tcl writes them: dict corner -> check -> ns
proc flow_reports::corner_slacks {text} {
    set slacks [dict create]
    foreach line [split $text "\n"] {
        if {[string trim $line] eq ""} continue
        if {![regexp {^(\S+) (setup|hold) (\S+)$} [string trim $line] -> corner check value]
                || ![is_number $value]} {
            error "unreadable slack line '$line'"
        }
        dict set slacks $corner $check $value
    }
    return $slacks
}

proc flow_reports::worst_slack {slacks check corners} {
    set worst {}
    foreach corner $corners {
        if {![dict exists $slacks $corner $check]} {
            error "no $check slack for corner $corner"
        }
        set value [dict get $slacks $corner $check]
        if {$worst eq "" || $value < $worst} {
            set worst $value
        }
    }
    if {$worst eq ""} {
        error "no corner named"
    }
    return $worst
}

# the Total row of report_power, whose columns are in watts
proc flow_reports::total_power_uw {text} {
    if {![regexp {Power \(Watts\)} $text]} {
        error "power report without its watts header"
    }
    if {![regexp -line {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+[0-9.]+%\s*$} $text \
            -> internal switching leakage total]} {
        error "power report without a Total row"
    }
    foreach value [list $internal $switching $leakage $total] {
        if {![is_number $value]} {
            error "power report Total row has no number: '$value'"
        }
    }
    return [expr {$total * 1e6}]
}

# the unannotated count of report_activity_annotation
proc flow_reports::unannotated_pins {text} {
    if {![regexp -line {^vcd\s+(\d+)\s*$} $text -> annotated]
            || ![regexp -line {^unannotated\s+(\d+)\s*$} $text -> unannotated]} {
        error "no activity annotation counts"
    }
    if {$annotated == 0} {
        error "no pin activity read from the VCD"
    }
    return $unannotated
}

# Checks that a VCD holds a park and no more: pd of the scope is 1 from its first time stamp to
# its last, and its clk rises. Returns the interval in seconds and the count of clk rises.
proc flow_reports::parked_interval {text scope} {
    set units {s 1 ms 1e-3 us 1e-6 ns 1e-9 ps 1e-12 fs 1e-15}
    set tokens [regexp -all -inline {\S+} $text]
    set count [llength $tokens]
    set wanted [string map {/ .} $scope]
    set path {}
    set unit {}
    set ids [dict create]
    set declared [dict create]
    set index 0

    # header
    while {1} {
        if {$index >= $count} {
            error "VCD ends before \$enddefinitions"
        }
        set token [lindex $tokens $index]
        set end [lsearch -exact -start $index $tokens {$end}]
        if {$end < 0} {
            error "VCD command $token has no \$end"
        }
        set body [lrange $tokens [expr {$index + 1}] [expr {$end - 1}]]
        switch -- $token {
            {$date} - {$version} - {$comment} {}
            {$timescale} {
                if {![regexp {^(1|10|100)\s*(s|ms|us|ns|ps|fs)$} [join $body ""] -> size name]} {
                    error "unreadable VCD timescale '[join $body " "]'"
                }
                set unit [expr {$size * [dict get $units $name]}]
            }
            {$scope} {
                if {[llength $body] != 2} {
                    error "unreadable VCD scope '[join $body " "]'"
                }
                lappend path [lindex $body 1]
            }
            {$upscope} {
                if {[llength $path] == 0} {
                    error "VCD upscope outside every scope"
                }
                set path [lrange $path 0 end-1]
            }
            {$var} {
                if {[llength $body] < 4} {
                    error "unreadable VCD variable '[join $body " "]'"
                }
                lassign $body kind size id name
                dict set declared $id 1
                if {[join $path .] eq $wanted && $name in {clk pd}} {
                    if {$size != 1} {
                        error "$name is $size bits wide in the VCD"
                    }
                    dict set ids $id $name
                }
            }
            {$enddefinitions} {
                set index [expr {$end + 1}]
                break
            }
            default {
                error "unreadable VCD header token '$token'"
            }
        }
        set index [expr {$end + 1}]
    }
    if {$unit eq ""} {
        error "VCD without a timescale"
    }
    foreach name {clk pd} {
        if {$name ni [dict values $ids]} {
            error "no $name in scope $scope of the VCD"
        }
    }

    # value changes
    set first {}
    set last {}
    set levels [dict create clk x pd x]
    set rises 0
    for {} {$index < $count} {incr index} {
        set token [lindex $tokens $index]
        if {[regexp {^#(\d+)$} $token -> time]} {
            if {$last ne "" && $time < $last} {
                error "VCD time goes back from $last to $time"
            }
            if {$first eq ""} {
                set first $time
            }
            set last $time
            continue
        }
        if {$token eq {$comment}} {
            set index [lsearch -exact -start $index $tokens {$end}]
            if {$index < 0} {
                error "VCD comment has no \$end"
            }
            continue
        }
        if {$token in {$dumpvars $dumpall $dumpon $dumpoff $end}} continue
        if {[regexp {^([bB][01xXzZ]+|[rR]\S+)$} $token]} {
            incr index
            if {$index >= $count || ![dict exists $declared [lindex $tokens $index]]} {
                error "VCD vector change '$token' without its identifier"
            }
            continue
        }
        if {![regexp {^([01xXzZ])(\S+)$} $token -> value id] || ![dict exists $declared $id]} {
            error "unreadable VCD change '$token'"
        }
        if {$first eq ""} {
            error "VCD change '$token' before the first time stamp"
        }
        if {![dict exists $ids $id]} continue
        set name [dict get $ids $id]
        set value [string tolower $value]
        if {$name eq "pd" && $value ne "1"} {
            error "pd is $value at time $last of the VCD, not parked"
        }
        if {$name eq "clk" && $value eq "1" && [dict get $levels clk] eq "0"} {
            incr rises
        }
        dict set levels $name $value
    }
    if {$first eq ""} {
        error "VCD without a time stamp"
    }
    if {[dict get $levels pd] ne "1"} {
        error "pd never set in the VCD"
    }
    if {$rises == 0 || $last <= $first} {
        error "clk does not run in the VCD"
    }
    return [list [expr {($last - $first) * $unit}] $rises]
}
