# kick: the kicked pair p8 - p0 just before enable, as a share of vring
source [file join [file dirname [info script]] common.tcl]

set raw [run_raw kick]
set time [meas::vector $raw time]
set vdd $env(SIGNOFF_VDD)
set rises [meas::crossings $time [meas::vector $raw en] [expr {$vdd / 2}] -rise]
if {![llength $rises]} {
    error "kick: en does not rise within the record"
}
set before [expr {[lindex $rises 0] - 0.1e-9}]
set ring [meas::value_at $time [meas::vector $raw v(xdut.vring)] $before]
set pair [expr {[meas::value_at $time [meas::vector $raw v(xdut.xcore.p8)] $before] - [meas::value_at $time [meas::vector $raw v(xdut.xcore.p0)] $before]}]
puts [format "kick_pair_ratio = %.4f" [expr {$pair / $ring}]]
