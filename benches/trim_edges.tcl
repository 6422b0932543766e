# Edge intervals and edge errors of the combined output, shared by the trim benches
lappend auto_path [file join [file dirname [file normalize [info script]]] .. meas]
package require meas

# Settled means two ring periods in a row whose path delays agree within
# the tolerance; a wait may take max_periods periods more than planned.
# offset is where path 0's share of a ring period starts after each falling
# edge of ro_clk, as a share of the period; it stays empty until the edges
# have been seen. An edge closer than margin (a share of one path's quarter
# period) to a quarter boundary is refused.
namespace eval trim {
    variable vdd 1.2
    variable raw_file trim.raw
    variable tolerance 0.1e-12
    variable max_periods 12
    variable benches [file dirname [file normalize [info script]]]
    variable bits 6
    variable top_code 63
    variable mid_code 32
    variable offset {}
    variable margin 0.125
    variable move 16
    variable period 1.6e-9
    variable changed 0.0
    variable untrimmed_count {}
    variable first_wait 10e-9
}

# The main code (for 2.440 GHz at tt) as the main bench sets it
proc trim::main_code {} {
    variable benches
    set channel [open [file join $benches main.sp]]
    set text [read $channel]
    close $channel
    if {![regexp {coarse_code=(\d+)\s+medium_code=(\d+)} $text -> coarse medium]} {
        error "benches/main.sp sets no coarse_code and medium_code"
    }
    return [dict create coarse_code $coarse medium_code $medium]
}

# A deck of the whole DCO without a control block, for a pipe session. With
# settled 1 it starts as the main bench does (settled.sp): en high from the
# DC point and the ring released from its kicked state at 0, so params must
# give vring_start.
proc trim::write_deck {deck header netlist params {settled 0}} {
    variable benches
    set lines [list "* [file rootname [file tail $deck]]" ".include $header" ".include $netlist" \
        ".include [file join $benches stimulus.sp]" ".include [file join $benches dut.sp]"]
    if {$settled} {
        lappend lines ".include [file join $benches settled.sp]"
    }
    dict for {key value} $params {
        lappend lines ".param $key=$value"
    }
    lappend lines ".tran 5p 100n" ".end"
    set channel [open $deck w]
    puts $channel [join $lines \n]
    close $channel
}

# Mean period of ro_clk over its falling edges after a time, and those edges
proc trim::ring_edges {raw vdd after} {
    set time [meas::vector $raw time]
    set falls [meas::crossings $time [meas::vector $raw ro_clk] [expr {$vdd / 2}] -fall -after $after]
    if {[llength $falls] < 2} {
        error "ro_clk has fewer than two falling edges after $after s"
    }
    set period [expr {([lindex $falls end] - [lindex $falls 0]) / ([llength $falls] - 1)}]
    return [list $falls $period]
}

# Mean interval of each of the four rf_out paths between two times. The
# reference is a falling edge of ro_clk less one phase step (1/16 of the
# ring period), where data phase 0 falls, so the next rising edge of rf_out
# is the one that phase 0 times.
proc trim::intervals {raw vdd from {to Inf}} {
    lassign [ring_edges $raw $vdd $from] falls period
    set reference [expr {[lindex $falls 0] - $period / 16}]
    set time [meas::vector $raw time]
    set edges [meas::crossings $time [meas::vector $raw rf_out] [expr {$vdd / 2}] -rise -after $reference]
    set edges [lmap edge $edges {expr {$edge <= $to ? $edge : [continue]}}]
    return [list [meas::intervals $edges -reference $reference -min_groups 1] $period]
}

# Edge errors from the four intervals, each against the mean edge; a later
# edge has a positive error
proc trim::edge_errors {paths period} {
    set errors {0.0}
    foreach interval [lrange $paths 0 2] {
        lappend errors [expr {[lindex $errors end] + $interval - $period / 4}]
    }
    set mean [expr {[tcl::mathop::+ {*}$errors] / 4.0}]
    return [lmap error $errors {expr {$error - $mean}}]
}

proc trim::ps {values} {
    return [join [lmap value $values {format %.3f [expr {$value * 1e12}]}] " "]
}

# One ngspice session in pipe mode, so that a run can stop, take new trim
# codes and resume on the same mismatch sample without restarting the ring
namespace eval session {
    variable channel {}
    variable started 0
    variable marker "@@ready@@"
    variable time 0.0
}

proc session::open_deck {deck log} {
    variable channel
    variable started 0
    variable logfile
    set trim::offset {}
    set logfile [open $log w]
    set channel [open "|ngspice -p [file tail $deck] 2>@1" r+]
    fconfigure $channel -buffering line
    send "echo start"
}

# A command's output, checked for the lines that void a run
proc session::send {command} {
    variable channel
    variable marker
    variable logfile
    puts $channel $command
    puts $channel "echo $marker"
    set lines {}
    while {1} {
        if {[gets $channel line] < 0} {
            error "ngspice ended during '$command': [join [lrange $lines end-5 end] \n]"
        }
        puts $logfile $line
        if {$line eq $marker} {
            break
        }
        lappend lines $line
    }
    flush $logfile
    foreach line $lines {
        if {[regexp {^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|no such command} $line]} {
            error "ngspice: $line (after '$command')"
        }
    }
    return $lines
}

# Run on to a time, then stop there; a time already passed runs nothing
proc session::advance {time} {
    variable started
    if {$started && $time <= $session::time} {
        return
    }
    set session::time $time
    send "delete all"
    send "stop when time > $time"
    if {$started} {
        send "resume"
    } else {
        set started 1
        send "run"
    }
}

proc session::snapshot {raw vectors} {
    file delete -force $raw
    send "write [file tail $raw] $vectors"
    return [meas::read_raw $raw]
}

proc session::close_deck {} {
    variable channel
    variable logfile
    puts $channel "quit"
    while {[gets $channel line] >= 0} {
        puts $logfile $line
    }
    close $logfile
    close $channel
}

# Falling edges of ro_clk and rising edges of rf_out after a time
proc trim::pin_edges {raw vdd after} {
    set time [meas::vector $raw time]
    set falls [meas::crossings $time [meas::vector $raw ro_clk] [expr {$vdd / 2}] -fall -after $after]
    set edges [meas::crossings $time [meas::vector $raw rf_out] [expr {$vdd / 2}] -rise -after $after]
    return [list $falls $edges]
}

# Rising rf_out edges per ring period between two times. The ring period is
# the mean over the falling edges of ro_clk between them, and the count runs
# over whole periods from the middle of the widest gap between edges in the
# first period, so that no edge sits near either end of the count while the
# period still shortens. Four is full rate; a path whose edge is lost in
# every period gives three.
proc trim::edge_count {falls edges after {before Inf}} {
    set falls [lmap fall $falls {expr {$fall >= $after && $fall <= $before ? $fall : [continue]}}]
    if {[llength $falls] < 3} {
        error "edge_count: ro_clk has fewer than three falling edges from $after to $before s"
    }
    set first [lindex $falls 0]
    set periods [expr {[llength $falls] - 2}]
    set period [expr {([lindex $falls end] - $first) / ([llength $falls] - 1)}]
    set start $first
    set widest 0.0
    set previous {}
    foreach edge $edges {
        if {$edge > $first + $period} {
            break
        }
        if {$previous ne "" && $edge >= $first && $edge - $previous > $widest} {
            set widest [expr {$edge - $previous}]
            set start [expr {($edge + $previous) / 2.0}]
        }
        set previous $edge
    }
    set end [expr {$start + $periods * $period}]
    set count 0
    foreach edge $edges {
        if {$edge >= $start && $edge < $end} {
            incr count
        }
    }
    return [expr {double($count) / $periods}]
}

# Quarter boundaries centred between the edges
# Each rf_out edge between the third-last and the last ro_clk fall is placed
# within its quarter period after the ro_clk fall before it, and the
# boundaries go half a quarter away from the edges' circular mean. A ro_clk
# delay or a long path latency moves the boundaries with the edges, so no
# latency is assumed. Full rate is then checked between boundaries: the ring
# period from the boundary after the third-last fall to the one after the
# second-last holds four edges. Counting between the falls themselves would
# refuse a sample whose edge sits at a ro_clk fall while the period is still
# shortening, as mismatch put one there on some samples at ff_hot. Returns
# the first boundary after a fall as a share of the period. Which quarter is
# path 0's is left to trim::identify.
proc trim::align {falls edges} {
    variable margin
    if {[llength $falls] < 3} {
        error "align: ro_clk has fewer than three falling edges"
    }
    set positions {}
    foreach fall [lrange $falls end-2 end-1] next [lrange $falls end-1 end] {
        foreach edge $edges {
            if {$edge >= $fall && $edge < $next} {
                lappend positions [list $edge [expr {4.0 * ($edge - $fall) / ($next - $fall)}]]
            }
        }
    }
    if {[llength $positions] < 6} {
        error "align: [llength $positions] rf_out edges in the last two ring periods, fewer than six"
    }

    # circular mean of the positions within a quarter
    set pi [expr {acos(-1)}]
    set x 0.0
    set y 0.0
    foreach item $positions {
        set angle [expr {2 * $pi * [lindex $item 1]}]
        set x [expr {$x + cos($angle)}]
        set y [expr {$y + sin($angle)}]
    }
    set centre [expr {atan2($y, $x) / (2 * $pi)}]
    foreach item $positions {
        lassign $item edge position
        set away [expr {$position - $centre}]
        set away [expr {$away - round($away)}]
        if {abs($away) > 0.5 - $margin} {
            error [format "align: rf_out edge at %.4f ns lies %.3f of a quarter period from the edges' mean, within %.3f of a slot boundary" \
                       [expr {$edge * 1e9}] $away $margin]
        }
    }
    set boundary [expr {$centre + 0.5}]
    set offset [expr {($boundary - floor($boundary)) / 4.0}]

    # four edges between boundaries
    lassign [lrange $falls end-2 end] first second third
    set start [expr {$first + $offset * ($second - $first)}]
    set end [expr {$second + $offset * ($third - $second)}]
    set count 0
    foreach edge $edges {
        if {$edge >= $start && $edge < $end} {
            incr count
        }
    }
    if {$count != 4} {
        error "align: $count rf_out edges in the ring period between slot boundaries, not 4"
    }
    return $offset
}

# Rising rf_out edges of each ring period after a time, one period a row:
# its start, its length and five edges (the four paths and the next edge of
# path 0). A period starts at offset (a share of the period) after a falling
# edge of ro_clk, and only periods that start after the time count. A period
# without exactly four edges, or with an edge within the margin of a quarter
# boundary (a ring still starting), drops every row before it, so the rows
# returned are the last unbroken run. The last period must be whole and clear
# of the boundaries, or the record is refused.
proc trim::rows {falls edges after offset} {
    variable margin
    set rows {}
    set refused ""
    foreach fall [lrange $falls 0 end-1] next [lrange $falls 1 end] {
        set period [expr {$next - $fall}]
        set start [expr {$fall + $offset * $period}]
        if {$start < $after} {
            continue
        }
        set row [lmap edge $edges {expr {$edge >= $start - 1e-15 ? $edge : [continue]}}]
        if {[llength $row] < 5} {
            break
        }
        set row [lrange $row 0 4]
        set refused ""
        if {[lindex $row 3] >= $start + $period || [lindex $row 4] < $start + $period} {
            set refused [format "the ring period from %.4f ns has no four rf_out edges" [expr {$start * 1e9}]]
        }
        foreach k {0 1 2 3} edge [lrange $row 0 3] {
            set position [expr {4.0 * ($edge - $start) / $period - $k}]
            if {$refused eq "" && ($position < $margin || $position > 1 - $margin)} {
                set refused [format "rf_out edge at %.4f ns lies within %.3f of a slot boundary" [expr {$edge * 1e9}] $margin]
            }
        }
        if {$refused ne ""} {
            set rows {}
            continue
        }
        lappend rows [list $start $period {*}$row]
    }
    if {$refused ne ""} {
        error "rows: $refused"
    }
    return $rows
}

# Rows of a record; the first record sets the boundaries
proc trim::periods {raw vdd after} {
    variable offset
    lassign [pin_edges $raw $vdd $after] falls edges
    if {$offset eq ""} {
        set offset [align $falls $edges]
    }
    return [rows $falls $edges $after $offset]
}

# Path 0's slot from the pins
# Path 0's code moves by trim::move codes and the slot whose delay follows
# is path 0's; the offset turns by that many quarters. A move that no slot
# clearly follows is refused. Returns the slot; trim::identify also returns
# path 0's step over the move, the part's own step at this corner.
proc trim::slot_moved {before after expected} {
    set changes [lmap a $before b $after {expr {abs($b - $a)}}]
    set order [lsort -real -decreasing -indices $changes]
    set slot [lindex $order 0]
    set largest [lindex $changes $slot]
    set second [lindex $changes [lindex $order 1]]
    if {$largest < 0.3 * $expected || $second > 0.25 * $largest} {
        error [format "identify: path 0's code move of %.2f ps moved the slots by %s ps" \
                   [expr {$expected * 1e12}] [ps $changes]]
    }
    return $slot
}

proc trim::identify {delays codes step} {
    variable vdd
    variable raw_file
    variable offset
    variable move
    variable period
    set code [lindex $codes 0]
    set moved [lreplace $codes 0 0 [expr {$code >= $move ? $code - $move : $code + $move}]]
    set_codes $moved $vdd
    set from $session::time
    set trim::changed $from
    # the first whole ring period after the move, looked for a quarter
    # period at a time from one and a quarter periods on
    set rows {}
    for {set quarters 5} {$quarters <= 10 && ![llength $rows]} {incr quarters} {
        session::advance [expr {$from + $quarters * $period / 4.0}]
        set raw [session::snapshot $raw_file {v(rf_out) v(ro_clk)}]
        set rows [periods $raw $vdd $from]
    }
    if {![llength $rows]} {
        error "identify: no whole ring period after the code move"
    }
    set after [delays [lindex $rows end]]
    set slot [slot_moved $delays $after [expr {$move * $step}]]
    set offset [expr {$offset + $slot / 4.0}]
    set offset [expr {$offset - floor($offset)}]
    puts "path0_slot = $slot"
    return [list $slot [expr {abs([lindex $after $slot] - [lindex $delays $slot]) / $move}]]
}

# a list turned so that item n comes first
proc trim::rotate {values n} {
    return [concat [lrange $values $n end] [lrange $values 0 [expr {$n - 1}]]]
}

# Each path's delay in one period from the period's start, less its share
# of the period
proc trim::delays {row} {
    lassign $row start period
    return [lmap k {0 1 2 3} {expr {[lindex $row [expr {$k + 2}]] - $start - $k * $period / 4.0}}]
}

proc trim::errors {row} {
    set delays [delays $row]
    set mean [expr {[tcl::mathop::+ {*}$delays] / 4.0}]
    return [lmap delay $delays {expr {$delay - $mean}}]
}

proc trim::row_intervals {row} {
    return [lmap k {0 1 2 3} {expr {[lindex $row [expr {$k + 3}]] - [lindex $row [expr {$k + 2}]]}}]
}

# mean of equal-length lists, element by element
proc trim::mean_lists {lists} {
    set count [llength $lists]
    set sums [lrepeat [llength [lindex $lists 0]] 0.0]
    foreach values $lists {
        set sums [lmap sum $sums value $values {expr {$sum + $value}}]
    }
    return [lmap sum $sums {expr {$sum / $count}}]
}

# spread of the four intervals that a set of path delays gives
proc trim::delay_spread {delays} {
    lassign $delays a b c d
    set gaps [list [expr {$b - $a}] [expr {$c - $b}] [expr {$d - $c}] [expr {$a - $d}]]
    return [meas::spread $gaps]
}

# Run on, a quarter period at a time, until two periods after a time agree
# in each path's delay against their mean, which is what sets the spread
# (the ring period itself settles much more slowly). Returns the mean delays
# and intervals of those two periods.
proc trim::settle {after label wait} {
    variable vdd
    variable raw_file
    variable tolerance
    variable max_periods
    variable period
    set now [expr {$after + $wait}]
    for {set tries 0} {$tries <= 4 * $max_periods} {incr tries} {
        session::advance $now
        set raw [session::snapshot $raw_file {v(rf_out) v(ro_clk)}]
        set rows [trim::periods $raw $vdd $after]
        if {[llength $rows] >= 2} {
            set last [lrange $rows end-1 end]
            set change [tcl::mathfunc::max {*}[lmap a [errors [lindex $last 0]] b [errors [lindex $last 1]] {expr {abs($a - $b)}}]]
            if {$change < $tolerance} {
                set period [lindex $last 1 1]
                puts [format "%s_settled_ns = %.3f" $label [expr {([lindex $last 1 0] - $after) * 1e9}]]
                return [list [trim::mean_lists [lmap row $last {trim::delays $row}]] \
                             [trim::mean_lists [lmap row $last {trim::row_intervals $row}]]]
            }
        }
        set now [expr {$now + ([llength $rows] ? [lindex $rows end 1] : 1.6e-9) / 4.0}]
    }
    error "$label: the path delays did not settle within $max_periods ring periods"
}

# Trim bits through their dc sources, six a path
proc trim::set_codes {codes vdd} {
    variable bits
    foreach code $codes k {0 1 2 3} {
        for {set bit 0} {$bit < $bits} {incr bit} {
            set level [expr {($code >> $bit) & 1 ? $vdd : 0}]
            session::send "alter vt[expr {$bits * $k + $bit}] dc=$level"
        }
    }
}

# Codes that bring every path to one delay, each path with its own step.
# The common delay is searched over one step about the mean path delay, so
# that the rounding of the four codes leaves the smallest spread of
# intervals. When a path far from the others cannot reach the mean, the
# search moves to the nearest delay that every path reaches with two codes to
# spare, because a path clamped at code 0 or the top code keeps its error. A
# search over the whole reachable span moved every code far from mid for a
# rounding gain of a fraction of a step, and the bank's curvature then left
# up to 4 ps.
proc trim::choose {delays codes steps} {
    variable top_code
    variable mid_code
    set mean [expr {[tcl::mathop::+ {*}$delays] / 4.0}]

    # delays every path reaches
    set spare [expr {2 * [tcl::mathfunc::max {*}$steps]}]
    set lows [lmap delay $delays code $codes step $steps {expr {$delay - $code * $step}}]
    set highs [lmap delay $delays code $codes step $steps {expr {$delay + ($top_code - $code) * $step}}]
    set low [expr {[tcl::mathfunc::max {*}$lows] + $spare}]
    set high [expr {[tcl::mathfunc::min {*}$highs] - $spare}]
    if {$low <= $high} {
        set centre [expr {min($high, max($low, $mean))}]
    } else {
        set centre [expr {($low + $high) / 2.0}]
    }

    set best {}
    for {set n -20} {$n <= 20} {incr n} {
        set target [expr {$centre + $n * 0.05 * [lindex $steps 0]}]
        set chosen [lmap delay $delays code $codes step $steps {
            expr {max(0, min($top_code, $code + int(round(($target - $delay) / $step))))}
        }]
        set predicted [lmap delay $delays code $codes step $steps new $chosen {
            expr {$delay + ($new - $code) * $step}
        }]
        set spread [delay_spread $predicted]
        set centred [tcl::mathop::+ {*}[lmap code $chosen {expr {abs($code - $mid_code)}}]]
        if {$best eq "" || $spread < [lindex $best 0] - 1e-15 || (abs($spread - [lindex $best 0]) <= 1e-15 && $centred < [lindex $best 1])} {
            set best [list $spread $centred $chosen]
        }
    }
    return [lindex $best 2]
}

# The trim procedure on an open session, from the pins alone: measure with
# every code at mid, count the output's rising edges a ring period over that
# record and refuse a part that loses one, find
# path 0 and its step by moving its code, correct with that step, then
# correct twice more with each path's step as the first correction showed
# it. The first correction takes the part's step at its corner rather than
# the nominal 1.12 ps, because the bank's step is about twice as large at
# ss_cold as at ff_hot. A correction that leaves every code as it is ends
# the procedure, since measuring the same codes again gives nothing new.
# t_enable is where the ring starts: an enable, or 0 for a settled start.
# Prints each stage and returns the final intervals and codes;
# trim::changed holds the time of the last code change.
proc trim::procedure {t_enable step} {
    variable vdd
    variable mid_code
    variable changed
    variable untrimmed_count
    variable first_wait
    variable period
    set codes [lrepeat 4 $mid_code]
    set changed $t_enable
    lassign [settle $t_enable untrimmed $first_wait] delays intervals
    set untrimmed_count [count_since [expr {$t_enable + 4e-9}] $session::time]
    puts [format "untrimmed_edges_per_period = %.2f" $untrimmed_count]
    if {abs($untrimmed_count - 4) > 0.01} {
        error [format "%.2f rising rf_out edges a ring period with every code at %d, not 4" $untrimmed_count $mid_code]
    }
    lassign [identify $delays $codes $step] slot path0_step
    set delays [rotate $delays $slot]
    set intervals [rotate $intervals $slot]
    report untrimmed $intervals $codes
    set mean [expr {[tcl::mathop::+ {*}$delays] / 4.0}]
    foreach delay $delays phase {0 4 8 12} {
        puts [format "untrimmed_error%d_ps = %.4f" $phase [expr {($delay - $mean) * 1e12}]]
    }
    puts [format "path0_step_ps = %.4f" [expr {$path0_step * 1e12}]]

    set steps [lrepeat 4 $path0_step]
    set next [choose $delays $codes $steps]
    set_codes $next $vdd
    set changed $session::time
    lassign [settle $session::time first [expr {2 * $period}]] new_delays intervals
    report first $intervals $next

    # a path that did not move takes the mean step of the others
    set measured [lmap old $delays new $new_delays from $codes to $next {
        expr {$to != $from ? ($new - $old) / ($to - $from) : "none"}
    }]
    set found [lmap value $measured {expr {$value ne "none" && $value > 0.2 * $path0_step ? $value : [continue]}}]
    set fallback [expr {[llength $found] ? [tcl::mathop::+ {*}$found] / [llength $found] : $path0_step}]
    set steps [lmap value $measured {expr {$value ne "none" && $value > 0.2 * $path0_step ? $value : $fallback}}]
    foreach value $steps phase {0 4 8 12} {
        puts [format "first_step%d_ps = %.4f" $phase [expr {$value * 1e12}]]
    }
    set delays $new_delays
    foreach label {second third} {
        set codes $next
        set next [choose $delays $codes $steps]
        if {$next eq $codes} {
            puts "$label: the codes stay as they are, so the part is trimmed"
            break
        }
        set_codes $next $vdd
        set changed $session::time
        lassign [settle $session::time $label [expr {2 * $period}]] delays intervals
        report $label $intervals $next
    }
    return [list $intervals $next]
}

# Rising rf_out edges per ring period from one time to another, the session
# run on to the later time first
proc trim::count_since {from to} {
    variable vdd
    variable raw_file
    session::advance $to
    set raw [session::snapshot $raw_file {v(rf_out) v(ro_clk)}]
    lassign [pin_edges $raw $vdd $from] falls edges
    return [edge_count $falls $edges $from $to]
}

proc trim::report {label intervals codes} {
    puts [format "%s_spread_ps = %.4f" $label [expr {[meas::spread $intervals] * 1e12}]]
    foreach code $codes phase {0 4 8 12} {
        puts "${label}_code$phase = $code"
    }
}
