# meas::startup
source [file join [file dirname [file normalize [info script]]] cases meas_common.tcl]
source [file join $cases meas_ring.tcl]

test startup-1.1 {latched until 18 ns, enable at 1 ns} -body {
    lassign [meas_ring] t diffs
    meas::startup $t $diffs 1e-9
} -match near -result {17e-9 1e-12}

test startup-1.2 {slow ring, 2.5 ns period} -body {
    lassign [meas_ring period 2.5e-9 start 12e-9] t diffs
    meas::startup $t $diffs 1e-9
} -match near -result {11e-9 1e-12}

test startup-1.3 {periods before enable do not count} -body {
    lassign [meas_ring start 3e-9] t diffs
    meas::startup $t $diffs 10e-9
} -match near -result {1e-9 1e-12}

test startup-1.4 {fewer periods asked} -body {
    lassign [meas_ring start 30e-9] t diffs
    meas::startup $t $diffs 1e-9 -periods 3
} -match near -result {29e-9 1e-12}

test startup-2.1 {too late for four good periods} -body {
    lassign [meas_ring start 30e-9] t diffs
    meas::startup $t $diffs 1e-9
} -returnCodes error -match glob -result {startup: no 4 consecutive good periods after enable at 1e-9 s (longest run 3 of 3 periods)}

test startup-2.2 {common-mode latch, pairs equal} -body {
    lassign [meas_ring mode common] t diffs
    meas::startup $t $diffs 1e-9
} -returnCodes error -match glob -result {startup: d_0 has 0 rising zero crossings*}

test startup-2.2b {a ring that never starts is told apart from a bad input} -body {
    lassign [meas_ring mode common] t diffs
    list [catch {meas::startup $t $diffs 1e-9} message options] [dict get $options -errorcode] \
        [catch {meas::startup $t [lrange $diffs 0 6] 1e-9} message options] [dict get $options -errorcode]
} -result {1 {MEAS NOSTART} 1 NONE}

test startup-2.3 {common mode with a small differential residue} -body {
    lassign [meas_ring mode residue] t diffs
    meas::startup $t $diffs 1e-9
} -returnCodes error -match glob -result {startup: no 4 consecutive good periods*longest run 0*}

test startup-2.4 {harmonic mode, phases at 3k/16} -body {
    lassign [meas_ring spacing 3] t diffs
    meas::startup $t $diffs 1e-9
} -returnCodes error -match glob -result {startup: no 4 consecutive good periods*longest run 0*}

test startup-2.5 {swing below -min_swing} -body {
    lassign [meas_ring] t diffs
    meas::startup $t $diffs 1e-9 -min_swing 0.6
} -returnCodes error -match glob -result {startup: no 4 consecutive good periods*}

test startup-2.6 {one swapped pair} -body {
    lassign [meas_ring] t diffs
    set swapped [lmap value [lindex $diffs 3] {expr {-$value}}]
    meas::startup $t [lreplace $diffs 3 3 $swapped] 1e-9
} -returnCodes error -match glob -result {startup: no 4 consecutive good periods*longest run 0*}

test startup-2.7 {two neighbouring phases swapped} -body {
    lassign [meas_ring] t diffs
    set diffs [lreplace $diffs 5 6 [lindex $diffs 6] [lindex $diffs 5]]
    meas::startup $t $diffs 1e-9
} -returnCodes error -match glob -result {startup: no 4 consecutive good periods*}

test startup-2.8 {a stopped phase} -body {
    lassign [meas_ring] t diffs
    set stuck [lrepeat [llength $t] 0.4]
    meas::startup $t [lreplace $diffs 7 7 $stuck] 1e-9
} -returnCodes error -match glob -result {startup: no 4 consecutive good periods*}

test startup-2.9 {eight waveforms are needed} -body {
    lassign [meas_ring stop 5e-9] t diffs
    meas::startup $t [lrange $diffs 0 6] 1e-9
} -returnCodes error -result {startup: needs 8 differential waveforms, got 7}

test startup-3.1 {a glitch breaks the run of good periods} -body {
    lassign [meas_ring start 8e-9] t diffs
    # d_2 dips across zero in the period from 9.6 to 11.2 ns
    set index [lsearch -sorted -real -bisect $t 10.24e-9]
    set d2 [lindex $diffs 2]
    lset d2 $index -0.3
    meas::startup $t [lreplace $diffs 2 2 $d2] 1e-9
} -match near -result {10.2e-9 1e-12}

test startup-3.2 {an extra pulse in a low half breaks the run} -body {
    lassign [meas_ring start 8e-9] t diffs
    # d_2 is low from 10.6 to 11.4 ns
    set index [lsearch -sorted -real -bisect $t 10.9e-9]
    set d2 [lindex $diffs 2]
    lset d2 $index 0.3
    meas::startup $t [lreplace $diffs 2 2 $d2] 1e-9
} -match near -result {10.2e-9 1e-12}

meas_done
