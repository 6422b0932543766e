# startup: start time, the code step and the second enable
source [file join [file dirname [info script]] common.tcl]

set raw [run_raw startup]
set time [meas::vector $raw time]
set vdd $env(SIGNOFF_VDD)
set diffs [ring_diffs $raw]

# enables, from the 50% crossings of en
set enable [meas::vector $raw en]
set first [lindex [meas::crossings $time $enable [expr {$vdd / 2}] -rise] 0]
set second [lindex [meas::crossings $time $enable [expr {$vdd / 2}] -rise -after 45e-9] 0]
# A ring that never starts within the record is given the rest of the record,
# a lower bound of its start time, so the row fails instead of going unmeasured.
proc start_ns {time diffs enable args} {
    try {
        return [expr {[meas::startup $time $diffs $enable {*}$args] * 1e9}]
    } trap {MEAS NOSTART} {} {
        return [expr {([lindex $time end] - $enable) * 1e9}]
    }
}
puts [format "startup_ns = %.4f" [start_ns $time $diffs $first]]

# Across both code steps (25 and 31 ns) the ring must keep good periods:
# seven in a row from 24 ns cover both steps at the slowest corner.
puts [format "step_gap_ns = %.4f" [start_ns $time $diffs 24e-9 -periods 7]]
puts [format "restart_ns = %.4f" [start_ns $time $diffs $second]]
