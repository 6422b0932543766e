# Threshold crossings, frequency and combined-edge intervals

# crossing times of one waveform, empty when there are none
proc meas::Crossings {t v level direction after {before Inf}} {
    set result {}
    set previousTime [lindex $t 0]
    set previousValue [lindex $v 0]
    set above [expr {$previousValue >= $level}]
    foreach time [lrange $t 1 end] value [lrange $v 1 end] {
        set now [expr {$value >= $level}]
        if {$now != $above} {
            if {$direction eq "both" || ($now && $direction eq "rise") || (!$now && $direction eq "fall")} {
                set crossing [expr {$previousTime + ($level - $previousValue)
                    * ($time - $previousTime) / double($value - $previousValue)}]
                if {$crossing >= $after && $crossing < $before} {
                    lappend result $crossing
                }
            }
            set above $now
        }
        set previousTime $time
        set previousValue $value
    }
    return $result
}

# the -after and -before bounds of a time window, checked
proc meas::Window {options} {
    set after [dict get $options after]
    set before [dict get $options before]
    if {$after ne "-Inf"} {
        number -after $after
    }
    if {$before ne "Inf"} {
        number -before $before
        if {$after ne "-Inf" && $before <= $after} {
            error "-before $before must be later than -after $after"
        }
    }
    return [list $after $before]
}

proc meas::WindowText {after before} {
    set text ""
    if {$after ne "-Inf"} {
        append text " after $after s"
    }
    if {$before ne "Inf"} {
        append text " before $before s"
    }
    return $text
}

# -rise is the default; a waveform that never crosses is an error
proc meas::crossings {t v level args} {
    set options [options crossings $args {after -Inf before Inf direction rise} \
        {-rise {direction rise} -fall {direction fall} -both {direction both}}]
    number level $level
    lassign [Window $options] after before
    check_waveform crossings $t $v
    set direction [dict get $options direction]
    set result [Crossings $t $v $level $direction $after $before]
    if {![llength $result]} {
        set which [dict get {rise "rising " fall "falling " both ""} $direction]
        set where [WindowText $after $before]
        error "no ${which}crossing of $level$where"
    }
    return $result
}

# mean frequency over rising edges, (n-1)/(last-first)
# With -group N only the largest whole number of groups of N intervals
# counts, so a pattern that repeats every N edges (the combiner's four paths)
# does not bias a short window.
proc meas::frequency {t v level args} {
    set options [options frequency $args {after -Inf before Inf min_edges 8 group 1}]
    number level $level
    lassign [Window $options] after before
    set least [count -min_edges [dict get $options min_edges] 2]
    set group [count -group [dict get $options group] 1]
    check_waveform frequency $t $v
    set edges [Crossings $t $v $level rise $after $before]
    set found [llength $edges]
    set where [WindowText $after $before]
    if {$found < $least} {
        error "only $found rising edges through $level$where, need at least $least"
    }
    set intervals [expr {($found - 1) / $group * $group}]
    if {$intervals < 1} {
        error "only [expr {$found - 1}] intervals through $level$where, fewer than one group of $group"
    }
    set span [expr {[lindex $edges $intervals] - [lindex $edges 0]}]
    if {$span <= 0} {
        error "rising edges span no time"
    }
    return [expr {$intervals / $span}]
}

# Edges within 1 fs before the reference still count, so a reference
# copied from the edge list with rounding keeps its own edge.
proc meas::intervals {edges args} {
    set options [options intervals $args {reference {} min_groups 4}]
    set least [count -min_groups [dict get $options min_groups] 1]
    set previous -Inf
    foreach edge $edges {
        number "edge time" $edge
        if {$edge <= $previous} {
            error "intervals: edge times must increase ($previous then $edge)"
        }
        set previous $edge
    }
    set reference [dict get $options reference]
    if {$reference eq ""} {
        set kept $edges
    } else {
        number -reference $reference
        set kept [lmap edge $edges {
            if {$edge < $reference - 1e-15} continue
            set edge
        }]
    }
    set groups [expr {max([llength $kept] - 1, 0) / 4}]
    if {$groups < $least} {
        error "only $groups full groups of four intervals from [llength $kept] edges, need at least $least"
    }

    set sums {0.0 0.0 0.0 0.0}
    for {set n 0} {$n < 4 * $groups} {incr n} {
        set length [expr {[lindex $kept [expr {$n + 1}]] - [lindex $kept $n]}]
        lset sums [expr {$n % 4}] [expr {[lindex $sums [expr {$n % 4}]] + $length}]
    }
    return [lmap sum $sums {expr {$sum / $groups}}]
}

proc meas::spread {values} {
    if {![llength $values]} {
        error "spread of an empty list"
    }
    foreach value $values {
        number "spread value" $value
    }
    return [expr {double([tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values])}]
}

# linear interpolation at one time inside the record
proc meas::value_at {t v time} {
    number time $time
    check_waveform value_at $t $v
    if {$time < [lindex $t 0] || $time > [lindex $t end]} {
        error "time $time is outside the record [lindex $t 0] to [lindex $t end]"
    }
    set low 0
    set high [expr {[llength $t] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $t $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $t $low]
    set t1 [lindex $t $high]
    set v0 [lindex $v $low]
    if {$t1 == $t0} {
        return [expr {double($v0)}]
    }
    return [expr {$v0 + ([lindex $v $high] - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# time-weighted mean over [from, to], trapezoids with the ends interpolated
proc meas::average {t v from to} {
    number from $from
    number to $to
    check_waveform average $t $v
    if {$to <= $from} {
        error "average: the window $from to $to is empty"
    }
    if {$from < [lindex $t 0] || $to > [lindex $t end]} {
        error "average: the window $from to $to is outside the record [lindex $t 0] to [lindex $t end]"
    }
    set points [list [list $from [value_at $t $v $from]]]
    foreach time $t value $v {
        if {$time > $from && $time < $to} {
            lappend points [list $time $value]
        }
    }
    lappend points [list $to [value_at $t $v $to]]
    set area 0.0
    set previous [lindex $points 0]
    foreach point [lrange $points 1 end] {
        lassign $previous t0 v0
        lassign $point t1 v1
        set area [expr {$area + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
        set previous $point
    }
    return [expr {$area / ($to - $from)}]
}
