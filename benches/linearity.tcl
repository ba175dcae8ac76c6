# INL of the model over every code, with the bit weights of the extracted array under this
# run's mismatch sample. Prints its figures as name = value on stdout.

set root [pwd]
source [file join $root benches measure.tcl]
source [file join $root benches model.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "linearity: $name is not set"
        exit 1
    }
}
set run_dir $env(SIGNOFF_DIR)

# An offset moves every transition alike and drops out of the line, so the trip-point run
# is left out here, and the model runs without noise. Hold's coupling to the LSB plates moves
# the transitions code by code, so it is read with the weights in one deck, and the
# preamplifier's load on top and hold in another.
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set jobs [list [model::quiet_job $run_dir $header $netlist $root] [model::preamp_job $run_dir $header $netlist $root]]
set seconds [workers::run $jobs 1]
set log [lindex $jobs 0 3]
set weights [model::read_weights $log]
set parameters [model::quiet_parameters $weights 0.0 [model::read_preamp [lindex $jobs 1 3]] $log]
set parameters_path [file join $run_dir model.parameters]
model::write_parameters $parameters_path $parameters

set image [model::compile $run_dir $root]
lassign [model::sweep_range $parameters] low high
set output [model::run $image [list +model_parameters=$parameters_path +sweep_low=$low +sweep_high=$high]]
set transitions [model::read_transitions $output]

# endpoint line through the transitions of codes 1 and 1023
lassign [measure::worst [model::inl_profile $transitions]] inl index

puts [format "lsb_ff = %.5f" [dict get $weights lsb_ff]]
puts [format "carry_error_lsb = %.4f" [dict get $weights carry_error_lsb]]
puts "inl_code = [expr {$index + 1}]"
puts [format "inl_lsb = %.4f" $inl]
puts [format "preamp_ff = %.2f" [dict get $parameters preamp_ff]]
puts [format "cpu_seconds = %.1f" [expr {[dict get $seconds quiet] + [dict get $seconds preamp]}]]
