# meas::crossings, frequency, intervals, spread, tone
source [file join [file dirname [file normalize [info script]]] cases meas_common.tcl]

set grid [meas_grid 20e-9 3e-12 17e-12]

# crossings
test edges-1.1 {exact interpolation on a ramp with uneven steps} -body {
    set t {0 1e-9 3e-9 4e-9 7e-9}
    set v {0.0 0.25 0.75 1.0 1.75}
    meas::crossings $t $v 0.6
} -match near -result {2.4e-9 1e-21}

test edges-1.2 {falling ramp} -body {
    meas::crossings {0 2e-9 5e-9} {1.2 1.0 0.4} 0.55 -fall
} -match near -result {4.25e-9 1e-21}

test edges-1.3 {waveform starting low} -body {
    set t {0 1 2 3 4 5 6 7 8}
    set v {0 1 1 0 0 1 1 0 0}
    list [meas::crossings $t $v 0.5] [meas::crossings $t $v 0.5 -fall] \
        [meas::crossings $t $v 0.5 -both]
} -result {{0.5 4.5} {2.5 6.5} {0.5 2.5 4.5 6.5}}

test edges-1.4 {waveform starting high} -body {
    set t {0 1 2 3 4 5 6 7 8}
    set v {1 0 0 1 1 0 0 1 1}
    list [meas::crossings $t $v 0.25 -rise] [meas::crossings $t $v 0.25 -fall] \
        [meas::crossings $t $v 0.25 -both]
} -result {{2.25 6.25} {0.75 4.75} {0.75 2.25 4.75 6.25}}

test edges-1.5 {-after drops earlier crossings} -body {
    set t {0 1 2 3 4 5 6 7 8}
    set v {0 1 1 0 0 1 1 0 0}
    list [meas::crossings $t $v 0.5 -both -after 2.5] [meas::crossings $t $v 0.5 -after 2.6]
} -result {{2.5 4.5 6.5} 4.5}

test edges-1.6 {a flat waveform has no crossing} -body {
    meas::crossings {0 1 2} {0.2 0.3 0.2} 0.6
} -returnCodes error -result {no rising crossing of 0.6}

test edges-1.7 {no crossing after -after} -body {
    meas::crossings {0 1 2} {0 1 1} 0.5 -after 1
} -returnCodes error -result {no rising crossing of 0.5 after 1 s}

test edges-1.8 {lengths must agree} -body {
    meas::crossings {0 1 2} {0 1} 0.5
} -returnCodes error -result {crossings: time has 3 samples but the waveform has 2}

test edges-1.9 {non-numeric sample fails} -body {
    meas::crossings {0 1 2} {0 x 1} 0.5
} -returnCodes error -result {crossings: waveform sample 1 is not a number: "x"}

test edges-1.10 {unknown option fails} -body {
    meas::crossings {0 1 2} {0 1 1} 0.5 -rising
} -returnCodes error -match glob -result {crossings: unknown option "-rising"*}

# frequency
test edges-2.1 {1.55 GHz clock on an uneven grid} -body {
    meas::frequency $grid [meas_clock $grid [expr {1 / 1.55e9}] 0.2e-9] 0.6
} -match near -result {1.55e9 1}

test edges-2.2 {2.44 GHz clock, narrow pulses} -body {
    meas::frequency $grid [meas_clock $grid [expr {1 / 2.44e9}] 0.1e-9 0.3] 0.6
} -match near -result {2.44e9 1}

test edges-2.3 {falling edges do not count} -body {
    set t [meas_grid 10e-9 3e-12 17e-12]
    set v [meas_clock $t 1e-9 0.3e-9 0.25]
    list [meas::frequency $t $v 0.6] [llength [meas::crossings $t $v 0.6 -both]]
} -match near -result {{1e9 20} 1}

test edges-2.4 {seven edges are too few by default} -body {
    set t [meas_grid 7.5e-9 3e-12 17e-12]
    meas::frequency $t [meas_clock $t 1e-9 0.6e-9] 0.6
} -returnCodes error -result {only 7 rising edges through 0.6, need at least 8}

test edges-2.5 {-min_edges lowers the count} -body {
    set t [meas_grid 7.5e-9 3e-12 17e-12]
    meas::frequency $t [meas_clock $t 1e-9 0.6e-9] 0.6 -min_edges 7
} -match near -result {1e9 1}

test edges-2.6 {-after skips the settling part} -body {
    set t [meas_grid 20e-9 3e-12 17e-12]
    set slow [meas_clock $t 1e-9 0.3e-9]
    set fast [meas_clock $t 0.5e-9 0.05e-9]
    set v [lmap time $t a $slow b $fast {expr {$time < 6e-9 ? $a : $b}}]
    list [meas::frequency $t $v 0.6 -after 6.01e-9] [meas::frequency $t $v 0.6 -after 0 -min_edges 2]
} -match near -result {{2e9 1.7142857e9} 1e3}

test edges-2.7 {too few edges after -after} -body {
    set v [meas_clock $grid 1e-9 0.3e-9]
    meas::frequency $grid $v 0.6 -after 13e-9
} -returnCodes error -result {only 7 rising edges through 0.6 after 13e-9 s, need at least 8}

test edges-2.8 {-before closes the window, slow part then fast part} -body {
    set t [meas_grid 20e-9 3e-12 17e-12]
    set slow [meas_clock $t 1e-9 0.3e-9]
    set fast [meas_clock $t 0.5e-9 0.05e-9]
    set v [lmap time $t a $slow b $fast {expr {$time < 10e-9 ? $a : $b}}]
    list [meas::frequency $t $v 0.6 -before 9.99e-9] [meas::frequency $t $v 0.6 -after 10.01e-9 -before 19.99e-9] \
        [llength [meas::crossings $t $v 0.6 -after 2e-9 -before 5e-9]]
} -match near -result {{1e9 2e9 3} 1}

test edges-2.9 {fast part then slow part, the other order} -body {
    set t [meas_grid 20e-9 3e-12 17e-12]
    set slow [meas_clock $t 1e-9 0.3e-9]
    set fast [meas_clock $t 0.5e-9 0.05e-9]
    set v [lmap time $t a $slow b $fast {expr {$time < 10e-9 ? $b : $a}}]
    list [meas::frequency $t $v 0.6 -before 9.99e-9] [meas::frequency $t $v 0.6 -after 10.01e-9]
} -match near -result {{2e9 1e9} 1}

test edges-2.10 {too few edges inside the window} -body {
    set v [meas_clock $grid 1e-9 0.3e-9]
    meas::frequency $grid $v 0.6 -after 2e-9 -before 8e-9
} -returnCodes error -result {only 6 rising edges through 0.6 after 2e-9 s before 8e-9 s, need at least 8}

test edges-2.11 {a window that ends before it starts fails} -body {
    meas::crossings $grid [meas_clock $grid 1e-9 0.3e-9] 0.6 -after 5e-9 -before 4e-9
} -returnCodes error -result {-before 4e-9 must be later than -after 5e-9}

# rising edges at the given times, 0.3 ns pulses
proc meas_pulses {edges} {
    set t {0}
    set v {0}
    foreach edge $edges {
        lappend t [expr {$edge - 1e-12}] [expr {$edge + 1e-12}] [expr {$edge + 0.3e-9}] [expr {$edge + 0.302e-9}]
        lappend v 0 1 1 0
    }
    return [list $t $v]
}

# four paths, one of them 0.4 ns longer, starting on either side of it
proc meas_paths {first count} {
    set edges {}
    set time 1e-9
    for {set n 0} {$n < $count} {incr n} {
        lappend edges $time
        set time [expr {$time + (($n + $first) % 4 == 3 ? 1.4e-9 : 1e-9)}]
    }
    return $edges
}

test edges-2.12 {-group 4 reads whole periods of a four-path pattern} -body {
    lassign [meas_pulses [meas_paths 0 11]] t v
    list [meas::frequency $t $v 0.5] [meas::frequency $t $v 0.5 -group 4]
} -match near -result {{0.9259259e9 0.9090909e9} 1e3}

test edges-2.13 {-group 4 starting at the long interval} -body {
    lassign [meas_pulses [meas_paths 3 11]] t v
    list [meas::frequency $t $v 0.5] [meas::frequency $t $v 0.5 -group 4]
} -match near -result {{0.8928571e9 0.9090909e9} 1e3}

test edges-2.14 {fewer intervals than one group fail} -body {
    lassign [meas_pulses [meas_paths 0 9]] t v
    meas::frequency $t $v 0.5 -group 9
} -returnCodes error -result {only 8 intervals through 0.5, fewer than one group of 9}

test edges-2.15 {-group 0 fails} -body {
    lassign [meas_pulses [meas_paths 0 9]] t v
    meas::frequency $t $v 0.5 -group 0
} -returnCodes error -result {-group must be an integer of at least 1, got "0"}

# combined-edge intervals
proc comb_edges {first lengths groups {before 2}} {
    set edges {}
    set time [expr {$first - $before * 100e-12}]
    for {set n 0} {$n < $before} {incr n} {
        lappend edges $time
        set time [expr {$time + 100e-12}]
    }
    for {set n 0} {$n < 4 * $groups} {incr n} {
        lappend edges $time
        set time [expr {$time + [lindex $lengths [expr {$n % 4}]]}]
    }
    lappend edges $time
}

test edges-3.1 {four unequal intervals labelled from the reference} -body {
    set edges [comb_edges 2e-9 {101e-12 104e-12 97e-12 99e-12} 5]
    meas::intervals $edges -reference 2e-9
} -match near -result {{101e-12 104e-12 97e-12 99e-12} 1e-18}

test edges-3.2 {reference one edge later rotates the labels} -body {
    set edges [comb_edges 2e-9 {101e-12 104e-12 97e-12 99e-12} 5]
    meas::intervals $edges -reference [lindex $edges 3]
} -match near -result {{104e-12 97e-12 99e-12 101e-12} 1e-18}

test edges-3.3 {reference between edges starts at the next one} -body {
    set edges [comb_edges 2e-9 {101e-12 104e-12 97e-12 99e-12} 5]
    meas::intervals $edges -reference 1.95e-9
} -match near -result {{101e-12 104e-12 97e-12 99e-12} 1e-18}

test edges-3.4 {worst path first} -body {
    set values [meas::intervals [comb_edges 1e-9 {110e-12 100e-12 101e-12 99e-12} 4] -reference 1e-9]
    list {*}$values [meas::spread $values]
} -match near -result {{110e-12 100e-12 101e-12 99e-12 11e-12} 1e-18}

test edges-3.5 {worst path last} -body {
    set values [meas::intervals [comb_edges 1e-9 {100e-12 101e-12 99e-12 88e-12} 4] -reference 1e-9]
    list {*}$values [meas::spread $values]
} -match near -result {{100e-12 101e-12 99e-12 88e-12 13e-12} 1e-18}

test edges-3.6 {three full groups are too few} -body {
    meas::intervals [comb_edges 1e-9 {100e-12 101e-12 99e-12 88e-12} 3] -reference 1e-9
} -returnCodes error -result {only 3 full groups of four intervals from 13 edges, need at least 4}

test edges-3.7 {-min_groups} -body {
    meas::intervals [comb_edges 1e-9 {100e-12 101e-12 99e-12 88e-12} 3] -reference 1e-9 -min_groups 3
} -match near -result {{100e-12 101e-12 99e-12 88e-12} 1e-18}

test edges-3.8 {a trailing partial group is ignored} -body {
    set edges [comb_edges 1e-9 {100e-12 101e-12 99e-12 88e-12} 4 0]
    lappend edges [expr {[lindex $edges end] + 500e-12}] [expr {[lindex $edges end] + 900e-12}]
    meas::intervals $edges
} -match near -result {{100e-12 101e-12 99e-12 88e-12} 1e-18}

test edges-3.9 {edges out of order fail} -body {
    meas::intervals {1e-9 1.2e-9 1.1e-9}
} -returnCodes error -result {intervals: edge times must increase (1.2e-9 then 1.1e-9)}

test edges-3.10 {spread of equal values and of one} -body {
    list [meas::spread {5e-12 5e-12}] [meas::spread 3]
} -result {0.0 0.0}

test edges-3.11 {spread of nothing fails} -body {
    meas::spread {}
} -returnCodes error -result {spread of an empty list}

# single tone
test edges-4.1 {fRF/4 tone under a large carrier} -body {
    set t [meas_grid 12e-9 1e-12 9e-12]
    set pi [expr {acos(-1)}]
    set v [lmap time $t {
        expr {0.6 + 0.5 * sin(2 * $pi * 2.44e9 * $time) + 0.003 * cos(2 * $pi * 0.61e9 * $time + 0.5)}
    }]
    meas::tone $t $v 0.61e9 -after 1e-9
} -match near -result {{0.003 0.5} 1e-4}

test edges-4.2 {tone needs one whole period} -body {
    meas::tone {0 1e-9} {0 1} 0.5e9
} -returnCodes error -match glob -result {tone: record after * holds less than one period of 0.5e9 Hz}

# window average
test edges-5.1 {average of a ramp and of a step, ends interpolated} -body {
    list [meas::average {0 1 2} {0 1 2} 0.5 1.5] [meas::average {0 1 1 3} {0 0 2 2} 0 2]
} -match near -result {{1.0 1.0} 1e-12}

test edges-5.2 {average outside the record or over nothing fails} -body {
    list [catch {meas::average {0 1} {0 1} 0.5 2} one] [catch {meas::average {0 1} {0 1} 0.5 0.5} two]
} -result {1 1}

meas_done
