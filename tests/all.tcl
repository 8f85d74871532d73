# Run every tcltest file under tests/ in its own tclsh. A file that stops with
# an error, prints no summary or runs no test counts as failed.
set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
foreach file [lsort [glob -directory $here *.test]] {
    set name [file tail $file]
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "$name: no test summary"
        incr failed
        continue
    }
    incr passed $pass
    incr failed $fail
    if {$status != 0 && $fail == 0} {
        puts "$name: ended with an error"
        incr failed
    }
    if {$total == 0} {
        puts "$name: ran no test"
        incr failed
    }
}
puts "tcltest: $passed passed, $failed failed"
exit [expr {$failed > 0}]
