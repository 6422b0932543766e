# compliance: DAC current at (15,63) into vring = vdd - 0.25 V over that into 0.3 V
source [file join [file dirname [info script]] common.tcl]

set raw [run_raw compliance]
set high [lindex [meas::vector $raw i(vring_high)] 0]
set low [lindex [meas::vector $raw i(vring_low)] 0]
puts [format "dac_high_ua = %.3f" [expr {$high * 1e6}]]
puts [format "dac_low_ua = %.3f" [expr {$low * 1e6}]]
puts [format "dac_compliance = %.5f" [expr {$high / $low}]]
