# Datasheet plots from a signoff run of signoff/ticsense.toml, drawn by gnuplot:
#   tclsh doc/plots/plots.tcl [RUN_FOLDER] [PLOT_FOLDER]
# RUN_FOLDER defaults to build/signoff/ticsense, PLOT_FOLDER to doc/plots.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches measure.tcl]
source [file join $root benches model.tcl]

set run [file normalize [expr {[llength $argv] > 0 ? [lindex $argv 0] : "build/signoff/ticsense"}]]
set plots [file normalize [expr {[llength $argv] > 1 ? [lindex $argv 1] : "doc/plots"}]]
set work [file join $root build plots]
file mkdir $work $plots
set corners {tt ss ff}

proc read_text {path} {
    if {![file isfile $path]} {
        error "plots: $path is missing"
    }
    return [model::read_text $path]
}

# the "name = number" lines of a bench's output
proc read_figures {path} {
    set figures [dict create]
    foreach line [split [read_text $path] "\n"] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]
                && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc figure {figures name path} {
    if {![dict exists $figures $name]} {
        error "plots: no $name in $path"
    }
    return [dict get $figures $name]
}

set cases [measure::read_cases [file join $root tests cases conversion.cases]]
set trims [dict get $cases trims]
set tests [dict get $cases tests]

# raw codes of the transistors and of the model, and the trimmed error, at each corner
foreach corner $corners {
    set log [file join $run spec conversion $corner command.log]
    set figures [read_figures $log]
    set codes {}
    set model {}
    set index 0
    foreach cs $trims {
        lappend codes [figure $figures trim_code_$index $log]
        lappend model [figure $figures model_trim_code_$index $log]
        incr index
    }
    set index 0
    foreach cs $tests {
        lappend codes [figure $figures raw_code_$index $log]
        lappend model [figure $figures model_raw_code_$index $log]
        incr index
    }
    set lines {}
    foreach cs [concat $trims $tests] code $codes model_code $model {
        lappend lines "$cs $code $model_code"
    }
    model::write_text [file join $work codes_$corner.dat] "[join [lsort -real -index 0 $lines] \n]\n"

    lassign $trims cs_low cs_high
    set trim [measure::trim $cs_low [lindex $codes 0] $cs_high [lindex $codes 1]]
    set errors [measure::code_errors $trim $tests [lrange $codes 2 end]]
    set lines {}
    foreach cs $tests error $errors {
        lappend lines [format "%s %.4f" $cs $error]
    }
    model::write_text [file join $work errors_$corner.dat] "[join $lines \n]\n"
}

# the rows of a wrdata file, which pairs each vector with its time, the time once for each row
proc read_wave {path vectors} {
    set rows {}
    foreach line [split [read_text $path] "\n"] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {[llength $fields] != 2 * $vectors || ![string is double -strict [lindex $fields 1]]} {
            error "plots: unreadable line '$line' in $path"
        }
        set row [list [lindex $fields 0]]
        foreach {- value} $fields {
            lappend row $value
        }
        lappend rows $row
    }
    return $rows
}

proc write_frame {path lines wave} {
    if {[llength $lines] < 100} {
        error "plots: $wave holds too little of the second frame"
    }
    model::write_text $path "[join $lines \n]\n"
}

# one test-mode conversion at the slow corner (1.62 V, -40 C)
set wave [file join $run spec testmode ss conversion_wave.txt]
set lines {}
foreach row [read_wave $wave 4] {
    lassign $row time top decision strobe sleep
    if {$time < 20.5e-6} continue
    lappend lines [format "%.4f %.3f %.3f %.3f %.3f" [expr {$time * 1e6}] \
        [expr {($top - 1.0) * 1000}] $decision $strobe $sleep]
}
write_frame [file join $work conversion.dat] $lines $wave

# vdd current over the second frame at tt, which wakes from a sleep, against the frame's cycles
set wave [file join $run spec power tt supply_wave.txt]
set lines {}
foreach row [read_wave $wave 3] {
    lassign $row time supply sleep ibias
    if {$time < 20.75e-6 || $time > 40.75e-6} continue
    lappend lines [format "%.3f %.3f %.3f %.4f" [expr {($time - 20.75e-6) / 0.5e-6}] $supply $sleep $ibias]
}
write_frame [file join $work supply.dat] $lines $wave

# worst rms of result over the eight sensor values at each osr, on the model at tt
set log [file join $run spec decimation tt command.log]
set figures [read_figures $log]
set lines {}
for {set osr 0} {$osr <= 6} {incr osr} {
    lappend lines [format "%d %s %s" $osr [figure $figures noise_ff_osr$osr $log] \
        [figure $figures error_lsb_osr$osr $log]]
}
model::write_text [file join $work decimation.dat] "[join $lines \n]\n"

set style {
set terminal pngcairo size 640,420 font "sans,10"
set grid
set key top left
}
set script [join [list $style \
    "set output '[file join $plots code_vs_sensor.png]'" \
    "set xlabel 'sensor capacitance (fF)'" \
    "set ylabel 'raw code'" \
    "set yrange \[0:1023\]" \
    "corners = 'tt ss ff'" \
    "plot for \[i=1:3\] '$work/codes_'.word(corners,i).'.dat' using 1:2 with points pt 7 ps 0.8 lc i title word(corners,i).' transistors', \\" \
    "     for \[i=1:3\] '$work/codes_'.word(corners,i).'.dat' using 1:3 with lines dt 2 lc i title word(corners,i).' model'" \
    "unset yrange" \
    "set output '[file join $plots code_error.png]'" \
    "set ylabel 'code error after trim (LSB)'" \
    "set yrange \[-3:3\]" \
    "plot for \[corner in 'tt ss ff'\] '$work/errors_'.corner.'.dat' using 1:2 with linespoints pt 7 title corner, \\" \
    "     2 dt 3 lc 'black' title 'limit at tt', -2 dt 3 lc 'black' notitle" \
    "unset yrange" \
    "set terminal pngcairo size 640,520 font 'sans,10'" \
    "set output '[file join $plots conversion.png]'" \
    "set multiplot layout 2,1" \
    "set xlabel ''" \
    "set ylabel 'top plate - vref (mV)'" \
    "plot '$work/conversion.dat' using 1:2 with lines title 'top plate'" \
    "set xlabel 'time (us)'" \
    "set ylabel 'volts'" \
    "plot '$work/conversion.dat' using 1:3 with lines title 'decision', '' using 1:4 with lines title 'strobe', '' using 1:5 with lines dt 2 title 'sleep'" \
    "unset multiplot" \
    "set terminal pngcairo size 640,420 font 'sans,10'" \
    "set termoption noenhanced" \
    "set output '[file join $plots decimated_noise.png]'" \
    "set xlabel 'osr (2^osr codes averaged)'" \
    "set ylabel 'worst rms of result (fF)'" \
    "set logscale y" \
    "set xrange \[-0.3:6.3\]" \
    "set key top right" \
    "plot '$work/decimation.dat' using 1:2 with linespoints pt 7 title 'model at tt, worst of 8 sensor values', \\" \
    "     0.1 dt 3 lc 'black' title 'decimated_noise limit at osr 6'" \
    "unset logscale y" \
    "unset xrange" \
    "set terminal pngcairo size 640,520 font 'sans,10'" \
    "set output '[file join $plots supply_current.png]'" \
    "set multiplot layout 2,1" \
    "set xlabel ''" \
    "set xrange \[0:40\]" \
    "set ylabel 'vdd current (uA)'" \
    "set yrange \[-50:250\]" \
    "plot '$work/supply.dat' using 1:2 with lines title 'vdd current'" \
    "set xlabel 'cycle of the frame'" \
    "set ylabel 'volts'" \
    "set yrange \[-0.2:2.0\]" \
    "plot '$work/supply.dat' using 1:3 with lines title 'sleep', '' using 1:4 with lines title 'ibias pin'" \
    "unset multiplot"] "\n"]
model::write_text [file join $work plots.gp] $script
exec gnuplot [file join $work plots.gp]
puts "plots: wrote code_vs_sensor.png, code_error.png, conversion.png, decimated_noise.png and supply_current.png in $plots"
