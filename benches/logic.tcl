set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches measure.tcl]

namespace eval logic {}

# A testbench prints one "FIGURE = N" line and an item line for each thing it found wrong.
# Each item counts once, or by the number that weight captures. Any other line is an error.
# Extra names figures that the testbench prints once each beside it, returned as a dict.
proc logic::read_result {text figure prefix {weight {}} {extra {}}} {
    set value {}
    set items {}
    set others [dict create]
    set total 0
    set number 0
    foreach line [split $text "\n"] {
        incr number
        if {[string trim $line] eq ""} continue
        if {[regexp "^${prefix}: (.+)\$" $line -> item]} {
            if {$weight eq ""} {
                incr total
            } elseif {[regexp $weight $item -> count]} {
                incr total $count
            } else {
                error "line $number: no count in '$line'"
            }
            lappend items $line
            continue
        }
        if {[regexp "^${figure} = (.*)\$" $line -> found]} {
            if {$value ne ""} {
                error "line $number: $figure printed twice"
            }
            if {![string is integer -strict $found] || $found < 0} {
                error "line $number: $figure is '$found', not a count"
            }
            set value $found
            continue
        }
        if {[regexp {^(\w+) = (.*)$} $line -> name found] && $name in $extra} {
            if {[dict exists $others $name]} {
                error "line $number: $name printed twice"
            }
            if {![string is integer -strict $found] || $found < 0} {
                error "line $number: $name is '$found', not a count"
            }
            dict set others $name $found
            continue
        }
        error "line $number not understood: '$line'"
    }
    if {$value eq ""} {
        error "no '$figure = N' line"
    }
    foreach name $extra {
        if {![dict exists $others $name]} {
            error "no '$name = N' line"
        }
    }
    if {$total != $value} {
        error "$figure is $value but the $prefix lines count $total"
    }
    return [list $value $items $others]
}

# the clock gate is the kit's own cell, simulated from the kit's functional model
proc logic::compile {output top sources} {
    global env
    set models [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
    lappend sources [file join $models primitives.v] [file join $models sky130_fd_sc_hd.v]
    if {[catch {exec iverilog -g2012 -Wall -DFUNCTIONAL -DUNIT_DELAY=#1 -o $output -s $top \
            {*}$sources 2>@1} log]} {
        error "iverilog failed for $top:\n$log"
    }
    if {$log ne ""} {
        puts stderr $log
    }
}

proc logic::simulate {program arguments} {
    if {[catch {exec vvp -n $program {*}$arguments 2>@1} log]} {
        error "vvp failed for [file tail $program]:\n$log"
    }
    return $log
}

proc logic::main {root argv} {
    global env

    set rtl [file join $root rtl]
    set model [file join $root model ticsense_model.sv]
    set cases_file [file join $root tests cases conversion.cases]
    foreach {option value} $argv {
        switch -- $option {
            --rtl {set rtl [file normalize $value]}
            --model {set model [file normalize $value]}
            --cases {set cases_file [file normalize $value]}
            default {error "unknown option '$option'"}
        }
    }
    if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set"
    }
    set run_dir $env(SIGNOFF_DIR)
    file mkdir $run_dir

    set cases [measure::read_cases $cases_file]
    set values [concat [dict get $cases trims] [dict get $cases tests]]
    set arguments [list +case_count=[llength $values]]
    set index 0
    foreach value $values {
        lappend arguments +case_$index=$value
        incr index
    }

    set control [list [file join $rtl sar_control.sv] [file join $rtl decimator.sv]]
    set bench [file join $run_dir logic_bench.vvp]
    set reset [file join $run_dir logic_reset.vvp]
    compile $bench logic_bench [list {*}$control $model [file join $root benches logic_bench.sv]]
    compile $reset logic_reset [list {*}$control [file join $root benches logic_reset.sv]]

    lassign [read_result [simulate $bench $arguments] failures failure {} cases] failures items others
    foreach item $items {puts $item}
    lassign [read_result [simulate $reset {}] unknown_outputs unknown {has (\d+) unknown bits$}] \
        unknown_outputs items
    foreach item $items {puts $item}

    puts "failures = $failures"
    puts "cases = [dict get $others cases]"
    puts "unknown_outputs = $unknown_outputs"
}

if {[file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {logic::main $root $argv} message]} {
        puts stderr "logic: $message"
        exit 1
    }
}
