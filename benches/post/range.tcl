# range: frequency at codes (0,0) and (15,63)
source [file join [file dirname [info script]] common.tcl]

puts [format "f_lowest_ghz = %.6f" [expr {[output_frequency [run_raw range_low]] / 1e9}]]
puts [format "f_highest_ghz = %.6f" [expr {[output_frequency [run_raw range_high]] / 1e9}]]
