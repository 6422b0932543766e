# Start-up time of the 16-phase ring

# A period runs from one rising zero crossing of d_0 to the next. Only
# periods that begin at or after t_enable count, so a second enable in
# the same record is timed from its own edge.
proc meas::startup {t diffs t_enable args} {
    set options [options startup $args {min_swing 0.1 periods 4}]
    set swing [number -min_swing [dict get $options min_swing]]
    if {$swing <= 0} {
        error "startup: -min_swing must be positive, got $swing"
    }
    set wanted [count -periods [dict get $options periods] 1]
    number t_enable $t_enable
    if {[llength $diffs] != 8} {
        error "startup: needs 8 differential waveforms, got [llength $diffs]"
    }
    set k 0
    foreach d $diffs {
        check_waveform "startup d_$k" $t $d
        incr k
    }

    # zero crossings of every pair
    set rises {}
    set falls {}
    foreach d $diffs {
        lappend rises [Crossings $t $d 0.0 rise -Inf]
        lappend falls [Crossings $t $d 0.0 fall -Inf]
    }
    set starts [lmap edge [lindex $rises 0] {
        if {$edge < $t_enable} continue
        set edge
    }]
    if {[llength $starts] < 2} {
        return -code error -errorcode {MEAS NOSTART} \
            "startup: d_0 has [llength $starts] rising zero crossings after enable at $t_enable s, the ring does not run"
    }

    # expected event order
    set order {}
    foreach sense {up down} {
        for {set k 0} {$k < 8} {incr k} {
            lappend order $k$sense
        }
    }

    set run 0
    set longest 0
    set first 0
    set sample 0
    set last [expr {[llength $t] - 1}]
    for {set p 0} {$p < [llength $starts] - 1} {incr p} {
        set begin [lindex $starts $p]
        set end [lindex $starts $p+1]
        set good 1

        # one rise and one fall per pair, in ring order
        set events {}
        for {set k 0} {$k < 8 && $good} {incr k} {
            foreach sense {up down} list [list [lindex $rises $k] [lindex $falls $k]] {
                set inside [lmap edge $list {
                    if {$edge < $begin || $edge >= $end} continue
                    set edge
                }]
                if {[llength $inside] != 1} {
                    set good 0
                    break
                }
                lappend events [list [lindex $inside 0] $k$sense]
            }
        }
        if {$good} {
            set sorted [lmap event [lsort -real -index 0 $events] {lindex $event 1}]
            set good [expr {$sorted eq $order}]
        }

        # full swing both ways
        while {$sample < $last && [lindex $t $sample] < $begin} {
            incr sample
        }
        set stop $sample
        while {$stop < $last && [lindex $t $stop+1] <= $end} {
            incr stop
        }
        if {$good} {
            foreach d $diffs {
                set window [lrange $d $sample $stop]
                if {[tcl::mathfunc::max {*}$window] < $swing || [tcl::mathfunc::min {*}$window] > -$swing} {
                    set good 0
                    break
                }
            }
        }

        if {!$good} {
            set run 0
            continue
        }
        if {$run == 0} {
            set first $begin
        }
        incr run
        set longest [expr {max($longest, $run)}]
        if {$run == $wanted} {
            return [expr {$first - $t_enable}]
        }
    }
    return -code error -errorcode {MEAS NOSTART} "startup: no $wanted consecutive good periods after enable at $t_enable s\
        (longest run $longest of [expr {[llength $starts] - 1}] periods)"
}
