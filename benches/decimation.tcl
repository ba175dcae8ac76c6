set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches measure.tcl]
source [file join $root benches model.tcl]

namespace eval decimation {
    # eight values over the charge equation's code at this sensor value, mid-range and away
    # from the major carry
    variable base_ff 831.4
    variable values 8
    variable averages 16
    variable osr_low 0
    variable osr_high 6
    variable fraction 64.0
}

# "result OSR INDEX VALUE" lines as a dict of osr to the list of results, each osr with
# count results in order
proc decimation::read_results {text low high count} {
    set results {}
    foreach line [split $text "\n"] {
        if {![regexp {^result\s+(.*)$} $line -> fields]} continue
        if {[llength $fields] != 3} {
            error "result line '$line' is not 'result OSR INDEX VALUE'"
        }
        lassign $fields osr index value
        foreach number [list $osr $index $value] {
            if {![string is integer -strict $number] || $number < 0} {
                error "result line '$line' holds '$number', not a count"
            }
        }
        if {$osr < $low || $osr > $high} {
            error "result line '$line' is outside osr $low to $high"
        }
        if {$value > 65535} {
            error "result $value does not fit 16 bits"
        }
        set previous [expr {[dict exists $results $osr] ? [llength [dict get $results $osr]] : 0}]
        if {$index != $previous} {
            error "result $index of osr $osr out of order"
        }
        dict lappend results $osr $value
    }
    for {set osr $low} {$osr <= $high} {incr osr} {
        if {![dict exists $results $osr]} {
            error "no results at osr $osr"
        }
        if {[llength [dict get $results $osr]] != $count} {
            error "[llength [dict get $results $osr]] results at osr $osr, expected $count"
        }
    }
    return $results
}

# mean and rms deviation about it, of two or more numbers
proc decimation::spread {numbers} {
    set count [llength $numbers]
    if {$count < 2} {
        error "a spread needs two numbers or more, not $count"
    }
    set sum 0.0
    foreach number $numbers {
        set sum [expr {$sum + $number}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach number $numbers {
        set squares [expr {$squares + ($number - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($squares / $count)}]]
}

# sensor value of the charge equation's transition into a code, with the real bit weights
proc decimation::transition {parameters code} {
    set sensor [expr {[dict get $parameters cref_ff] - [dict get $parameters sense_ff]}]
    for {set bit 0} {$bit < 10} {incr bit} {
        if {$code & (1 << $bit)} {
            set sensor [expr {$sensor + [dict get $parameters bit${bit}_ff]}]
        }
    }
    return $sensor
}

# The charge equation's value for a mean of codes, in LSB: a floor averaged over a spread of
# one code width reads half a code below the sensor's place in its code, so the value is
# the code plus the place within it less one half.
proc decimation::equation_value {parameters sensor} {
    set code [model::charge_code $parameters $sensor]
    if {$code >= 1023} {
        error "sensor $sensor fF is at or above the last code"
    }
    set low [transition $parameters $code]
    set high [transition $parameters [expr {$code + 1}]]
    return [expr {$code + ($sensor - $low) / ($high - $low) - 0.5}]
}

# the values of a run, spread evenly over the charge equation's code at base
proc decimation::sensor_values {parameters base count} {
    set code [model::charge_code $parameters $base]
    set low [transition $parameters $code]
    set width [expr {[transition $parameters [expr {$code + 1}]] - $low}]
    set sensors {}
    for {set index 0} {$index < $count} {incr index} {
        lappend sensors [expr {$low + $width * $index / double($count)}]
    }
    return $sensors
}

# worst rms of result in fF and worst error of its mean in LSB over the values, at one osr;
# runs is a list of {sensor results}
proc decimation::worst {parameters runs osr lsb_ff} {
    variable fraction
    set noise 0.0
    set error 0.0
    set noise_at {}
    set error_at {}
    foreach run $runs {
        lassign $run sensor results
        set codes {}
        foreach value [dict get $results $osr] {
            lappend codes [expr {$value / $fraction}]
        }
        lassign [spread $codes] mean rms
        set rms_ff [expr {$rms * $lsb_ff}]
        set difference [expr {abs($mean - [equation_value $parameters $sensor])}]
        if {$noise_at eq "" || $rms_ff > $noise} {
            set noise $rms_ff
            set noise_at $sensor
        }
        if {$error_at eq "" || $difference > $error} {
            set error $difference
            set error_at $sensor
        }
    }
    return [list $noise $noise_at $error $error_at]
}
