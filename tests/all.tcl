set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0

# Each file runs in its own tclsh, and a file that stops before its
# summary line counts as one failure.
foreach file [lsort [glob -nocomplain -directory $here *.test]] {
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        incr passed $pass
        incr failed $fail
        if {$status && $fail == 0} {
            puts "[file tail $file] exited abnormally"
            incr failed
        }
    } else {
        puts "[file tail $file] stopped before its summary"
        incr failed
    }
}

if {$passed + $failed == 0} {
    puts "no tests found in $here"
    incr failed
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
