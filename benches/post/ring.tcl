# ring: start-up time, ring frequency and vring of the core alone
source [file join [file dirname [info script]] common.tcl]

set raw [run_raw ring]
set time [meas::vector $raw time]
set vdd $env(SIGNOFF_VDD)
set diffs {}
for {set k 0} {$k < 8} {incr k} {
    set p [meas::vector $raw v(xcore.p$k)]
    set n [meas::vector $raw v(xcore.p[expr {$k + 8}])]
    lappend diffs [lmap a $p b $n {expr {$a - $b}}]
}

# start-up from the 50% crossing of en
# A ring that never starts is given the rest of the record, so the row fails.
set enable [lindex [meas::crossings $time [meas::vector $raw en] [expr {$vdd / 2}] -rise] 0]
try {
    set start [expr {[meas::startup $time $diffs $enable] * 1e9}]
} trap {MEAS NOSTART} {} {
    set start [expr {([lindex $time end] - $enable) * 1e9}]
}
puts [format "startup_ns = %.4f" $start]

# ring frequency from pair 0, once vring has settled 5 ns after enable
set settle [expr {$enable + 5e-9}]
set ring [meas::frequency $time [lindex $diffs 0] 0.0 -after $settle -min_edges 4]
puts [format "ring_mhz = %.3f" [expr {$ring / 1e6}]]
puts [format "vring_v = %.4f" [meas::average $time [meas::vector $raw v(vring)] $settle [lindex $time end]]]
