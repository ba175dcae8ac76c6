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
