# Runs every tests/*.test in its own tclsh

set here [file dirname [file normalize [info script]]]
set totals {passed 0 failed 0 skipped 0}
set broken {}

foreach suite [lsort [glob -directory $here *.test]] {
    set name [file tail $suite]
    set pipe [open |[list [info nameofexecutable] $suite {*}$argv 2>@1] r]
    set output [read $pipe]
    set status [catch {close $pipe} message]
    puts -nonewline $output

    if {![regexp -line {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
            $output -> total passed skipped failed]} {
        lappend broken "$name did not finish: [lindex [split [string trim $message] \n] 0]"
        dict incr totals failed
        continue
    }
    if {$status} {
        lappend broken "$name exited with an error: [lindex [split [string trim $message] \n] 0]"
        dict incr totals failed
    }
    dict incr totals passed $passed
    dict incr totals failed $failed
    dict incr totals skipped $skipped
}

# summary
puts ""
foreach line $broken {
    puts $line
}
dict with totals {
    set summary "$passed passed, $failed failed"
    if {$skipped} {
        append summary ", $skipped skipped"
    }
}
puts $summary
exit [expr {[dict get $totals failed] > 0}]
