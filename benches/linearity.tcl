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
# is left out here.
lassign [model::weights $run_dir $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $root] weights seconds
set parameters [model::parameters $weights 0.0]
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
