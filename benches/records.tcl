namespace eval records {}

# replaces the lines between ".. begin NAME" and ".. end NAME"
proc records::replace_section {text name lines} {
    set begin [string first "\n.. begin $name" $text]
    set end [string first "\n.. end $name" $text]
    if {$begin < 0 || $end < $begin} {
        error "no '.. begin $name' and '.. end $name' markers"
    }
    set keep [string first "\n" $text [expr {$begin + 1}]]
    return "[string range $text 0 $keep][join $lines "\n"]\n[string range $text [expr {$end + 1}] end]"
}

# the "row NAME, STATUS: VALUE UNIT (LIMIT) at WHERE" lines that signoff sim prints
proc records::read_rows {text} {
    set rows {}
    foreach line [split $text "\n"] {
        if {![string match "row *" $line]} continue
        if {![regexp {^row (\S+), ([^:]+): (\S+) (\S*) ?\(([^)]*)\) at (.*)$} $line -> \
                name status value unit limit where]} {
            error "unreadable row line '$line'"
        }
        if {![string is double -strict $value]} {
            error "row $name has no number: '$value'"
        }
        lappend rows [dict create name $name status $status value $value unit $unit \
            limit $limit where [string trim $where]]
    }
    if {[llength $rows] == 0} {
        error "no row line in the output"
    }
    return $rows
}

# values.csv of a signoff sim run: dict of row name to a list of {where value netlist}
proc records::read_values {text} {
    package require csv
    set lines [split [string trim $text] "\n"]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "not a values table: '[lindex $lines 0]'"
    }
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "values line '$line' has [llength $fields] fields"
        }
        lassign $fields name where value unit netlist
        if {![string is double -strict $value]} {
            error "row $name at $where has no number: '$value'"
        }
        dict lappend values $name [list $where $value $netlist]
    }
    return $values
}

# the commit that a recorded run describes, marked when its sources differ from it
proc records::commit {} {
    set commit [string trim [exec git rev-parse --short HEAD]]
    set changed [string trim [exec git status --porcelain -- spice xschem benches rtl layout signoff]]
    return [expr {$changed eq "" ? $commit : "$commit with uncommitted changes"}]
}

# rewrites the named section of a document in place
proc records::update_document {path name lines} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set text [replace_section $text $name $lines]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}
