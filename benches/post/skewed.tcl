# skewed: frequency, start-up and rf_out swing at both extreme codes, and the
# DAC headroom at the highest
source [file join [file dirname [info script]] common.tcl]

set vdd $env(SIGNOFF_VDD)
foreach {code name} {low skewed_low high skewed_high} {
    set raw [run_raw $name]
    set time [meas::vector $raw time]
    set rf [meas::vector $raw rf_out]
    puts [format "f_%s_ghz = %.6f" $code [expr {[output_frequency $raw 22e-9 24] / 1e9}]]

    set diffs [ring_diffs $raw]
    set enable [lindex [meas::crossings $time [meas::vector $raw en] [expr {$vdd / 2}] -rise] 0]
    puts [format "startup_%s_ns = %.4f" $code [expr {[meas::startup $time $diffs $enable] * 1e9}]]

    set settled [lmap t $time v $rf {if {$t > 22e-9} {set v} else continue}]
    puts [format "swing_%s_v = %.4f" $code [expr {[tcl::mathfunc::max {*}$settled] - [tcl::mathfunc::min {*}$settled]}]]
}
set ring [meas::average $time [meas::vector $raw v(xdut.vring)] 22e-9 [lindex $time end]]
puts [format "headroom_v = %.4f" [expr {$vdd - $ring}]]
