set root [pwd]
source [file join $root benches flow_reports.tcl]

if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    puts stderr "flow: SIGNOFF_DIR is not set"
    exit 1
}
set run_dir [file normalize $env(SIGNOFF_DIR)]
set flow_home [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : "/opt/orfs/flow"}]
set cells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd]
set corners {slow fast}
set cores 3

# abc hangs under a long TMPDIR
set env(TMPDIR) /tmp

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc run {log args} {
    if {[catch {exec {*}$args >& $log}]} {
        fail "[lindex $args 0] failed, see $log"
    }
}

# The flow's own make runs serially. A jobserver passed down from an outer make -j lets it
# race its floorplan copy step, so the outer make's flags are dropped.
foreach name {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} {
    unset -nocomplain env($name)
}

# flow
set start [clock milliseconds]
run [file join $run_dir make.log] make -f [file join $flow_home Makefile] \
    DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$run_dir NUM_CORES=$cores
set flow_seconds [expr {([clock milliseconds] - $start) / 1000.0}]
puts [format "flow ran in %.0f s on %d cores" $flow_seconds $cores]

set results [file join $run_dir results sky130hd sar_control base]
set reports [file join $run_dir reports sky130hd sar_control base]

# routing and slack
if {[catch {
    set violations [flow_reports::route_violations \
        [flow_reports::read_file [file join $reports 5_route_drc.rpt]]]
    set slacks [flow_reports::corner_slacks \
        [flow_reports::read_file [file join $reports 6_corner_slack.rpt]]]
    set setup [flow_reports::worst_slack $slacks setup $corners]
    set hold [flow_reports::worst_slack $slacks hold $corners]
} message]} {
    fail $message
}

# activity of the routed netlist over five frames, checked against the RTL's codes, and over a park
set models [file join $cells verilog]
set kit_models [list [file join $models primitives.v] [file join $models sky130_fd_sc_hd.v]]
set activity_bench [file join $root benches flow_activity.sv]
cd $run_dir
run rtl_compile.log iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o rtl.vvp $activity_bench \
    [file join $root rtl sar_control.sv] [file join $root rtl decimator.sv] {*}$kit_models
run rtl_sim.log vvp -n rtl.vvp
run gate_compile.log iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o gate.vvp $activity_bench \
    [file join $results 6_final.v] {*}$kit_models
run gate_sim.log vvp -n gate.vvp
run gate_parked_sim.log vvp -n gate.vvp +parked
cd $root

proc codes {path} {
    return [regexp -all -inline -line {^(?:code|result) \d+$} [flow_reports::read_file $path]]
}
set rtl_codes [codes [file join $run_dir rtl_sim.log]]
if {[llength [lsearch -all $rtl_codes code*]] < 4 || [llength [lsearch -all $rtl_codes result*]] < 1} {
    fail "the activity bench printed [llength $rtl_codes] codes and results"
}
if {$rtl_codes ne [codes [file join $run_dir gate_sim.log]]} {
    fail "the routed netlist converts differently from the RTL, see gate_sim.log"
}

if {[catch {
    lassign [flow_reports::parked_interval \
        [flow_reports::read_file [file join $run_dir parked.vcd]] flow_activity/dut] \
        parked_seconds parked_rises
} message]} {
    fail $message
}

# power at the typical library, from one VCD
proc power_uw {vcd name} {
    global cells results run_dir
    set script [file join $run_dir $name.tcl]
    set handle [open $script w]
    puts $handle [join [list \
        "read_liberty [file join $cells lib sky130_fd_sc_hd__tt_025C_1v80.lib]" \
        "read_db [file join $results 6_final.odb]" \
        "read_sdc [file join $results 6_final.sdc]" \
        "read_spef [file join $results 6_final.spef]" \
        "read_vcd -scope flow_activity/dut [file join $run_dir $vcd]" \
        "report_activity_annotation" \
        "report_power"] "\n"]
    close $handle
    set log [file join $run_dir $name.log]
    run $log openroad -no_init -exit $script
    if {[catch {
        set text [flow_reports::read_file $log]
        set unannotated [flow_reports::unannotated_pins $text]
        set power [flow_reports::total_power_uw $text]
    } message]} {
        fail $message
    }
    if {$unannotated > 0} {
        fail "$unannotated pins have no activity from the VCD, see $log"
    }
    return $power
}
set power [power_uw activity.vcd power]
set parked_power [power_uw parked.vcd parked_power]
puts "power from the routed netlist's VCD over five frames, tt_025C_1v80 library"
puts [format "parked power from the routed netlist's VCD over %.1f us of a park with %d clk rises, tt_025C_1v80 library" \
    [expr {$parked_seconds * 1e6}] $parked_rises]

puts "route_violations = $violations"
puts [format "setup_slack_ns = %.4f" $setup]
puts [format "hold_slack_ns = %.4f" $hold]
puts [format "logic_power_uw = %.3f" $power]
puts [format "logic_parked_uw = %.3f" $parked_power]
