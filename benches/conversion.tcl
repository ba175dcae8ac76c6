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

# cycle 14 starts at 7.75 us; the bits are read 100 ns after done rises
set code_delay 100n
set stop_time 8.0e-6

# runs side by side, each ngspice with one thread in a folder of its own
set worker_count 4

# seed of the model's noise draws
set noise_seed 1

# ngspice does not expand $ROOT, so the top level and its bench are copied with it resolved.
# It lowers the case of the d_cosim model's arguments, so the logic is named by a relative
# path to a copy in each run's own folder.
set logic_image [file join $root build logic sar_control.vvp]
set top [file join $run_dir ticsense.spice]
model::write_text $top [string map [list {$ROOT/build/logic/sar_control.vvp} ./sar_control.vvp {$ROOT} $root] \
    [model::read_text [file join $root spice ticsense.spice]]]
set environment [string map [list {$ROOT/spice/ticsense.spice} $top {$ROOT} $root] \
    [model::read_text [file join $root benches channel.spice]]]

# deck of one conversion, as a job for the workers
proc conversion_job {name cs} {
    global run_dir env environment code_delay stop_time vdd logic_image

    set bits {}
    set names {}
    for {set bit 9} {$bit >= 0} {incr bit -1} {
        lappend bits "  meas tran bit$bit find v(code$bit) at=\$&code_time"
        lappend names "\$&bit$bit"
    }
    set folder [file join $run_dir $name]
    file mkdir $folder
    file copy -force $logic_image $folder
    set deck [file join $folder $name.sp]

    # A failed meas keeps an earlier value, so done_time starts where the test refuses it.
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
        "let done_time = -1" \
        "meas tran done_time when v(done)=[expr {$vdd / 2.0}] rise=1" \
        "if done_time > 0" \
        "  let code_time = done_time + $code_delay" \
        {*}$bits \
        "  meas tran done_level find v(done) at=\$&code_time" \
        "  echo code_bits [join $names { }]" \
        "  echo done_bit \$&done_level" \
        "end" \
        ".endc" \
        ".end"] "\n"]
    return [list $name $folder $deck [file join $folder $name.log]]
}

proc read_code {job cs} {
    global vdd
    set log [lindex $job 3]
    if {[catch {measure::read_log [model::read_text $log] $vdd} code]} {
        error "Cs = $cs fF: $code, see $log"
    }
    return $code
}

# one conversion of a given sensor value, beside the charge equation's code from the
# weights of the same netlist, for a quick look outside sign-off
if {[lindex $argv 0] eq "--single"} {
    set cs [lindex $argv 1]
    set job [conversion_job single $cs]
    set weights_job [model::weights_job $run_dir $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $root]
    set seconds [workers::run [list $job $weights_job] 2]
    set code [read_code $job $cs]
    set weights [model::read_weights [lindex $weights_job 3]]
    set expected [model::charge_code [model::parameters $weights 0.0] $cs]
    puts [format "Cs = %s fF: code %d, charge equation %d (LSB %.4f fF), %.1f s of CPU" \
        $cs $code $expected [dict get $weights lsb_ff] [dict get $seconds single]]
    exit 0
}

# the weights first, since the trip-point run places its levels with the top-plate total
set weights_job [model::weights_job $run_dir $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $root]
set weights_seconds [dict get [workers::run [list $weights_job] 1] weights]
set weights [model::read_weights [lindex $weights_job 3]]

# the trip-point run, the noise and hold decks and the conversions share the workers
set trip_job [model::trip_job $run_dir $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) [dict get $weights top_ff]]
set noise_job [model::noise_job $run_dir $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $root]
set hold_job [model::hold_job $run_dir $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)]
set trim_jobs {}
set test_jobs {}
foreach kind {trim test} list {trim_jobs test_jobs} {
    set index 0
    foreach cs [dict get $cases ${kind}s] {
        lappend $list [conversion_job ${kind}$index $cs]
        incr index
    }
}
set seconds [workers::run [concat [list $trip_job $noise_job $hold_job] $trim_jobs $test_jobs] $worker_count]

set offset_mv [model::read_trip [lindex $trip_job 3] $vdd]
set trip_seconds [dict get $seconds trip]
lassign [model::channel_parameters $weights $offset_mv [lindex $noise_job 3] [lindex $hold_job 3] $root] \
    quiet_parameters parameters noise
set parameters_path [file join $run_dir model.parameters]
set quiet_path [file join $run_dir model_quiet.parameters]
model::write_parameters $parameters_path $parameters
model::write_parameters $quiet_path $quiet_parameters

foreach name {cu_ff lsb_ff cref_ff ctest_ff sense_ff top_ff} {
    puts [format "model_%s = %.6g" $name [dict get $weights $name]]
}
for {set bit 0} {$bit < 10} {incr bit} {
    puts [format "model_bit%d_lsb = %.4f" $bit [dict get $weights bit${bit}_lsb]]
}
puts [format "model_offset_mv = %.4f" $offset_mv]
puts [format "model_trip_cpu_seconds = %.1f" $trip_seconds]
foreach name {vn_open_uv vn_closed_uv} {
    puts [format "model_%s = %.2f" $name [dict get $noise $name]]
}
foreach name {preamp_ff strobe_noise_uv store_noise_uv} {
    puts [format "model_%s = %.2f" $name [dict get $parameters $name]]
}
puts [format "model_noise_cpu_seconds = %.1f" [dict get $seconds noise]]
for {set bit 0} {$bit < 10} {incr bit} {
    puts [format "model_hold_bit%d_af = %.3f" $bit [expr {1e3 * [dict get $parameters hold_bit${bit}_ff]}]]
}
foreach name {sense test ref} {
    puts [format "model_hold_%s_af = %.3f" $name [expr {1e3 * [dict get $parameters hold_${name}_ff]}]]
}
puts [format "model_hold_total_ff = %.2f" [dict get $parameters hold_total_ff]]
puts [format "model_hold_cpu_seconds = %.1f" [dict get $seconds hold]]

# the model with its noise at a fixed seed, and without it for the distances
set image [model::compile $run_dir $root]
set seed [list +noise_seed=$noise_seed]
set model_trim_codes [model::convert $image $parameters_path [dict get $cases trims] $seed]
set model_test_codes [model::convert $image $parameters_path [dict get $cases tests] $seed]
set quiet_codes [model::convert $image $quiet_path [dict get $cases tests]]
set distances [model::transition_distances $image $quiet_path [dict get $cases tests] \
    [dict get $weights lsb_ff]]
foreach prefix {model_trim model_raw model_quiet} codes [list $model_trim_codes $model_test_codes $quiet_codes] {
    set index 0
    foreach code $codes {
        puts "${prefix}_code_$index = $code"
        incr index
    }
}
set index 0
foreach distance $distances {
    puts [format "model_transition_distance_%d = %.3f" $index $distance]
    incr index
}

# raw codes of the transistor channel, in the case file's order
set cpu_seconds 0.0
foreach prefix {trim raw} jobs [list $trim_jobs $test_jobs] values [list [dict get $cases trims] [dict get $cases tests]] {
    set codes {}
    set index 0
    foreach job $jobs cs $values {
        lappend codes [read_code $job $cs]
        set cpu_seconds [expr {$cpu_seconds + [dict get $seconds [lindex $job 0]]}]
        puts "${prefix}_code_$index = [lindex $codes end]"
        incr index
    }
    set ${prefix}_codes $codes
}
set test_codes $raw_codes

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
lassign [measure::worst [model::code_differences $quiet_codes $test_codes]] quiet_worst quiet_where
puts "model_quiet_worst_case = $quiet_where"
puts [format "model_quiet_error_lsb = %d" $quiet_worst]
puts [format "cpu_seconds_per_conversion = %.1f" [expr {$cpu_seconds / $conversions}]]
