# Edge intervals and edge errors of the combined output, shared by the trim benches
lappend auto_path [file join [file dirname [file normalize [info script]]] .. meas]
package require meas

# Settled means two ring periods in a row whose path delays agree within
# the tolerance; a wait may take max_periods periods more than planned.
namespace eval trim {
    variable vdd 1.2
    variable raw_file trim.raw
    variable tolerance 0.1e-12
    variable max_periods 12
    variable benches [file dirname [file normalize [info script]]]
    variable top_code 31
    variable mid_code 16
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

# A deck of the whole DCO without a control block, for a pipe session
proc trim::write_deck {deck header netlist params} {
    variable benches
    set lines [list "* [file rootname [file tail $deck]]" ".include $header" ".include $netlist" \
        ".include [file join $benches stimulus.sp]" ".include [file join $benches dut.sp]"]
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

# Run on to a time, then stop there
proc session::advance {time} {
    variable started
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

# Rising rf_out edges of each ring period after a time, one period a row:
# its start, its length and five edges (the four paths and the next edge of
# path 0). A period starts where data phase 0 falls, one phase step before a
# falling edge of ro_clk, and only periods that start after the time count.
# A period without exactly four edges (a ring still starting) drops every
# row before it, so the rows returned are the last unbroken run.
proc trim::periods {raw vdd after} {
    set time [meas::vector $raw time]
    set falls [meas::crossings $time [meas::vector $raw ro_clk] [expr {$vdd / 2}] -fall -after $after]
    set edges [meas::crossings $time [meas::vector $raw rf_out] [expr {$vdd / 2}] -rise -after $after]
    set rows {}
    foreach fall [lrange $falls 0 end-1] next [lrange $falls 1 end] {
        set period [expr {$next - $fall}]
        set start [expr {$fall - $period / 16}]
        if {$start < $after} {
            continue
        }
        set row [lmap edge $edges {expr {$edge >= $start - 1e-15 ? $edge : [continue]}}]
        if {[llength $row] < 5} {
            break
        }
        set row [lrange $row 0 4]
        if {[lindex $row 3] >= $start + $period || [lindex $row 4] < $start + $period} {
            set rows {}
            continue
        }
        lappend rows [list $start $period {*}$row]
    }
    return $rows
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

# Run on, a period at a time, until two periods after a time agree in each
# path's delay against their mean, which is what sets the spread (the ring
# period itself settles much more slowly). Returns the mean delays and
# intervals of those two periods.
proc trim::settle {after label wait} {
    variable vdd
    variable raw_file
    variable tolerance
    variable max_periods
    set now [expr {$after + $wait}]
    for {set tries 0} {$tries <= $max_periods} {incr tries} {
        session::advance $now
        set raw [session::snapshot $raw_file {v(rf_out) v(ro_clk)}]
        set rows [trim::periods $raw $vdd $after]
        if {[llength $rows] >= 2} {
            set last [lrange $rows end-1 end]
            set change [tcl::mathfunc::max {*}[lmap a [errors [lindex $last 0]] b [errors [lindex $last 1]] {expr {abs($a - $b)}}]]
            if {$change < $tolerance} {
                puts [format "%s_settled_ns = %.3f" $label [expr {([lindex $last 1 0] - $after) * 1e9}]]
                return [list [trim::mean_lists [lmap row $last {trim::delays $row}]] \
                             [trim::mean_lists [lmap row $last {trim::row_intervals $row}]]]
            }
        }
        set period [expr {[llength $rows] ? [lindex $rows end 1] : 1.6e-9}]
        set now [expr {$now + $period}]
    }
    error "$label: the path delays did not settle within $max_periods ring periods"
}

# Trim bits through their dc sources, five a path
proc trim::set_codes {codes vdd} {
    foreach code $codes k {0 1 2 3} {
        for {set bit 0} {$bit < 5} {incr bit} {
            set level [expr {($code >> $bit) & 1 ? $vdd : 0}]
            session::send "alter vt[expr {5 * $k + $bit}] dc=$level"
        }
    }
}

# Codes that bring every path to one delay, each path with its own step.
# The common delay is searched over one step, so that the rounding of the
# four codes leaves the smallest spread of intervals.
proc trim::choose {delays codes steps} {
    variable top_code
    variable mid_code
    set mean [expr {[tcl::mathop::+ {*}$delays] / 4.0}]
    set best {}
    for {set n -20} {$n <= 20} {incr n} {
        set target [expr {$mean + $n * 0.05 * [lindex $steps 0]}]
        set chosen [lmap delay $delays code $codes step $steps {
            expr {max(0, min($top_code, $code + int(round(($target - $delay) / $step))))}
        }]
        set predicted [lmap delay $delays code $codes step $steps new $chosen {
            expr {$delay + ($new - $code) * $step}
        }]
        set spread [delay_spread $predicted]
        set centre [tcl::mathop::+ {*}[lmap code $chosen {expr {abs($code - $mid_code)}}]]
        if {$best eq "" || $spread < [lindex $best 0] - 1e-15 || (abs($spread - [lindex $best 0]) <= 1e-15 && $centre < [lindex $best 1])} {
            set best [list $spread $centre $chosen]
        }
    }
    return [lindex $best 2]
}

# The trim procedure on an open session, from the pins alone: measure with
# every code at mid, correct with the nominal step, then correct again with
# each path's step as the first correction showed it. Prints each stage and
# returns the final intervals and codes.
proc trim::procedure {t_enable step} {
    variable vdd
    variable mid_code
    set codes [lrepeat 4 $mid_code]
    lassign [settle $t_enable untrimmed 10e-9] delays intervals
    report untrimmed $intervals $codes
    set mean [expr {[tcl::mathop::+ {*}$delays] / 4.0}]
    foreach delay $delays phase {0 4 8 12} {
        puts [format "untrimmed_error%d_ps = %.4f" $phase [expr {($delay - $mean) * 1e12}]]
    }

    set steps [lrepeat 4 $step]
    set next [choose $delays $codes $steps]
    set_codes $next $vdd
    lassign [settle $session::time first 3.5e-9] new_delays intervals
    report first $intervals $next

    # a path that did not move takes the mean step of the others
    set measured [lmap old $delays new $new_delays from $codes to $next {
        expr {$to != $from ? ($new - $old) / ($to - $from) : "none"}
    }]
    set found [lmap value $measured {expr {$value ne "none" && $value > 0.2 * $step ? $value : [continue]}}]
    set fallback [expr {[llength $found] ? [tcl::mathop::+ {*}$found] / [llength $found] : $step}]
    set steps [lmap value $measured {expr {$value ne "none" && $value > 0.2 * $step ? $value : $fallback}}]
    foreach value $steps phase {0 4 8 12} {
        puts [format "first_step%d_ps = %.4f" $phase [expr {$value * 1e12}]]
    }
    set codes $next
    set next [choose $new_delays $codes $steps]
    set_codes $next $vdd
    lassign [settle $session::time second 3.5e-9] delays intervals
    report second $intervals $next
    return [list $intervals $next]
}

proc trim::report {label intervals codes} {
    puts [format "%s_spread_ps = %.4f" $label [expr {[meas::spread $intervals] * 1e12}]]
    foreach code $codes phase {0 4 8 12} {
        puts "${label}_code$phase = $code"
    }
}
