source [file join [file dirname [file normalize [info script]]] workers.tcl]

namespace eval model {
    variable weight_names {known_ff cu_ff lsb_ff cref_ff ctest_ff sense_ff top_ff
        bit0_lsb bit1_lsb bit2_lsb bit3_lsb bit4_lsb bit5_lsb bit6_lsb bit7_lsb bit8_lsb bit9_lsb
        carry_error_lsb}

    variable noise_names {vn_open_uv vn_closed_uv latch_noise_v top_ff}
    variable hold_names {known_af hold_bit0_af hold_bit1_af hold_bit2_af hold_bit3_af hold_bit4_af
        hold_bit5_af hold_bit6_af hold_bit7_af hold_bit8_af hold_bit9_af hold_sense_af hold_test_af
        hold_ref_af hold_total_ff}

    # bench parasitic on the sensor's top plate, as in the channel bench and the model
    variable sensor_top_ff 100.0
    variable inject_ff 10.0

    # Trip-point search in mV at the top plate, a bisection of 0.5 mV either side of the
    # stored level in 7 trials, so the last bracket is 1/128 mV wide. A trip point outside
    # the range fails.
    variable trip_range_mv 0.5
    variable trip_trials 7
}

proc model::read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc model::write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# one job on one worker; returns the CPU seconds that ngspice used
proc model::simulate {name folder deck log} {
    return [dict get [workers::run [list [list $name $folder $deck $log]] 1] $name]
}

# "name = number" lines of a log, for each name asked for; a missing or garbled one fails
proc model::read_figures {text names} {
    set found {}
    foreach line [split $text "\n"] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set found $name $value
        }
    }
    set figures {}
    foreach name $names {
        if {![dict exists $found $name]} {
            error "no figure $name in the log"
        }
        set value [dict get $found $name]
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            error "figure $name is '$value', not a number"
        }
        dict set figures $name [expr {double($value)}]
    }
    return $figures
}

# a deck's text after its title line, to be run under another title and includes
proc model::deck_body {text} {
    set start [string first "\n" $text]
    if {$start < 0 || ![string match "*\n.end*" $text]} {
        error "not a deck with a title line and .end"
    }
    return [string range $text [expr {$start + 1}] end]
}

proc model::weights_deck {title header netlist body} {
    return [join [list $title ".include $header" ".include $netlist" \
        ".control" "set num_threads=1" ".endc" $body] "\n"]
}

# the weights deck of the extracted array at the run's corner and sample, as a job for
# workers::run, in a folder of its own
proc model::weights_job {run_dir header netlist root} {
    set folder [file join $run_dir weights]
    file mkdir $folder
    set body [deck_body [read_text [file join $root benches weights.sp]]]
    set deck [file join $folder weights.sp]
    write_text $deck [weights_deck "balance array weights for the model" $header $netlist $body]
    return [list weights $folder $deck [file join $folder weights.log]]
}

proc model::read_weights {log} {
    variable weight_names
    if {[catch {read_figures [read_text $log] $weight_names} figures]} {
        error "weights: $figures, see $log"
    }
    return $figures
}

proc model::weights {run_dir header netlist root} {
    set job [weights_job $run_dir $header $netlist $root]
    set seconds [simulate {*}$job]
    set log [lindex $job 3]
    return [list [read_weights $log] $seconds]
}

# the model's parameters from the weights deck's figures and the trip point
proc model::parameters {weights offset_mv} {
    set lsb [dict get $weights lsb_ff]
    if {$lsb <= 0} {
        error "the LSB is $lsb fF"
    }
    set parameters {}
    for {set bit 0} {$bit < 10} {incr bit} {
        dict set parameters bit${bit}_ff [expr {[dict get $weights bit${bit}_lsb] * $lsb}]
    }
    foreach name {cref_ff ctest_ff sense_ff top_ff} {
        dict set parameters $name [dict get $weights $name]
    }
    dict set parameters offset_mv $offset_mv
    return $parameters
}

# Coupling of each switched plate to hold, in aF, from an .ac of the array alone at the run's
# corner. Hold is driven and top and every plate held, so by reciprocity each plate's source
# carries the charge that the plate puts on hold when it steps by 1 V. The bridge floats, as
# in a conversion, so an LSB plate also reaches hold through the bridge node.
proc model::hold_deck {header netlist} {
    set plates {}
    set readings {}
    set names {}
    for {set bit 0} {$bit < 10} {incr bit} {
        lappend plates "vplate$bit xarray.plate$bit vref 0"
        lappend readings "let hold_bit${bit}_af = imag(i(vplate$bit)) / omega * 1e18"
        lappend names hold_bit${bit}_af
    }
    foreach {name node level} {sense sense_bot vss test xarray.plate_test vss ref xarray.plate_ref vref} {
        lappend plates "vplate_$name $node $level 0"
        lappend readings "let hold_${name}_af = imag(i(vplate_$name)) / omega * 1e18"
        lappend names hold_${name}_af
    }
    return [join [list \
        "hold coupling of the balance array's plates for the model" \
        ".include $header" \
        ".include $netlist" \
        "vsupply vdd 0 {vdd}" \
        "vground vss 0 0" \
        "vreference vref_source 0 {vref}" \
        "rreference_source vref_source vref_pin 10" \
        "creference_pin vref_pin 0 100n" \
        "rreference_block vref_pin vref 1" \
        "vhigh high 0 {vdd}" \
        "vlow low 0 0" \
        "xarray high high high high high high high high high high low low high low top hold sense_bot" \
        "+ vref vdd vss balance_array" \
        "vtop top 0 dc {vref}" \
        "vhold hold 0 dc {vref} ac 1" \
        {*}$plates \
        "cknown known hold 100a" \
        "vknown known 0 0" \
        ".control" \
        "set num_threads=1" \
        "let omega = 2 * pi * 1meg" \
        "ac lin 1 1meg 1meg" \
        {*}[hold_readout vknown $readings $names] \
        ".endc" \
        ".end"] "\n"]
}

# the readings of a hold run, printed only once the known 100 aF reads back
proc model::hold_readout {known readings names} {
    set echoes [lmap name [concat known_af $names hold_total_ff] {format {  echo "%s = $&%s"} $name $name}]
    return [list \
        "let known_af = imag(i($known)) / omega * 1e18" \
        {*}$readings \
        "let hold_total_ff = -imag(i(vhold)) / omega * 1e15 - known_af * 1e-3" \
        "if abs(known_af - 100) < 0.5" \
        {*}$echoes \
        "else" \
        "  echo \"hold: the known 100 aF read back as \$&known_af aF, so no figure is printed\"" \
        "end"]
}

proc model::hold_job {run_dir header netlist} {
    set folder [file join $run_dir hold]
    file mkdir $folder
    set deck [file join $folder hold.sp]
    write_text $deck [hold_deck $header $netlist]
    return [list hold $folder $deck [file join $folder hold.log]]
}

# hold's coupling parameters of the model; hold's own total takes the preamplifier's input
# load as well, the same as top's since the input pair is symmetric
proc model::read_hold {log preamp_ff} {
    variable hold_names
    if {[catch {read_figures [read_text $log] $hold_names} figures]} {
        error "hold: $figures, see $log"
    }
    set total [expr {[dict get $figures hold_total_ff] + $preamp_ff}]
    if {!($total > 0.0)} {
        error "hold: its total is $total fF, see $log"
    }
    set parameters [dict create hold_total_ff $total]
    foreach name [lrange $hold_names 1 end-1] {
        set value [dict get $figures $name]
        if {abs($value) > 1000.0} {
            error "hold: $name is $value aF, more than a femtofarad, see $log"
        }
        dict set parameters [string map {_af _ff} $name] [expr {1e-3 * $value}]
    }
    return $parameters
}

# the noise deck at the run's corner, as a job for workers::run; KLU breaks .noise, so a deck
# that asks for it is refused
proc model::noise_job {run_dir header netlist root} {
    set folder [file join $run_dir noise]
    file mkdir $folder
    set body [deck_body [read_text [file join $root benches noise.sp]]]
    set deck [weights_deck "preamplifier noise for the model" $header $netlist $body]
    if {[regexp -nocase {\moptions?\M[^\n]*\mklu\M} $deck]} {
        error "the noise deck asks for KLU, which breaks .noise"
    }
    set path [file join $folder noise.sp]
    write_text $path $deck
    return [list noise $folder $path [file join $folder noise.log]]
}

# Noise samples at the top plate, in uV rms. The latch's own noise is drawn at each strobe,
# independently in every trial, so it joins the open-phase sample there, and the model then
# carries every term of the noise deck's input_ff.
proc model::noise_parameters {figures} {
    foreach name {vn_open_uv vn_closed_uv latch_noise_v} {
        if {![dict exists $figures $name] || !([dict get $figures $name] > 0.0)} {
            error "noise figure $name is missing or not positive"
        }
    }
    set latch_uv [expr {1e6 * [dict get $figures latch_noise_v]}]
    set open_uv [dict get $figures vn_open_uv]
    return [dict create \
        strobe_noise_uv [expr {sqrt($open_uv * $open_uv + $latch_uv * $latch_uv)}] \
        store_noise_uv [dict get $figures vn_closed_uv]]
}

# The preamplifier's input loads the top plate, which the weights deck of the array alone
# leaves out. The noise deck reads the whole top plate at its own sensor value, so the
# difference is the preamplifier's share.
proc model::preamp_load {noise weights deck_text} {
    variable sensor_top_ff
    if {![regexp -line {^\.param\s+cs\s*=\s*([0-9.]+)f\s*$} $deck_text -> sensor_ff]} {
        error "the noise deck gives no sensor value"
    }
    set load [expr {[dict get $noise top_ff] - [dict get $weights top_ff] - $sensor_ff - $sensor_top_ff}]
    if {!($load > 0.0 && $load < 1000.0)} {
        error [format "the preamplifier loads the top plate with %.2f fF" $load]
    }
    return $load
}

# Weights and hold's coupling in one deck, for the model without noise. Hold's run drives
# hold in the weights deck's own circuit after the weights run, as the hold deck does. The
# known capacitor on hold comes after the weights circuit and draws no mismatch, so that the
# array's draw is the weights deck's.
proc model::quiet_deck {header netlist root} {
    set body [deck_body [read_text [file join $root benches weights.sp]]]
    if {[regexp -all -line {^\.control\s*$} $body] != 1 || [regexp -all -line {^\.endc\s*$} $body] != 1} {
        error "the weights deck has no single .control block"
    }

    set readings {}
    set names {}
    for {set bit 0} {$bit < 10} {incr bit} {
        lappend readings "let hold_bit${bit}_af = imag(i(vplate$bit)) / omega * 1e18"
        lappend names hold_bit${bit}_af
    }
    foreach {name source} {sense vsense test vplate_test ref vplate_ref} {
        lappend readings "let hold_${name}_af = imag(i($source)) / omega * 1e18"
        lappend names hold_${name}_af
    }
    set hold_run [list \
        "* hold run" \
        "alter vtop acmag = 0" \
        "alter vhold acmag = 1" \
        "ac lin 1 1meg 1meg" \
        {*}[hold_readout vknown_hold $readings $names] \
        ".endc"]

    set known [list "cknown_hold known_hold hold 100a" "vknown_hold known_hold 0 0" ".control"]
    set text [string map [list "\n.control\n" "\n[join $known \n]\n"] "\n$body"]
    set text [string map [list "\n.endc\n" "\n[join $hold_run \n]\n"] $text]
    return [weights_deck "weights and hold coupling for the quiet model" $header $netlist \
        [string range $text 1 end]]
}

proc model::quiet_job {run_dir header netlist root} {
    set folder [file join $run_dir quiet]
    file mkdir $folder
    set deck [file join $folder quiet.sp]
    write_text $deck [quiet_deck $header $netlist $root]
    return [list quiet $folder $deck [file join $folder quiet.log]]
}

# The preamplifier's load on the top plate, from the noise deck's top-plate copy at 1 MHz
# without its .noise runs. It is read through a 0 V source between top and the
# preamplifier's input, so neither the copy's array nor its sensor enters it, while hold
# floats on the copy's array as in a conversion.
proc model::preamp_deck {header netlist root} {
    set noise [read_text [file join $root benches noise.sp]]
    if {![regexp -line {^\.param\s+cs\s*=.*$} $noise sensor]
            || ![regexp {\n(\.subckt plate_load .*?\n\.ends)[ \t]*\n} $noise -> plate_load]
            || ![regexp -line {^xload\s.*$} $noise load]
            || ![regexp -line {^iload\s.*$} $noise drive]
            || [regsub -all -line {^xpreamp top } $plate_load "vprobe top preamp_in 0\nxpreamp preamp_in " plate_load] != 1} {
        error "the noise deck has no top-plate copy with its sensor value and preamplifier"
    }
    return [join [list \
        "preamplifier load on the top plate for the quiet model" \
        ".include $header" \
        ".include $netlist" \
        "vsupply vdd 0 {vdd}" \
        $sensor $plate_load $load $drive \
        ".control" \
        "set num_threads=1" \
        "let omega = 2 * pi * 1meg" \
        "ac lin 1 1meg 1meg" \
        "let preamp_ff = imag(i(v.xload.vprobe) / v(load_top)) / omega * 1e15" \
        "echo \"preamp_ff = \$&preamp_ff\"" \
        ".endc" \
        ".end"] "\n"]
}

proc model::preamp_job {run_dir header netlist root} {
    set folder [file join $run_dir preamp]
    file mkdir $folder
    set deck [file join $folder preamp.sp]
    write_text $deck [preamp_deck $header $netlist $root]
    return [list preamp $folder $deck [file join $folder preamp.log]]
}

# the preamplifier's load on the top plate from its deck, in fF
proc model::read_preamp {log} {
    if {[catch {read_figures [read_text $log] preamp_ff} figures]} {
        error "preamplifier load: $figures, see $log"
    }
    set load [dict get $figures preamp_ff]
    if {!($load > 0.0 && $load < 1000.0)} {
        error [format "the preamplifier loads the top plate with %.2f fF, see %s" $load $log]
    }
    return $load
}

proc model::read_noise {log} {
    variable noise_names
    if {[catch {
        set figures [read_figures [read_text $log] $noise_names]
        noise_parameters $figures
    } message]} {
        error "noise: $message, see $log"
    }
    return $figures
}

# the model's parameters without noise, from the weights, the trip point, the preamplifier's
# load in fF and the hold .ac
proc model::quiet_parameters {weights offset_mv preamp_ff hold_log} {
    set quiet [parameters $weights $offset_mv]
    dict set quiet preamp_ff $preamp_ff
    return [dict merge $quiet [read_hold $hold_log $preamp_ff]]
}

# The model's parameters from the block runs of one corner: the weights, the trip point, the
# noise deck and the hold .ac. Returns the parameters without noise and with it.
proc model::channel_parameters {weights offset_mv noise_log hold_log root} {
    set noise [read_noise $noise_log]
    set preamp_ff [preamp_load $noise $weights [read_text [file join $root benches noise.sp]]]
    set quiet [quiet_parameters $weights $offset_mv $preamp_ff $hold_log]
    return [list $quiet [dict merge $quiet [noise_parameters $noise]] $noise]
}

proc model::write_parameters {path parameters} {
    set lines {}
    dict for {name value} $parameters {
        lappend lines [format "%s = %.9g" $name $value]
    }
    write_text $path "[join $lines \n]\n"
}

# Trip point of preamp and latch at the top plate, from one transient. After the release
# and store of a frame, the top plate is stepped through a small capacitor, one level for
# each trial, with the channel's equalize and strobe timing. Each level is read just before
# its strobe against the top plate's level just before store opened, so the figure holds
# the stored offset and the residual injection. The levels are a bisection: once the strobe
# falls, the latch still holds its decision, and a behavioural integrator moves the level
# against it by half the last step, as a successive approximation does.
proc model::trip_deck {header netlist top_ff} {
    variable sensor_top_ff
    variable inject_ff
    variable trip_range_mv
    variable trip_trials

    # top mV for each volt at the injection source, to place the levels; the levels are
    # measured, so this need not be exact
    set sensor_ff 1000.0
    set gain_mv [expr {1000.0 * $inject_ff / ($sensor_ff + $sensor_top_ff + $top_ff + $inject_ff)}]

    # The deck starts asleep and sleep falls at 0.5 us, 1.0 us before reset opens as in a
    # frame, so the offset is that of a preamplifier that has just woken. Every later time
    # is offset by the 1.0 us of the wake.
    set wake 1000

    # Each step is a pulse of 8 ns of area from 2 ns after its strobe falls, into 1 nF, so
    # the level in mV moves by the pulse's height.
    set points {0 0}
    for {set trial 0} {$trial < $trip_trials - 1} {incr trial} {
        set start [expr {$wake + 2002 + 500 * $trial}]
        set step [format %.6g [expr {$trip_range_mv / (2 << $trial)}]]
        lappend points ${start}n 0 [expr {$start + 2}]n $step [expr {$start + 8}]n $step [expr {$start + 10}]n 0
    }
    set bisection [list \
        "vstep step 0 pwl([join $points { }])" \
        "bbisect 0 level i = -0.125 * v(step) * tanh(20 * (v(decision) - {vdd / 2}))" \
        "clevel level 0 1n" \
        "rlevel level 0 1t" \
        [format "binject inject_source 0 v = v(level) / %.6f" $gain_mv]]
    set stop [expr {$wake + 1500 + $trip_trials * 500}]

    # A failed meas keeps an earlier value, so each one starts from a level that
    # trip_point refuses.
    return [join [list \
        "trip point of preamp and latch at the top plate, bisection in $trip_trials trials" \
        ".include $header" \
        ".include $netlist" \
        ".options klu" \
        "vsupply vdd 0 {vdd}" \
        "vground vss 0 0" \
        "vreference ref_source 0 {vref}" \
        "rreference ref_source ref_pin 10" \
        "cdecouple ref_pin 0 100n" \
        "rref_pin ref_pin vref 1" \
        "ibias vdd ibias 5u" \
        "xarray vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vss vss vdd reset top hold sense_bot vref vdd vss balance_array" \
        "xbias ibias vss sleep vbn vbp vcasp vdd vss bias_mirror" \
        "xpreamp top hold latp latn eq decided store vref vbn vbp vcasp vdd vss preamp" \
        "xlatch latp latn strobe decision decided vdd vss strongarm_latch" \
        "cdecision decision 0 20f" \
        "cdecided decided 0 5f" \
        "rsense_top top sensor_top 200" \
        "csense sensor_top sensor_bottom ${sensor_ff}f" \
        "rsense_bottom sensor_bottom sense_bot 200" \
        "csense_top sensor_top 0 ${sensor_top_ff}f" \
        "csense_bottom sensor_bottom 0 300f" \
        {*}$bisection \
        "rinject inject_source inject_plate 1k" \
        "cinject inject_plate top ${inject_ff}f" \
        "vsleep sleep_source 0 pwl(0 {vdd} 500n {vdd} 502n 0)" \
        "vreset reset_source 0 pwl(0 {vdd} [expr {$wake + 500}]n {vdd} [expr {$wake + 502}]n 0)" \
        "vstore store_source 0 pwl(0 {vdd} [expr {$wake + 750}]n {vdd} [expr {$wake + 752}]n 0)" \
        "veq eq_source 0 pwl(0 {vdd} [expr {$wake + 500}]n {vdd} [expr {$wake + 502}]n 0 [expr {$wake + 1250}]n 0 [expr {$wake + 1252}]n {vdd} [expr {$wake + 1500}]n {vdd} [expr {$wake + 1502}]n 0)" \
        "vstrobe strobe_source 0 pulse(0 {vdd} [expr {$wake + 1750}]n 2n 2n 248n 500n)" \
        "rsleep sleep_source sleep_in 50" \
        "rreset reset_source reset_in 50" \
        "rstore store_source store_in 50" \
        "req eq_source eq_in 50" \
        "rstrobe strobe_source strobe_in 50" \
        "xbuf_sleep sleep_in vss vss vdd vdd sleep sky130_fd_sc_hd__buf_2" \
        "xbuf_reset reset_in vss vss vdd vdd reset sky130_fd_sc_hd__buf_2" \
        "xbuf_store store_in vss vss vdd vdd store sky130_fd_sc_hd__buf_2" \
        "xbuf_eq eq_in vss vss vdd vdd eq sky130_fd_sc_hd__buf_2" \
        "xbuf_strobe strobe_in vss vss vdd vdd strobe sky130_fd_sc_hd__buf_2" \
        ".control" \
        "set num_threads=1" \
        "save top decision" \
        "tran 20n ${stop}n" \
        "meas tran stored find v(top) at=[expr {$wake + 745}]n" \
        "let trial = 0" \
        "while trial < $trip_trials" \
        "  let top_time = [expr {$wake + 1745}]n + trial * 500n" \
        "  let decision_time = [expr {$wake + 1980}]n + trial * 500n" \
        "  let top_level = -10" \
        "  let decision_level = 0.9" \
        "  meas tran top_level find v(top) at=\$&top_time" \
        "  meas tran decision_level find v(decision) at=\$&decision_time" \
        "  let top_mv = (top_level - stored) * 1e3" \
        "  echo trial \$&trial \$&top_mv \$&decision_level" \
        "  let trial = trial + 1" \
        "end" \
        ".endc" \
        ".end"] "\n"]
}

# "trial N top_mv decision_volts" lines, in order
proc model::read_trials {text} {
    set trials {}
    foreach line [split $text "\n"] {
        if {![regexp {^trial\s+(.*)$} $line -> fields]} continue
        if {[llength $fields] != 3} {
            error "trial line '$line' is not 'trial N top_mv decision'"
        }
        lassign $fields index top decision
        if {$index != [llength $trials]} {
            error "trial $index out of order"
        }
        foreach value [list $top $decision] {
            if {![string is double -strict $value]} {
                error "trial $index: '$value' is not a number"
            }
        }
        lappend trials [list $top $decision]
    }
    if {[llength $trials] == 0} {
        error "no trial lines"
    }
    return $trials
}

# Midpoint between the highest top level decided low and the lowest decided high. The
# levels must rise, and the decisions be all low and then all high.
proc model::trip_point {trials vdd} {
    set last_low {}
    set first_high {}
    set previous {}
    foreach trial $trials {
        lassign $trial top decision
        if {abs($top) > 5.0} {
            error "top level $top mV is outside the search range"
        }
        if {$previous ne "" && $top <= $previous} {
            error "top levels do not rise ($previous then $top mV)"
        }
        set previous $top
        if {$decision > 0.8 * $vdd} {
            if {$first_high eq ""} {set first_high $top}
        } elseif {$decision < 0.2 * $vdd} {
            if {$first_high ne ""} {
                error "decided low at $top mV above a high decision at $first_high mV"
            }
            set last_low $top
        } else {
            error "decision at $decision V is neither low nor high (vdd $vdd V)"
        }
    }
    if {$last_low eq "" || $first_high eq ""} {
        error "the trip point is outside the search range"
    }
    return [expr {($last_low + $first_high) / 2.0}]
}

proc model::trip_job {run_dir header netlist top_ff} {
    set folder [file join $run_dir trip]
    file mkdir $folder
    set deck [file join $folder trip.sp]
    write_text $deck [trip_deck $header $netlist $top_ff]
    return [list trip $folder $deck [file join $folder trip.log]]
}

# the trials of a bisection, in the order of their levels
proc model::read_trip {log vdd} {
    if {[catch {trip_point [lsort -real -index 0 [read_trials [read_text $log]]] $vdd} trip]} {
        error "trip point: $trip, see $log"
    }
    return $trip
}

proc model::trip {run_dir header netlist top_ff vdd} {
    set job [trip_job $run_dir $header $netlist $top_ff]
    set seconds [simulate {*}$job]
    set log [lindex $job 3]
    return [list [read_trip $log $vdd] $seconds]
}

# Code of the charge equation, floor((Cs - Cref) / LSB) with the real bit weights: the
# search over the weights in fF of a parameter dict, with no offset.
proc model::charge_code {parameters cs} {
    set charge [expr {$cs + [dict get $parameters sense_ff] - [dict get $parameters cref_ff]}]
    set code 0
    for {set bit 9} {$bit >= 0} {incr bit -1} {
        set weight [dict get $parameters bit${bit}_ff]
        if {![string is double -strict $weight] || !($weight > 0.0 && $weight < 1e6)} {
            error "bit $bit weighs '$weight' fF"
        }
        if {$charge >= $weight} {
            set charge [expr {$charge - $weight}]
            incr code [expr {1 << $bit}]
        }
    }
    return $code
}

# compiles the model with a testbench and the logic, whose clock gate is the kit's cell
# simulated from the kit's functional model
proc model::compile {run_dir root {bench model_bench}} {
    global env
    set image [file join $run_dir $bench.vvp]
    set models [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
    set sources [list [file join $root model $bench.sv] [file join $root model ticsense_model.sv] \
        [file join $root rtl sar_control.sv] [file join $root rtl decimator.sv] \
        [file join $models primitives.v] [file join $models sky130_fd_sc_hd.v]]
    if {[catch {exec iverilog -g2012 -Wall -DFUNCTIONAL -DUNIT_DELAY=#1 -o $image -s $bench \
            {*}$sources 2>@1} message]} {
        error "iverilog failed: $message"
    }
    return $image
}

# runs the compiled model; a $fatal or a missing $finish fails
proc model::run {image arguments} {
    if {[catch {exec vvp -n $image {*}$arguments 2>@1} output]} {
        error "the model failed: $output"
    }
    if {![string match "*\$finish called*" $output] || [string match "*FATAL*" $output]} {
        error "the model did not finish: $output"
    }
    return $output
}

# raw codes of "code N fF CODE" lines, in order; count of them expected
proc model::read_codes {text count} {
    set codes {}
    foreach line [split $text "\n"] {
        if {![regexp {^code\s+(.*)$} $line -> fields]} continue
        if {[llength $fields] != 3} {
            error "code line '$line' is not 'code N fF CODE'"
        }
        lassign $fields index sensor code
        if {$index != [llength $codes]} {
            error "code $index out of order"
        }
        if {![string is integer -strict $code] || $code < 0 || $code > 1023} {
            error "'$code' is not a 10-bit code"
        }
        lappend codes $code
    }
    if {[llength $codes] != $count} {
        error "expected $count codes, got [llength $codes]"
    }
    return $codes
}

# one frame for each sensor value, by plusargs
proc model::convert {image parameters_path sensors {extra {}}} {
    set arguments [list +model_parameters=$parameters_path {*}$extra]
    set index 0
    foreach sensor $sensors {
        lappend arguments +sensor$index=$sensor
        incr index
    }
    return [read_codes [run $image $arguments] [llength $sensors]]
}

# model code less transistor code at each sensor value
proc model::code_differences {model_codes transistor_codes} {
    if {[llength $model_codes] != [llength $transistor_codes]} {
        error "[llength $model_codes] model codes but [llength $transistor_codes] transistor codes"
    }
    set differences {}
    foreach model $model_codes transistor $transistor_codes {
        lappend differences [expr {$model - $transistor}]
    }
    return $differences
}

# sensor values that code 0 and 1023 with room to spare
proc model::sweep_range {parameters} {
    set full_scale 0.0
    for {set bit 0} {$bit < 10} {incr bit} {
        set full_scale [expr {$full_scale + [dict get $parameters bit${bit}_ff]}]
    }
    set cref [dict get $parameters cref_ff]
    set sense [dict get $parameters sense_ff]
    return [list [expr {$cref - $sense - 10.0}] [expr {$cref - $sense + $full_scale + 10.0}]]
}

# sensor value of each code transition, codes 1 to 1023
proc model::read_transitions {text} {
    set transitions {}
    foreach line [split $text "\n"] {
        if {![regexp {^transition\s+(.*)$} $line -> fields]} continue
        if {[llength $fields] != 2} {
            error "transition line '$line' is not 'transition CODE fF'"
        }
        lassign $fields code sensor
        if {$code != [llength $transitions] + 1} {
            error "transition $code out of order"
        }
        if {![string is double -strict $sensor]} {
            error "transition $code: '$sensor' is not a capacitance"
        }
        lappend transitions $sensor
    }
    if {[llength $transitions] != 1023} {
        error "expected 1023 transitions, got [llength $transitions]"
    }
    return $transitions
}

# INL of each code from 1 to N, in LSB, against the line through the first and last
# transitions; the LSB is the mean code width between them
proc model::inl_profile {transitions} {
    if {[llength $transitions] < 3} {
        error "too few transitions for an INL"
    }
    set first [lindex $transitions 0]
    set last [lindex $transitions end]
    set lsb [expr {($last - $first) / double([llength $transitions] - 1)}]
    if {$lsb <= 0} {
        error "the transitions do not rise"
    }
    set profile {}
    set previous $first
    set step 0
    foreach transition $transitions {
        if {$transition < $previous} {
            error "transition $step falls below the one before"
        }
        lappend profile [expr {($transition - $first) / $lsb - $step}]
        set previous $transition
        incr step
    }
    return $profile
}

# "near N fF CODE LOWER UPPER" lines, in order: the transitions into the code and into the
# next one, "none" at either end of the range
proc model::read_nearest {text count} {
    set nearest {}
    foreach line [split $text "\n"] {
        if {![regexp {^near\s+(.*)$} $line -> fields]} continue
        if {[llength $fields] != 5} {
            error "near line '$line' is not 'near N fF CODE LOWER UPPER'"
        }
        lassign $fields index sensor code lower upper
        if {$index != [llength $nearest]} {
            error "near $index out of order"
        }
        foreach value [list $sensor $lower $upper] {
            if {$value ne "none" && ![string is double -strict $value]} {
                error "near $index: '$value' is not a capacitance"
            }
        }
        if {$lower eq "none" && $upper eq "none"} {
            error "near $index has no transition on either side"
        }
        if {($lower ne "none" && $lower > $sensor) || ($upper ne "none" && $upper <= $sensor)} {
            error "near $index: $sensor fF is not between $lower and $upper fF"
        }
        lappend nearest [list $sensor $lower $upper]
    }
    if {[llength $nearest] != $count} {
        error "expected $count near lines, got [llength $nearest]"
    }
    return $nearest
}

# Signed distance of a sensor value from its nearest code transition, in LSB: positive
# above the transition into its own code, negative below the one into the next code.
proc model::transition_distance {nearest lsb_ff} {
    if {!($lsb_ff > 0.0)} {
        error "the LSB is $lsb_ff fF"
    }
    lassign $nearest sensor lower upper
    if {$upper eq "none" || ($lower ne "none" && $sensor - $lower <= $upper - $sensor)} {
        return [expr {($sensor - $lower) / $lsb_ff}]
    }
    return [expr {($sensor - $upper) / $lsb_ff}]
}

proc model::transition_distances {image parameters_path sensors lsb_ff} {
    set arguments [list +model_parameters=$parameters_path +nearest]
    set index 0
    foreach sensor $sensors {
        lappend arguments +sensor$index=$sensor
        incr index
    }
    set distances {}
    foreach nearest [read_nearest [run $image $arguments] [llength $sensors]] {
        lappend distances [transition_distance $nearest $lsb_ff]
    }
    return $distances
}
