# headroom: vdd - vring at (15,63) and the frequency there
source [file join [file dirname [info script]] common.tcl]

set raw [run_raw headroom]
set vdd $env(SIGNOFF_VDD)
set time [meas::vector $raw time]
set from 12e-9
set to [lindex $time end]
set ring [meas::average $time [meas::vector $raw v(xdut.vring)] $from $to]
puts [format "vring_v = %.4f" $ring]
puts [format "headroom_v = %.4f" [expr {$vdd - $ring}]]

puts [format "f_highest_ghz = %.6f" [expr {[settled_frequency $raw $from 13] / 1e9}]]
