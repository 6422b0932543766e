# step: mean medium step at coarse 8 over the 63 steps from medium 0 to 63
source [file join [file dirname [info script]] common.tcl]

set low [settled_frequency [run_raw step_low]]
set high [settled_frequency [run_raw step_high]]
puts [format "f_medium0_ghz = %.6f" [expr {$low / 1e9}]]
puts [format "f_medium63_ghz = %.6f" [expr {$high / 1e9}]]
puts [format "medium_step_mhz = %.4f" [expr {($high - $low) / 63 / 1e6}]]
