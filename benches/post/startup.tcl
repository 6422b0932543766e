# startup: start time, the kicked pair at the DC point, the code step and the second enable
source [file join [file dirname [info script]] common.tcl]

set raw [run_raw startup]
set time [meas::vector $raw time]
set vdd $env(SIGNOFF_VDD)
set diffs {}
for {set k 0} {$k < 8} {incr k} {
    set p [meas::vector $raw v(xdut.xcore.p$k)]
    set n [meas::vector $raw v(xdut.xcore.p[expr {$k + 8}])]
    lappend diffs [lmap a $p b $n {expr {$a - $b}}]
}

# kicked pair at the DC point, as a share of vring
set ring [lindex [meas::vector $raw v(xdut.vring)] 0]
set pair [expr {[lindex [meas::vector $raw v(xdut.xcore.p8)] 0] - [lindex [meas::vector $raw v(xdut.xcore.p0)] 0]}]
puts [format "kick_pair_ratio = %.4f" [expr {$pair / $ring}]]

# enables, from the 50% crossings of en
set enable [meas::vector $raw en]
set first [lindex [meas::crossings $time $enable [expr {$vdd / 2}] -rise] 0]
set second [lindex [meas::crossings $time $enable [expr {$vdd / 2}] -rise -after 30e-9] 0]
puts [format "startup_ns = %.4f" [expr {[meas::startup $time $diffs $first] * 1e9}]]

# Across both code steps (16 and 22 ns) the ring must keep good periods:
# seven in a row from 15 ns cover both steps at the slowest corner.
puts [format "step_gap_ns = %.4f" [expr {[meas::startup $time $diffs 15e-9 -periods 7] * 1e9}]]
puts [format "restart_ns = %.4f" [expr {[meas::startup $time $diffs $second] * 1e9}]]
