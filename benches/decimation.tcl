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

proc decimation::main {root} {
    global env
    variable base_ff
    variable values
    variable averages
    variable osr_low
    variable osr_high

    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
    set run_dir $env(SIGNOFF_DIR)
    set header $env(SIGNOFF_HEADER)
    set netlist $env(SIGNOFF_NETLIST)
    file mkdir $run_dir

    # block runs of the corner for the model's parameters, as in the conversion bench
    set weights_job [model::weights_job $run_dir $header $netlist $root]
    set seconds [workers::run [list $weights_job] 1]
    set weights [model::read_weights [lindex $weights_job 3]]
    set trip_job [model::trip_job $run_dir $header $netlist [dict get $weights top_ff]]
    set noise_job [model::noise_job $run_dir $header $netlist $root]
    set hold_job [model::hold_job $run_dir $header $netlist]
    set seconds [dict merge $seconds [workers::run [list $trip_job $noise_job $hold_job] 3]]
    set offset_mv [model::read_trip [lindex $trip_job 3] $env(SIGNOFF_VDD)]
    lassign [model::channel_parameters $weights $offset_mv [lindex $noise_job 3] [lindex $hold_job 3] \
        $root] quiet parameters noise
    set parameters_path [file join $run_dir model.parameters]
    model::write_parameters $parameters_path $parameters

    # one model run for each sensor value, each with a seed of its own
    set image [model::compile $run_dir $root decimation_bench]
    set sensors [sensor_values $parameters $base_ff $values]
    set runs {}
    set seed 1
    set start [clock milliseconds]
    foreach sensor $sensors {
        set output [model::run $image [list +model_parameters=$parameters_path +noise_seed=$seed \
            +sensor=$sensor +osr_low=$osr_low +osr_high=$osr_high +averages=$averages]]
        if {[catch {read_results $output $osr_low $osr_high $averages} results]} {
            error "sensor $sensor fF: $results"
        }
        lappend runs [list $sensor $results]
        incr seed
    }
    set model_seconds [expr {([clock milliseconds] - $start) / 1000.0}]

    set lsb_ff [dict get $weights lsb_ff]
    puts [format "model_lsb_ff = %.5f" $lsb_ff]
    puts [format "model_offset_mv = %.4f" $offset_mv]
    foreach name {strobe_noise_uv store_noise_uv} {
        puts [format "model_%s = %.2f" $name [dict get $parameters $name]]
    }
    puts [format "first_sensor_ff = %.4f" [lindex $sensors 0]]
    puts [format "last_sensor_ff = %.4f" [lindex $sensors end]]
    for {set osr $osr_low} {$osr <= $osr_high} {incr osr} {
        lassign [worst $parameters $runs $osr $lsb_ff] noise_ff noise_at error_lsb error_at
        puts [format "noise_ff_osr%d = %.4f" $osr $noise_ff]
        puts [format "error_lsb_osr%d = %.4f" $osr $error_lsb]
    }
    puts [format "block_cpu_seconds = %.1f" [tcl::mathop::+ {*}[dict values $seconds]]]
    puts [format "model_wall_seconds = %.1f" $model_seconds]

    # the rows, at osr 6
    lassign [worst $parameters $runs 6 $lsb_ff] noise_ff noise_at error_lsb error_at
    puts [format "noise_worst_sensor_ff = %.4f" $noise_at]
    puts [format "error_worst_sensor_ff = %.4f" $error_at]
    puts [format "decimated_noise_ff = %.4f" $noise_ff]
    puts [format "decimated_error_lsb = %.4f" $error_lsb]
}

if {[file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {decimation::main $root} message]} {
        puts stderr "decimation: $message"
        exit 1
    }
}
