# powerup: time constant of the bias filter after the supply ramp, and the
# start-up of the ring from that state
source [file join [file dirname [info script]] common.tcl]

set raw [run_raw powerup]
set time [meas::vector $raw time]
set vdd $env(SIGNOFF_VDD)

# Three equally spaced samples of vbp settling as one exponential give its
# time constant. They sit early, so the steps stay well above the solver's
# tolerance.
set bias [meas::vector $raw v(xdut.vbp)]
lassign [lmap t {40e-6 70e-6 100e-6} {meas::value_at $time $bias $t}] first second third
set early [expr {$first - $second}]
set late [expr {$second - $third}]
if {$early * $late <= 0 || abs($late) >= abs($early)} {
    error [format "vbp does not settle as one exponential: steps %.3g and %.3g V" $early $late]
}
set tau [expr {30e-6 / log($early / $late)}]
puts [format "bias_tau_us = %.3f" [expr {$tau * 1e6}]]

# what is left of the settling when en rises, from the same exponential
set ratio [expr {exp(-30e-6 / $tau)}]
set enable [lindex [meas::crossings $time [meas::vector $raw en] [expr {$vdd / 2}] -rise] 0]
set left [expr {$late * $ratio / (1 - $ratio) * exp(-($enable - 100e-6) / $tau)}]
puts [format "vbp_left_mv = %.5f" [expr {abs($left) * 1e3}]]

# the chip's own start, timed as in the startup bench
set diffs [ring_diffs $raw]
puts [format "startup_ns = %.4f" [expr {[meas::startup $time $diffs $enable] * 1e9}]]
