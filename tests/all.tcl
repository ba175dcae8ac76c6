# each test file runs in its own interpreter, and the totals are summed
set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0

foreach file [lsort [glob -directory $here *.test]] {
    if {[catch {exec [info nameofexecutable] $file 2>@1} output]} {
        puts $output
        puts "$file did not run to the end"
        incr failed
        continue
    }
    puts $output
    if {![regexp {Passed\s+(\d+)\s+Skipped\s+\d+\s+Failed\s+(\d+)} $output -> ok bad]} {
        puts "no totals from $file"
        incr failed
        continue
    }
    incr passed $ok
    incr failed $bad
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
