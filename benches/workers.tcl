namespace eval workers {
    variable running 0
    variable results {}
}

# Runs each job {name folder deck log} as one ngspice process in its own folder, at most
# count at once, and returns a dict of name to the CPU seconds that its ngspice used. Every
# job runs to its end; a job that failed or printed no timing fails the call after that.
proc workers::run {jobs count} {
    variable running
    variable results
    if {$count < 1} {
        error "at least one worker is needed, not $count"
    }
    set results {}
    set running 0
    set waiting $jobs
    while {[llength $waiting] > 0 || $running > 0} {
        while {$running < $count && [llength $waiting] > 0} {
            start [lindex $waiting 0]
            set waiting [lrange $waiting 1 end]
        }
        vwait [namespace current]::running
    }

    set seconds {}
    set failures {}
    foreach job $jobs {
        set name [lindex $job 0]
        lassign [dict get $results $name] status output
        if {$status ne "ok" || ![regexp {^([0-9.]+) ([0-9.]+)$} [string trim $output] -> user system]} {
            lappend failures "$name ([lindex $job 3])"
            continue
        }
        dict set seconds $name [expr {$user + $system}]
    }
    if {[llength $failures] > 0} {
        error "ngspice failed for [join $failures {, }]"
    }
    return $seconds
}

# bash times the run, so its output is the CPU time that ngspice used
proc workers::start {job} {
    variable running
    lassign $job name folder deck log
    file mkdir $folder
    set command "cd '$folder' && TIMEFORMAT='%3U %3S' && time ngspice -b '$deck' > '$log' 2>&1"
    set channel [open [list | bash -c $command 2>@1] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list [namespace current]::collect $channel $name ""]
    incr running
}

proc workers::collect {channel name output} {
    variable running
    variable results
    append output [read $channel]
    if {![eof $channel]} {
        fileevent $channel readable [list [namespace current]::collect $channel $name $output]
        return
    }
    fconfigure $channel -blocking 1
    set status ok
    if {[catch {close $channel}]} {
        set status failed
    }
    dict set results $name [list $status $output]
    incr running -1
}
