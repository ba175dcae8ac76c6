# Whole-channel conversions, one ngspice run for each sensor value of the case file, then the
# two-point trim and the code error. Prints its figures as name = value on stdout.

set root [pwd]
source [file join $root benches measure.tcl]
source [file join $root benches model.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "conversion: $name is not set"
        exit 1
    }
}
set run_dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set cases [measure::read_cases [file join $root tests cases conversion.cases]]

# cycle 14 starts at 7.75 us; the code is read 200 ns later
set code_time 7.95e-6
set stop_time 8.0e-6

# ngspice does not expand $ROOT, so the top level and its bench are copied with it resolved
set top [file join $run_dir ticsense.spice]
model::write_text $top [string map [list {$ROOT} $root] [model::read_text [file join $root spice ticsense.spice]]]
set environment [string map [list {$ROOT/spice/ticsense.spice} $top {$ROOT} $root] \
    [model::read_text [file join $root benches channel.spice]]]

proc convert {name cs} {
    global run_dir env environment code_time stop_time vdd

    set bits {}
    set names {}
    for {set bit 9} {$bit >= 0} {incr bit -1} {
        lappend bits "meas tran bit$bit find v(code$bit) at=$code_time"
        lappend names "\$&bit$bit"
    }
    set deck [file join $run_dir $name.sp]
    model::write_text $deck [join [list \
        "ticsense conversion of Cs = $cs fF" \
        ".include $env(SIGNOFF_HEADER)" \
        ".include $env(SIGNOFF_NETLIST)" \
        ".param cs=${cs}f test_level=0" \
        $environment \
        ".control" \
        "set num_threads=1" \
        "save v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(done)" \
        "tran 10n $stop_time" \
        {*}$bits \
        "meas tran done_level find v(done) at=$code_time" \
        "echo code_bits [join $names { }]" \
        "echo done_bit \$&done_level" \
        ".endc" \
        ".end"] "\n"]

    set log [file join $run_dir $name.log]
    # bash times the run, so the figure is the CPU time that ngspice used
    set command "TIMEFORMAT='%3U %3S'; time ngspice -b '$deck' > '$log' 2>&1"
    if {[catch {exec bash -c $command 2>@1} timing]
            || ![regexp {^([0-9.]+) ([0-9.]+)$} [string trim $timing] -> user system]} {
        error "ngspice failed for Cs = $cs fF, see $log"
    }
    set seconds [expr {$user + $system}]

    if {[catch {measure::read_log [model::read_text $log] $vdd} code]} {
        error "Cs = $cs fF: $code, see $log"
    }
    return [list $code $seconds]
}

# converts each value in turn and prints its raw code under the given prefix
proc convert_all {prefix values} {
    global cpu_seconds
    set codes {}
    set index 0
    foreach cs $values {
        lassign [convert $prefix$index $cs] code seconds
        set cpu_seconds [expr {$cpu_seconds + $seconds}]
        lappend codes $code
        puts "${prefix}_code_$index = $code"
        incr index
    }
    return $codes
}

# one conversion of a given sensor value, for a quick look outside sign-off
if {[lindex $argv 0] eq "--single"} {
    lassign [convert single [lindex $argv 1]] code seconds
    puts "Cs = [lindex $argv 1] fF, code = $code ($seconds s of CPU)"
    exit 0
}

# model parameters from the blocks at this corner, then the model at the same values
lassign [model::weights $run_dir $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $root] weights weights_seconds
lassign [model::trip $run_dir $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) [dict get $weights top_ff] $vdd] \
    offset_mv trip_seconds
set parameters [model::parameters $weights $offset_mv]
set parameters_path [file join $run_dir model.parameters]
model::write_parameters $parameters_path $parameters

foreach name {cu_ff lsb_ff cref_ff ctest_ff sense_ff top_ff} {
    puts [format "model_%s = %.6g" $name [dict get $weights $name]]
}
for {set bit 0} {$bit < 10} {incr bit} {
    puts [format "model_bit%d_lsb = %.4f" $bit [dict get $weights bit${bit}_lsb]]
}
puts [format "model_offset_mv = %.4f" $offset_mv]
puts [format "model_trip_cpu_seconds = %.1f" $trip_seconds]

set image [model::compile $run_dir $root]
set model_trim_codes [model::convert $image $parameters_path [dict get $cases trims]]
set model_test_codes [model::convert $image $parameters_path [dict get $cases tests]]
foreach prefix {model_trim model_raw} codes [list $model_trim_codes $model_test_codes] {
    set index 0
    foreach code $codes {
        puts "${prefix}_code_$index = $code"
        incr index
    }
}

set cpu_seconds 0.0
set trim_codes [convert_all trim [dict get $cases trims]]
set test_codes [convert_all raw [dict get $cases tests]]

lassign [dict get $cases trims] cs_low cs_high
set trim [measure::trim $cs_low [lindex $trim_codes 0] $cs_high [lindex $trim_codes 1]]
set errors [measure::code_errors $trim [dict get $cases tests] $test_codes]
lassign [measure::worst $errors] worst where
set conversions [expr {[llength $trim_codes] + [llength $test_codes]}]

lassign [measure::code_margins [concat $trim_codes $test_codes]] low_margin high_margin

puts "worst_case = $where"
puts "low_code_margin = $low_margin"
puts "high_code_margin = $high_margin"
puts [format "code_error_lsb = %.3f" $worst]
lassign [measure::worst [model::code_differences $model_test_codes $test_codes]] model_worst model_where
puts "model_worst_case = $model_where"
puts [format "model_error_lsb = %d" $model_worst]
puts [format "cpu_seconds_per_conversion = %.1f" [expr {$cpu_seconds / $conversions}]]
