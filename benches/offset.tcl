# Residual offset of preamp and latch at the top plate, after output offset storage, from the
# model's trip-point run: one transient in this run's mismatch sample.

set root [pwd]
source [file join $root benches model.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "offset: $name is not set"
        exit 1
    }
}

# Top-plate total of the array and the preamplifier input at tt, from the weights bench. It
# only places the levels, which are measured, so a few percent off moves nothing.
set top_ff 2200.0

lassign [model::trip $env(SIGNOFF_DIR) $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $top_ff $env(SIGNOFF_VDD)] \
    residual seconds
puts [format "residual_mv = %.4f" $residual]
puts [format "cpu_seconds = %.1f" $seconds]
