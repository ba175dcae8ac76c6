# The temperature transfer from a signoff run of signoff/vbe_source.toml, drawn by gnuplot:
#   tclsh doc/plots/temperature.tcl [RUN_FOLDER] [PLOT_FOLDER]
# RUN_FOLDER defaults to build/signoff/vbe_source, PLOT_FOLDER to doc/plots.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches vbe_sweep.tcl]

set run [file normalize [expr {[llength $argv] > 0 ? [lindex $argv 0] : "build/signoff/vbe_source"}]]
set plots [file normalize [expr {[llength $argv] > 1 ? [lindex $argv 1] : "doc/plots"}]]
set work [file join $root build plots]
file mkdir $work $plots
set corners {tt ss ff}
set count [expr {($vbe_sweep::last_c - $vbe_sweep::first_c) / $vbe_sweep::step_c + 1}]

# the "temp vbe code" rows that the sweep bench writes beside its log
proc read_sweep_data {path count} {
    if {![file isfile $path]} {
        error "temperature: $path is missing"
    }
    set rows {}
    foreach line [split [model::read_text $path] "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {
            error "temperature: unreadable line '$line' in $path"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "temperature: unreadable line '$line' in $path"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] != $count} {
        error "temperature: [llength $rows] rows in $path, expected $count"
    }
    return $rows
}

foreach corner $corners {
    set path [file join $run spec sweep $corner code_t.txt]
    set lines {}
    foreach row [read_sweep_data $path $count] {
        lassign $row temp vbe code
        lappend lines "$temp $code"
    }
    model::write_text [file join $work temperature_$corner.dat] "[join $lines \n]\n"
}

set curve [vbe_sweep::read_curve $vbe_sweep::curve_path]
set script [join [list \
    "set terminal pngcairo size 640,420 font 'sans,10'" \
    "set termoption noenhanced" \
    "set grid" \
    "set key top right" \
    "set output '[file join $plots temperature.png]'" \
    "set xlabel 'temperature (C)'" \
    "set ylabel 'code_T'" \
    "set xrange \[$vbe_sweep::first_c:$vbe_sweep::last_c\]" \
    "set samples 126" \
    [format "curve(t) = %.8g + %.8g * (t - %d) + %.8g * (t - %d)**2" [dict get $curve c0] \
        [dict get $curve c1] $vbe_sweep::trim_c [dict get $curve c2] $vbe_sweep::trim_c] \
    "plot for \[corner in '$corners'\] '$work/temperature_'.corner.'.dat' using 1:2 with points pt 7 ps 0.7 title corner.' sweep', \\" \
    "     curve(x) with lines lc 'black' title 'typical second-order curve'"] "\n"]
model::write_text [file join $work temperature.gp] $script
exec gnuplot [file join $work temperature.gp]
puts "temperature: wrote temperature.png in $plots"
