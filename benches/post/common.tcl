# Shared by the post scripts: raw files of this run and the output frequency
lappend auto_path [file join [file dirname [file normalize [info script]]] .. .. meas]
package require meas

proc run_raw {name} {
    return [meas::read_raw [file join $::env(SIGNOFF_DIR) $name.raw]]
}

# Frequency of rf_out from 12 ns after enable, when vring has settled. At (0,0) and
# ss_cold the ring runs near 400 MHz, so 32 output edges are eight ring periods.
proc output_frequency {raw {settle 22e-9} {edges 32}} {
    set time [meas::vector $raw time]
    return [meas::frequency $time [meas::vector $raw rf_out] [expr {$::env(SIGNOFF_VDD) / 2.0}] -after $settle -min_edges $edges]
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
