# The whole conversion over 8 fixed-seed mismatch samples at tt, transistors and MIM units,
# run by signoff sim outside sign-off. The table replaces the lines between the mismatch
# markers of doc/crossings.rst.

source [file join [file dirname [info script]] records.tcl]

set root [pwd]
set out [file join $root build mismatch]
# each sample runs its conversions on three workers of its own
set jobs [expr {[info exists env(MISMATCH_JOBS)] ? $env(MISMATCH_JOBS) : 2}]

set command [list signoff sim benches/mismatch.toml mim_units conversion --corner tt \
    --samples 8 -j $jobs --out $out]
# signoff sim also exits non-zero for rows of this bench that have no figure yet (the model's),
# so the run is judged by the figures below, which must all be there
set status [catch {exec {*}$command 2>@1} printed]
puts $printed

set handle [open [file join $out spec values.csv] r]
set values [records::read_values [read $handle]]
close $handle

foreach name {code_error_mismatch mim_units_differ} {
    if {![dict exists $values $name]} {
        error "no $name figures in [file join $out spec values.csv]"
    }
    foreach entry [dict get $values $name] {
        lassign $entry where value netlist
        if {![regexp {sample (\d+)$} $where -> sample]} continue
        set figure($name,$sample) $value
        if {$name eq "code_error_mismatch"} {set kind($sample) $netlist}
    }
}

set table {}
lappend table ".. list-table::" "   :header-rows: 1" "" "   * - sample" \
    "     - code error (LSB)" "     - spread of 8 MIM units (ppm)" "     - array"
set worst 0.0
set worst_sample ""
set misses 0
for {set sample 1} {$sample <= 8} {incr sample} {
    foreach name {code_error_mismatch mim_units_differ} {
        if {![info exists figure($name,$sample)]} {
            error "sample $sample has no $name figure"
        }
    }
    set code_error $figure(code_error_mismatch,$sample)
    if {$code_error > 2} {incr misses}
    if {$worst_sample eq "" || $code_error > $worst} {
        set worst $code_error
        set worst_sample $sample
    }
    lappend table "   * - $sample" "     - $code_error" "     - $figure(mim_units_differ,$sample)" \
        "     - $kind($sample)"
}

set section [list "" "Run at commit [records::commit]. The worst code error is $worst LSB, in\
    sample $worst_sample, and $misses of 8 samples exceed 2 LSB." "" {*}$table ""]
records::update_document [file join $root doc crossings.rst] mismatch $section
puts [join $section "\n"]
