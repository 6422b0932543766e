# range: frequency at codes (0,0) and (15,63), and at (15,63) with the trim at both ends
source [file join [file dirname [info script]] common.tcl]

puts [format "f_lowest_ghz = %.6f" [expr {[settled_frequency [run_raw range_low]] / 1e9}]]
puts [format "f_highest_ghz = %.6f" [expr {[settled_frequency [run_raw range_high]] / 1e9}]]

# rising rf_out edges per ring period and the smallest swing
# Edges are counted over whole periods of ro_clk, so full rate reads exactly
# four. The swing is taken in every window of one output period (a quarter of
# a ring period), where a full-rate rf_out must go through its whole swing.
proc trim_end {raw settle} {
    set time [meas::vector $raw time]
    set level [expr {$::env(SIGNOFF_VDD) / 2.0}]
    set output [meas::vector $raw rf_out]
    set ring [meas::crossings $time [meas::vector $raw ro_clk] $level -after $settle]
    set periods [expr {[llength $ring] - 1}]
    if {$periods < 3} {
        error "only $periods ring periods after $settle s"
    }
    set first [lindex $ring 0]
    set last [lindex $ring end]
    set edges [meas::Crossings $time $output $level rise $first $last]
    set per_period [expr {[llength $edges] / double($periods)}]

    set slot [expr {($last - $first) / (4.0 * $periods)}]
    set swing Inf
    for {set n 0} {$n < 4 * $periods} {incr n} {
        set from [expr {$first + $n * $slot}]
        set to [expr {$from + $slot}]
        set high -Inf
        set low Inf
        foreach t $time v $output {
            if {$t < $from} continue
            if {$t > $to} break
            set high [expr {max($high, $v)}]
            set low [expr {min($low, $v)}]
        }
        set swing [expr {min($swing, $high - $low)}]
    }
    return [list $per_period $swing]
}

# lead of the closing window and of the stop over each data edge
# Branch j's data edge is the rise of data_b(j). Its closing window and its
# stop must already be high then; the lead is taken from their last rise.
proc leads {raw settle} {
    set time [meas::vector $raw time]
    set level [expr {$::env(SIGNOFF_VDD) / 2.0}]
    set close_lead Inf
    set stop_lead Inf
    foreach branch {0 1 2 3} close {10 14 2 6} stop {7 11 15 3} {
        set rises {}
        foreach name [list data_b$branch window$close stop$stop] {
            lappend rises [meas::crossings $time [meas::vector $raw v(xdut.xcombiner.$name)] $level -after $settle]
        }
        lassign $rises data closing stopping
        foreach edge $data {
            foreach list [list $closing $stopping] which {close_lead stop_lead} {
                set latest -Inf
                foreach t $list {
                    if {$t < $edge} {
                        set latest $t
                    }
                }
                set $which [expr {min([set $which], $edge - $latest)}]
            }
        }
    }
    return [list $close_lead $stop_lead]
}

set settle 12e-9
lassign [trim_end [run_raw range_high] $settle] per_period swing
puts [format "edges_per_period_trim32 = %.4f" $per_period]
puts [format "swing_trim32_v = %.4f" $swing]

# The trim ends' records are counted from 6 ns, as the range deck says.
set settle_trim 6e-9
set rates {}
foreach code {63 0} {
    set raw [run_raw range_trim$code]
    lassign [trim_end $raw $settle_trim] per_period swing
    lappend rates $per_period
    puts [format "edges_per_period_trim%d = %.4f" $code $per_period]
    puts [format "swing_trim%d_v = %.4f" $code $swing]
    if {$per_period == 4.0} {
        puts [format "f_trim%d_ghz = %.6f" $code [expr {[output_frequency $raw $settle_trim 16] / 1e9}]]
    }
    lassign [leads $raw $settle_trim] close_lead stop_lead
    puts [format "close_lead_trim%d_ps = %.2f" $code [expr {$close_lead * 1e12}]]
    puts [format "stop_lead_trim%d_ps = %.2f" $code [expr {$stop_lead * 1e12}]]
}
puts [format "trim_ends_edges_per_period = %.4f" [tcl::mathfunc::min {*}$rates]]
