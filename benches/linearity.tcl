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
# is left out here. Hold's coupling to the LSB plates moves the transitions code by code, so
# its .ac runs, with the noise deck for the preamplifier's load on top and hold.
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set jobs [list [model::weights_job $run_dir $header $netlist $root] \
    [model::noise_job $run_dir $header $netlist $root] [model::hold_job $run_dir $header $netlist]]
set seconds [workers::run $jobs 1]
set weights [model::read_weights [lindex $jobs 0 3]]
set parameters [model::quiet_parameters $weights 0.0 [model::read_noise [lindex $jobs 1 3]] \
    [lindex $jobs 2 3] $root]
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
