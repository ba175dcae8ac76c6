namespace eval measure {
    # the reference capacitor is 12 Cu, 384 fF at the typical corner
    variable cref_ff 384.0
}

# case file: "trim <fF>" twice, "test <fF>" for each test value, '#' comments
proc measure::read_cases {path} {
    if {![file readable $path]} {
        error "case file $path is missing or unreadable"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set trims {}
    set tests {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim [lindex [split $line "#"] 0]]
        if {$line eq ""} continue
        if {[llength $line] != 2} {
            error "case file $path line $number: expected 'trim|test <fF>', got '$line'"
        }
        lassign $line kind value
        if {![string is double -strict $value] || $value <= 0} {
            error "case file $path line $number: '$value' is not a capacitance in fF"
        }
        switch -- $kind {
            trim {lappend trims [expr {double($value)}]}
            test {lappend tests [expr {double($value)}]}
            default {error "case file $path line $number: unknown kind '$kind'"}
        }
    }
    if {[llength $trims] != 2} {
        error "case file $path: expected 2 trim points, found [llength $trims]"
    }
    if {[lindex $trims 0] == [lindex $trims 1]} {
        error "case file $path: the two trim points are equal"
    }
    if {[llength $tests] == 0} {
        error "case file $path: no test values"
    }
    return [dict create trims $trims tests $tests]
}

# bit voltages, most significant first; a bit between 20% and 80% of vdd is undecided
proc measure::decode_code {volts vdd} {
    if {[llength $volts] != 10} {
        error "expected 10 code bits, got [llength $volts]"
    }
    set code 0
    foreach volt $volts {
        if {![string is double -strict $volt]} {
            error "code bit '$volt' is not a voltage"
        }
        if {$volt > 0.8 * $vdd} {
            set bit 1
        } elseif {$volt < 0.2 * $vdd} {
            set bit 0
        } else {
            error "code bit at $volt V is neither low nor high (vdd $vdd V)"
        }
        set code [expr {2 * $code + $bit}]
    }
    return $code
}

# the code and done levels that a conversion deck echoes, read back from its log
proc measure::read_log {text vdd} {
    set volts {}
    set done {}
    foreach line [split $text "\n"] {
        if {[regexp {^code_bits (.*)$} $line -> found]} {set volts $found}
        if {[regexp {^done_bit (\S+)$} $line -> found]} {set done $found}
    }
    if {$volts eq ""} {
        error "no code_bits line in the log"
    }
    if {![string is double -strict $done]} {
        error "no done level in the log"
    }
    if {$done < 0.8 * $vdd} {
        error "done is not high when the code is read ($done V)"
    }
    return [decode_code $volts $vdd]
}

# The trim maps the two trim codes onto their sensor values less Cref, so a code's trimmed
# value is in fF and a trim point at a code centre reads back as that centre.
proc measure::trim {cs_low code_low cs_high code_high} {
    variable cref_ff
    if {$code_high == $code_low} {
        error "trim codes are equal ($code_low), so the gain is undefined"
    }
    set gain [expr {($cs_high - $cs_low) / double($code_high - $code_low)}]
    set offset [expr {($cs_low - $cref_ff) - $gain * $code_low}]
    return [list $gain $offset]
}

proc measure::trimmed {trim code} {
    lassign $trim gain offset
    return [expr {$gain * $code + $offset}]
}

# signed error of each code against Cs - Cref, in LSB (1 fF)
proc measure::code_errors {trim sensors codes} {
    variable cref_ff
    if {[llength $sensors] != [llength $codes]} {
        error "[llength $sensors] sensor values but [llength $codes] codes"
    }
    set errors {}
    foreach cs $sensors code $codes {
        lappend errors [expr {[trimmed $trim $code] - ($cs - $cref_ff)}]
    }
    return $errors
}

# largest magnitude, and its index
proc measure::worst {values} {
    if {[llength $values] == 0} {
        error "no values to pick the worst from"
    }
    set index 0
    set worst [expr {abs([lindex $values 0])}]
    for {set i 1} {$i < [llength $values]} {incr i} {
        set magnitude [expr {abs([lindex $values $i])}]
        if {$magnitude > $worst} {
            set worst $magnitude
            set index $i
        }
    }
    return [list $worst $index]
}

# distance of the lowest raw code from 0 and of the highest from 1023
proc measure::code_margins {codes} {
    if {[llength $codes] == 0} {
        error "no codes to take margins from"
    }
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 0 || $code > 1023} {
            error "'$code' is not a 10-bit code"
        }
    }
    set sorted [lsort -integer $codes]
    return [list [lindex $sorted 0] [expr {1023 - [lindex $sorted end]}]]
}
