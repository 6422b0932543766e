# Shared by the post scripts: raw files of this run and the output frequency
lappend auto_path [file join [file dirname [file normalize [info script]]] .. .. meas]
package require meas

proc run_raw {name} {
    return [meas::read_raw [file join $::env(SIGNOFF_DIR) $name.raw]]
}

# Frequency of rf_out over whole ring periods, from 12 ns into a run from a
# settled start (settled.sp), when the ring's own start has died away. At
# (0,0) and ss_cold the ring runs near 350 MHz, so 17 output edges are four
# ring periods.
proc output_frequency {raw {settle 12e-9} {edges 17} {before Inf}} {
    set time [meas::vector $raw time]
    return [meas::frequency $time [meas::vector $raw rf_out] [expr {$::env(SIGNOFF_VDD) / 2.0}] \
        -after $settle -before $before -min_edges $edges -group 4]
}

# The same from a run whose vring started within 10 mV of its running value.
# A larger step of vring kicks the cascode bias, and for 10 mV that kick
# still moves the reading by about 0.5 MHz at tt and 1.6 MHz at ss_cold.
proc settled_frequency {raw {settle 12e-9} {edges 17} {before Inf}} {
    set time [meas::vector $raw time]
    set ring [meas::vector $raw v(xdut.vring)]
    set running [meas::average $time $ring $settle [expr {min($before, [lindex $time end])}]]
    if {abs([lindex $ring 0] - $running) > 10e-3} {
        error [format "vring started at %.4f V, %.1f mV from its running %.4f V" \
            [lindex $ring 0] [expr {([lindex $ring 0] - $running) * 1e3}] $running]
    }
    return [output_frequency $raw $settle $edges $before]
}

# the eight differences p(k) - p(k+8) of the ring nodes, for meas::startup
proc ring_diffs {raw} {
    set diffs {}
    for {set k 0} {$k < 8} {incr k} {
        set p [meas::vector $raw v(xdut.xcore.p$k)]
        set n [meas::vector $raw v(xdut.xcore.p[expr {$k + 8}])]
        lappend diffs [lmap a $p b $n {expr {$a - $b}}]
    }
    return $diffs
}
