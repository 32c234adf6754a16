set here [file dirname [file normalize [info script]]]
set totals [dict create passed 0 failed 0]
set failures {}

foreach file [lsort [glob -directory $here *.test]] {
    set name [file tail $file]
    puts "== $name"
    flush stdout
    set channel [open |[list [info nameofexecutable] $file -verbose bes 2>@1] r]
    set output [read $channel]
    set crashed [catch {close $channel} message]
    puts -nonewline $output

    # one total per file; a file without it counts as one failure
    set counts [regexp -all -inline -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+\w+\s+(\d+)\s+Failed\s+(\d+)\s*$} $output]
    if {[llength $counts] != 5} {
        if {$crashed} {
            set reason [lindex [split [string trim $message] \n] 0]
        } else {
            set reason "no tcltest total"
        }
        lappend failures "$name ($reason)"
        dict incr totals failed
        continue
    }
    lassign $counts -> total passed not_run failed
    dict incr totals passed $passed
    dict incr totals failed [expr {$failed + $not_run}]
    foreach {line test} [regexp -all -inline -line {^==== (\S+) FAILED$} $output] {
        lappend failures "$name $test"
    }
    foreach {line test} [regexp -all -inline -line {^\+\+\+\+ (\S+) [A-Z]+:} $output] {
        lappend failures "$name $test (not run)"
    }
    if {$crashed} {
        lappend failures "$name (exit: [lindex [split [string trim $message] \n] 0])"
        dict incr totals failed
    }
}

puts ""
foreach failure $failures {
    puts "failed: $failure"
}
puts "[dict get $totals passed] passed, [dict get $totals failed] failed"
exit [expr {[dict get $totals failed] > 0}]
