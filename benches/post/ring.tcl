# ring: start-up time, ring frequency, vring and restored-phase skew of the core alone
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

# Restored phases against a uniform grid of 16 steps
# Each edge gets its cycle from the first edge of ph0 of the same kind, then
# one line t = a + T (n + k/16) is fitted to every edge of that kind. The
# figure is the largest of the per-phase mean residuals. The fit starts 10 ns
# after enable, because vring still drifts the period by a few ps a cycle
# before that, which would tilt the grid across the phases.
proc grid_skew {edges period} {
    set first [lindex [dict get $edges 0] 0]
    set points {}
    dict for {k times} $edges {
        foreach time $times {
            set cycle [expr {round(($time - $first) / $period - $k / 16.0)}]
            lappend points [list [expr {$cycle + $k / 16.0}] $time $k]
        }
    }
    set n [llength $points]
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach point $points {
        lassign $point x y
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set slope [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    set offset [expr {($sy - $slope * $sx) / $n}]
    set sums [dict create]
    foreach point $points {
        lassign $point x y k
        dict lappend sums $k [expr {$y - $offset - $slope * $x}]
    }
    set worst 0.0
    dict for {k residuals} $sums {
        set mean [expr {[tcl::mathop::+ {*}$residuals] / [llength $residuals]}]
        set worst [expr {max($worst, abs($mean))}]
    }
    return $worst
}

set grid_from [expr {$enable + 10e-9}]
set rises [dict create]
set falls [dict create]
set centres [dict create]
for {set k 0} {$k < 16} {incr k} {
    set phase [meas::vector $raw v(ph$k)]
    set up [meas::crossings $time $phase [expr {$vdd / 2}] -rise -after $grid_from]
    set down [meas::crossings $time $phase [expr {$vdd / 2}] -fall -after [lindex $up 0]]
    dict set rises $k $up
    dict set falls $k $down
    dict set centres $k [lmap rise $up fall $down {
        if {$fall eq ""} break
        expr {($rise + $fall) / 2.0}
    }]
}
set period [expr {1.0 / $ring}]
foreach {name edges} [list rise $rises fall $falls centre $centres] {
    puts [format "%s_skew_ps = %.3f" $name [expr {[grid_skew $edges $period] * 1e12}]]
}
