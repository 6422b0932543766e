# headroom: vdd - vring at (15,63), DAC compliance and the frequency there
source [file join [file dirname [info script]] common.tcl]

set raw [run_raw headroom]
set vdd $env(SIGNOFF_VDD)
set time [meas::vector $raw time]
set from 20e-9
set to [lindex $time end]
set ring [meas::average $time [meas::vector $raw v(xdut.vring)] $from $to]
puts [format "vring_v = %.4f" $ring]
puts [format "headroom_v = %.4f" [expr {$vdd - $ring}]]

set high [meas::average $time [meas::vector $raw i(vring_high)] $from $to]
set low [meas::average $time [meas::vector $raw i(vring_low)] $from $to]
puts [format "dac_high_ua = %.3f" [expr {$high * 1e6}]]
puts [format "dac_low_ua = %.3f" [expr {$low * 1e6}]]
puts [format "dac_compliance = %.5f" [expr {$high / $low}]]

puts [format "f_highest_ghz = %.6f" [expr {[output_frequency $raw $from 12] / 1e9}]]
