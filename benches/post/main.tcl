# main: output frequency and supply power once the bias has settled
source [file join [file dirname [info script]] common.tcl]

set raw [run_raw main]
set vdd $env(SIGNOFF_VDD)
set time [meas::vector $raw time]
set settle 12e-9
puts [format "f_out_ghz = %.6f" [expr {[settled_frequency $raw $settle 21 22e-9] / 1e9}]]

# the same record further from the ring's own start
puts [format "f_settled_ghz = %.6f" [expr {[settled_frequency $raw 22e-9 21] / 1e9}]]

set current [meas::vector $raw i(vsupply)]
puts [format "power_mw = %.4f" [expr {-[meas::average $time $current $settle [lindex $time end]] * $vdd * 1e3}]]
