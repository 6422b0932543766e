# Synthetic pin edges of a running DCO for the trim suite

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] benches trim_edges.tcl]

# ro_clk falls once a period, late by clock_delay. Path k's rf_out edge comes
# its latency after data phase 0 falls (a sixteenth of a period before the
# undelayed ro_clk fall), k quarters later, plus its own error.
proc trim_pins {periods period latency errors {clock_delay 0.0}} {
    set falls {}
    set edges {}
    for {set n 1} {$n <= $periods} {incr n} {
        set fall [expr {$n * $period}]
        lappend falls [expr {$fall + $clock_delay}]
        foreach k {0 1 2 3} error $errors {
            lappend edges [expr {$fall - $period / 16.0 + $k * $period / 4.0 + $latency + $error}]
        }
    }
    return [list $falls [lsort -real $edges]]
}

# Each path's error as the trim procedure finds it: boundaries from the
# first record, path 0 from a second record with path 0 moved earlier
proc trim_errors {period latency errors {clock_delay 0.0} {move -21e-12}} {
    lassign [trim_pins 6 $period $latency $errors $clock_delay] falls edges
    set offset [trim::align $falls $edges]
    set before [lindex [trim::rows $falls $edges 0 $offset] end]

    set moved [lreplace $errors 0 0 [expr {[lindex $errors 0] + $move}]]
    lassign [trim_pins 6 $period $latency $moved $clock_delay] falls edges
    set after [lindex [trim::rows $falls $edges 0 $offset] end]

    set slot [trim::slot_moved [trim::delays $before] [trim::delays $after] [expr {abs($move)}]]
    return [trim::rotate [trim::errors $before] $slot]
}
