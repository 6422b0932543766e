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

# the same code from a settled start, over whole ring periods
set settled [run_raw main_settled]
set time [meas::vector $settled time]
set frequency [meas::frequency $time [meas::vector $settled rf_out] [expr {$vdd / 2.0}] -after 12e-9 -min_edges 25 -group 4]
puts [format "f_settled_ghz = %.6f" [expr {$frequency / 1e9}]]
