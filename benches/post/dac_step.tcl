# dac_step: the coarse bit 3 step's kick on the DAC current and on the first calibration window
source [file join [file dirname [info script]] common.tcl]

# calibration window: 2048 cycles of 37.5 MHz, and the count at 2.440 GHz
set window [expr {2048 / 37.5e6}]
set count 8328.5

set settled [lindex [meas::vector [run_raw dac_step_op] i(vhold)] 0]
set raw [run_raw dac_step]
set time [meas::vector $raw time]
set current [meas::vector $raw i(vhold)]
set step [lindex [meas::crossings $time [meas::vector $raw coarse3] [expr {$env(SIGNOFF_VDD) / 2.0}] -rise] 0]
set end [expr {$step + $window}]
if {[lindex $time end] < $end} {
    error "the record ends before the first window does"
}
puts [format "current_before_ua = %.4f" [expr {[meas::value_at $time $current [expr {$step * 0.9}]] * 1e6}]]
puts [format "current_settled_ua = %.4f" [expr {$settled * 1e6}]]

# The output frequency is taken as proportional to the DAC current, so the
# fractional current error is the fractional frequency error.
set error [lmap value $current {expr {$value / $settled - 1}}]

# integral of the error from one time to another, trapezoids
proc area {time error from to} {
    set sum 0.0
    foreach t0 [lrange $time 0 end-1] t1 [lrange $time 1 end] e0 [lrange $error 0 end-1] e1 [lrange $error 1 end] {
        if {$t1 <= $from || $t0 >= $to} continue
        set a [expr {max($t0, $from)}]
        set b [expr {min($t1, $to)}]
        set slope [expr {($e1 - $e0) / ($t1 - $t0)}]
        set sum [expr {$sum + ($e0 + $slope * (($a + $b) / 2 - $t0)) * ($b - $a)}]
    }
    return $sum
}

# The switching edge itself (gates, steer nodes, the 3 ns vring ramp) is over
# within about 10 ns. Its share is the step's own latency, the rest is the kick.
set quiet [expr {$step + 20e-9}]
set edge [area $time $error $step $quiet]
set kick [area $time $error $quiet $end]
set shift [expr {$count * ($edge + $kick) / $window}]
puts [format "window_count_shift_signed = %.4f" $shift]
puts [format "window_count_shift = %.4f" [expr {abs($shift)}]]
puts [format "edge_count_shift_signed = %.4f" [expr {$count * $edge / $window}]]

# kick size after the edge
set peak 0.0
set peak_time $quiet
foreach t $time e $error {
    if {$t >= $quiet && $t <= $end && abs($e) > abs($peak)} {
        set peak $e
        set peak_time $t
    }
}
puts [format "kick_peak_ppm = %.2f" [expr {$peak * 1e6}]]
puts [format "kick_peak_time_us = %.3f" [expr {($peak_time - $step) * 1e6}]]

# One exponential with the kick's peak and this time constant has the kick's
# area, so a frequency model built from the two gives the bench's count.
if {$peak == 0.0 || $kick / $peak <= 0} {
    error "the kick changes sign over the window, so one exponential does not describe it"
}
puts [format "kick_tau_us = %.3f" [expr {$kick / $peak * 1e6}]]
puts [format "error_window_end_ppm = %.3f" [expr {[meas::value_at $time $error $end] * 1e6}]]
