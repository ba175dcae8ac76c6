package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches workers.tcl]
set cases [file join $root tests cases]

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# the wakeup deck on stand-in cells, laid out as sign-off lays a deck: title, header, cells, body
proc run_deck {name parameters {cells ""}} {
    global root cases
    if {$cells eq ""} {
        set cells [file join $cases wakeup_cells.spice]
    }
    set folder [makeDirectory $name]
    set body [join [lrange [split [read_text [file join $root benches wakeup.sp]] "\n"] 1 end] "\n"]
    set deck [file join $folder run.sp]
    write_text $deck "wakeup on stand-ins\n.param vdd=1.8 vref=1.0 $parameters\n.include $cells\n$body"
    set log [file join $folder run.log]
    set result [catch {workers::run [list [list $name $folder $deck $log]] 1} message]
    set figures {}
    if {[file exists $log]} {
        foreach {line figure value} [regexp -all -inline -line {^(\w+) = (\S+)$} [read_text $log]] {
            dict set figures $figure $value
        }
    }
    removeDirectory $name
    return [list $result $figures]
}

proc near {figures name expected tolerance} {
    if {![dict exists $figures $name]} {
        return "no $name"
    }
    return [expr {abs([dict get $figures $name] - $expected) <= $tolerance}]
}

# vbn follows awake with 50 ns and vbp follows pd with 200 ns: 1% of the current is reached
# 921.0 ns after pd falls and 50 ns x ln(100) = 230.3 ns after sleep falls, within one 5 ns step
test wakeup-known "both wake times, the final current and the sleeping ibias of the stand-ins" -body {
    lassign [run_deck wakeup_known "follows_sleep=1 reference_in_sleep=1 bias=1"] result figures
    list $result [near $figures time_us 0.921 0.006] [near $figures frame_time_us 0.2303 0.006] \
        [near $figures final_current_ua 50.0 0.05] [near $figures sleeping_ibias_ua 5.0 0.01] \
        [near $figures sleeping_current_ua 0.0 0.01]
} -result {0 1 1 1 1 1}

test wakeup-awake-in-sleep "a mirror that ignores sleep gives no frame figure" -body {
    lassign [run_deck wakeup_awake "follows_sleep=0 reference_in_sleep=1 bias=1"] result figures
    list $result [near $figures time_us 0.921 0.006] [near $figures sleeping_current_ua 50.0 0.05] \
        [dict exists $figures frame_time_us]
} -result {0 1 1 0}

test wakeup-reference-cut "a reference cut by sleep reads under 5 uA and gives no frame figure" -body {
    lassign [run_deck wakeup_cut "follows_sleep=1 reference_in_sleep=0 bias=1"] result figures
    list $result [expr {[dict get $figures sleeping_ibias_ua] < 1.0}] [dict exists $figures frame_time_us]
} -result {0 1 0}

test wakeup-reference-bypassed "ibias sunk at another voltage while asleep gives no frame figure" -body {
    lassign [run_deck wakeup_bypassed "follows_sleep=1 reference_in_sleep=2 bias=1"] result figures
    list $result [near $figures sleeping_ibias_ua 5.0 0.01] [dict exists $figures frame_time_us]
} -result {0 1 0}

test wakeup-no-bias "a preamplifier that never comes up gives no figure" -body {
    lassign [run_deck wakeup_no_bias "follows_sleep=1 reference_in_sleep=1 bias=0"] result figures
    list $result [dict size $figures]
} -result {0 0}

test wakeup-old-pins "a bias mirror without its sleep pin fails the run" -body {
    set folder [makeDirectory wakeup_old_cells]
    set cells [file join $folder cells.spice]
    write_text $cells [string map {"bias_mirror ibias pd sleep " "bias_mirror ibias pd "} \
        [read_text [file join $cases wakeup_cells.spice]]]
    lassign [run_deck wakeup_old_pins "follows_sleep=1 reference_in_sleep=1 bias=1" $cells] result figures
    removeDirectory wakeup_old_cells
    list $result [dict exists $figures frame_time_us]
} -result {1 0}

test wakeup-no-cells "a missing cells file fails the run" -body {
    lassign [run_deck wakeup_no_cells "follows_sleep=1 reference_in_sleep=1 bias=1" /no/such/cells.spice] \
        result figures
    list $result [dict size $figures]
} -result {1 0}

cleanupTests
