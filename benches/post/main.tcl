# main: output frequency and supply power over the settled part of the run
source [file join [file dirname [info script]] common.tcl]

set raw [run_raw main]
set vdd $env(SIGNOFF_VDD)
set time [meas::vector $raw time]
set settle 26e-9
puts [format "f_out_ghz = %.6f" [expr {[output_frequency $raw $settle 24] / 1e9}]]

# idle current before enable, active power after settling
set current [meas::vector $raw i(vsupply)]
puts [format "idle_ua = %.3f" [expr {-[meas::average $time $current 9e-9 9.9e-9] * 1e6}]]
puts [format "power_mw = %.4f" [expr {-[meas::average $time $current $settle [lindex $time end]] * $vdd * 1e3}]]
