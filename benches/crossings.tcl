# Each block's shortest bench at the four crossings of the supply, temperature and passive
# ranges, run by signoff sim outside sign-off. The table replaces the lines between the
# crossings markers of doc/crossings.rst.

source [file join [file dirname [info script]] records.tcl]

set crossing_list {
    slow_cold     "ss, 1.62 V, -40 C"                      {--corner ss --at temp=-40 --at vdd=1.62}
    fast_hot_low  "ff, 1.62 V, 85 C"                       {--corner ff --at temp=85 --at vdd=1.62}
    passives_low  "ss transistors, 1.62 V, -40 C, res and cap low"  {--corner ss_passives_low}
    passives_high "ff transistors, 1.98 V, 85 C, res and cap high"  {--corner ff_passives_high}
}
set bench_list {settle resolve stability wakeup testmode}

if {[info exists argv0] && [file tail $argv0] eq "crossings.tcl"} {
    set root [pwd]
    set out [file join $root build crossings]
    set jobs [expr {[info exists env(CROSSING_JOBS)] ? $env(CROSSING_JOBS) : 4}]
    file mkdir $out

    set queue {}
    foreach {crossing label arguments} $crossing_list {
        foreach bench $bench_list {
            lappend queue [list $bench $crossing $arguments]
        }
    }

    # a few signoff sim runs at a time, each in its own folder
    set running 0
    proc start_next {} {
        global queue running out jobs output
        while {$running < $jobs && [llength $queue] > 0} {
            set queue [lassign $queue job]
            lassign $job bench crossing arguments
            set key $bench/$crossing
            set command [list signoff sim benches/crossings.toml $bench {*}$arguments -j 1 \
                --out [file join $out ${bench}_$crossing]]
            set channel [open |[concat $command [list 2>@1]] r]
            fconfigure $channel -blocking 0
            set output($key) ""
            fileevent $channel readable [list collect $channel $key]
            incr running
        }
    }
    proc collect {channel key} {
        global output running finished
        append output($key) [read $channel]
        if {![eof $channel]} return
        fconfigure $channel -blocking 1
        if {[catch {close $channel} message]} {
            append output($key) "\n$message"
        }
        incr running -1
        start_next
        if {$running == 0} {set finished 1}
    }
    start_next
    vwait finished

    set lines {}
    set misses 0
    foreach {crossing label arguments} $crossing_list {
        foreach bench $bench_list {
            set key $bench/$crossing
            set handle [open [file join $out ${bench}_$crossing.log] w]
            puts -nonewline $handle $output($key)
            close $handle
            if {[catch {records::read_rows $output($key)} rows]} {
                lappend lines [list $label $bench "no figure: $rows" "" ""]
                incr misses
                continue
            }
            foreach row $rows {
                set status [dict get $row status]
                if {![string match "met*" $status]} {incr misses}
                lappend lines [list $label $bench \
                    "[dict get $row value] [dict get $row unit]" \
                    [dict get $row limit] "$status, [dict get $row where]"]
            }
        }
    }

    set table {}
    lappend table ".. list-table::" "   :header-rows: 1" "" \
        "   * - crossing" "     - bench" "     - figure" "     - limit" "     - state"
    foreach line $lines {
        lassign $line label bench figure limit state
        lappend table "   * - $label" "     - $bench" "     - $figure" "     - $limit" "     - $state"
    }
    set section [list "" "Run at commit [records::commit]: [llength $lines] rows, $misses not met." \
        "" {*}$table ""]
    records::update_document [file join $root doc crossings.rst] crossings $section
    puts [join $section "\n"]
    puts "crossings: $misses rows not met"
}
