# Edge assignment of the trim procedure (benches/trim_edges.tcl)
source [file join [file dirname [file normalize [info script]]] cases meas_common.tcl]
source [file join $cases trim_slots.tcl]

set period 1.64e-9
set step [expr {$period / 16}]
set errors {6e-12 -4e-12 0.0 -2e-12}

test trim-1.1 {latency of two phase steps} -body {
    trim_errors $period [expr {2 * $step}] $errors
} -match near -result [list $errors 1e-15]

test trim-1.2 {latency of 4.5 phase steps, past the old reference} -body {
    trim_errors $period [expr {4.5 * $step}] $errors
} -match near -result [list $errors 1e-15]

test trim-1.3 {latency of 6.2 phase steps at a slower ring} -body {
    trim_errors 1.69e-9 [expr {6.2 * 1.69e-9 / 16}] $errors
} -match near -result [list $errors 1e-15]

test trim-1.4 {ro_clk delayed by 50 ps} -body {
    trim_errors $period [expr {4.5 * $step}] $errors 50e-12
} -match near -result [list $errors 1e-15]

test trim-1.5 {ro_clk delayed by 60 ps, path 0 moved later} -body {
    trim_errors $period [expr {3.8 * $step}] $errors 60e-12 21e-12
} -match near -result [list $errors 1e-15]

test trim-2.1 {an edge near a slot boundary is refused} -body {
    lassign [trim_pins 6 $period [expr {4.5 * $step}] {0.0 0.0 0.0 230e-12}] falls edges
    trim::align $falls $edges
} -returnCodes error -match glob -result {align: rf_out edge at * within 0.125 of a slot boundary}

test trim-2.2 {an edge that drifts to a boundary after alignment is refused} -body {
    lassign [trim_pins 6 $period [expr {4.5 * $step}] $errors] falls edges
    set offset [trim::align $falls $edges]
    lassign [trim_pins 6 $period [expr {4.5 * $step}] {6e-12 -4e-12 175e-12 -2e-12}] falls edges
    trim::rows $falls $edges 0 $offset
} -returnCodes error -match glob -result {rows: rf_out edge at * within 0.125 of a slot boundary}

test trim-2.3 {a code move that no slot clearly follows is refused} -body {
    trim::slot_moved {0.0 0.0 0.0 0.0} {10e-12 8e-12 0.0 0.0} 21e-12
} -returnCodes error -match glob -result {identify: *}

test trim-2.4 {a last period with an edge missing is refused} -body {
    lassign [trim_pins 6 $period [expr {4.5 * $step}] $errors] falls edges
    set offset [trim::align $falls $edges]
    trim::rows $falls [lreplace $edges 17 17] 0 $offset
} -returnCodes error -match glob -result {rows: the ring period from * has no four rf_out edges}

test trim-2.5 {an edge at a ro_clk fall of a shortening ring period is placed in its slot} -body {
    # periods 1.70 to 1.64 ns as after enable; the fourth edge of the last
    # period comes 12 ps after the next fall
    set falls {0.0 1.70e-9 3.38e-9 5.04e-9 6.68e-9}
    set edges {}
    foreach fall [lrange $falls 0 end-1] {
        foreach delay {0.43e-9 0.82e-9 1.25e-9 1.652e-9} {
            lappend edges [expr {$fall + $delay}]
        }
    }
    trim::align $falls $edges
} -match near -result [list 0.1275 0.005]

test trim-2.6 {an output that drops an edge is refused} -body {
    lassign [trim_pins 6 $period [expr {4.5 * $step}] $errors] falls edges
    trim::align $falls [lreplace $edges 13 13]
} -returnCodes error -match glob -result {align: 3 rf_out edges in the ring period between slot boundaries, not 4}

test trim-3.1 {one path far from the others is not clamped at an end code} -body {
    set chosen [trim::choose {45e-12 -15e-12 -15e-12 -15e-12} {32 32 32 32} [lrepeat 4 1.12e-12]]
    set predicted [lmap delay {45e-12 -15e-12 -15e-12 -15e-12} code $chosen {
        expr {$delay + ($code - 32) * 1.12e-12}
    }]
    list [expr {[tcl::mathfunc::min {*}$chosen] > 0 && [tcl::mathfunc::max {*}$chosen] < 63}] \
         [expr {[trim::delay_spread $predicted] <= 1.12e-12}]
} -result {1 1}

test trim-3.2 {codes stay at mid when the paths already agree} -body {
    trim::choose {0.0 0.0 0.0 0.0} {32 32 32 32} [lrepeat 4 1.12e-12]
} -result {32 32 32 32}

test trim-3.3 {small errors move each code only by its own share} -body {
    set chosen [trim::choose {3e-12 -2e-12 1e-12 -2e-12} {32 32 32 32} [lrepeat 4 1.12e-12]]
    tcl::mathfunc::max {*}[lmap code $chosen {expr {abs($code - 32)}}]
} -result 3

test trim-4.1 {full rate counts four edges a ring period} -body {
    lassign [trim_pins 6 $period [expr {4.5 * $step}] $errors] falls edges
    trim::edge_count $falls $edges 0
} -result 4.0

test trim-4.2 {an output that loses path 3's edge in every period counts three} -body {
    lassign [trim_pins 6 $period [expr {4.5 * $step}] {0.0 0.0 0.0 0.0}] falls edges
    set kept [lmap edge $edges {
        set position [expr {fmod($edge + $period / 16.0 - 4.5 * $step, $period) / $period}]
        expr {abs($position - 0.75) < 0.01 ? [continue] : $edge}
    }]
    trim::edge_count $falls $kept 0
} -result 3.0

test trim-4.3 {an edge at a ro_clk fall of a shortening ring period is counted once} -body {
    set falls {0.0 1.70e-9 3.38e-9 5.04e-9 6.68e-9}
    set edges {}
    foreach fall [lrange $falls 0 end-1] {
        foreach delay {0.43e-9 0.82e-9 1.25e-9 1.652e-9} {
            lappend edges [expr {$fall + $delay}]
        }
    }
    trim::edge_count $falls $edges 0
} -result 4.0

test trim-4.4 {a record of fewer than two ring periods is refused} -body {
    trim::edge_count {0.0 1.7e-9} {0.4e-9 0.8e-9} 0
} -returnCodes error -match glob -result {edge_count: ro_clk has fewer than three falling edges *}

meas_done
