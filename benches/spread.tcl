# spread: the four combined-edge intervals of one mismatch sample, before and
# after the edge trim, with the trim codes set from measurable outputs only
source [file join [file dirname [info script]] dco_run.tcl]

set vdd $env(SIGNOFF_VDD)
set stop 29n
set settle 21e-9
set step_ps 2.2
set coarse 12
set medium 51

# Intervals between rising rf_out edges, labelled from the falling edge of
# ro_clk (restored phase 1, the fast edge). One phase step before it, the next
# rf_out edge is always the one timed by data phase 0 through branch 2, as long
# as the combiner path is shorter than four phase steps. Path k then belongs to
# the trim nibble of data phase 4k.
proc intervals {raw} {
    global vdd settle
    set time [meas::vector $raw time]
    set ring [meas::crossings $time [meas::vector $raw ro_clk] [expr {$vdd / 2}] -fall -after $settle]
    if {[llength $ring] < 2} {
        error "ro_clk has fewer than two falling edges after settling"
    }
    set period [expr {([lindex $ring end] - [lindex $ring 0]) / ([llength $ring] - 1)}]
    set reference [expr {[lindex $ring 0] - $period / 16}]
    set edges [meas::crossings $time [meas::vector $raw rf_out] [expr {$vdd / 2}] -rise -after $reference]
    return [list [meas::intervals $edges -reference $reference -min_groups 3] $period]
}

# edge errors from the intervals, each relative to the mean edge
proc edge_errors {paths period} {
    set errors {0.0}
    foreach interval [lrange $paths 0 2] {
        lappend errors [expr {[lindex $errors end] + $interval - $period / 4}]
    }
    set mean [expr {[tcl::mathop::+ {*}$errors] / 4.0}]
    return [lmap error $errors {expr {$error - $mean}}]
}

# untrimmed, all codes 8
set base [dict create coarse_code $coarse medium_code $medium]
lassign [intervals [dco::run spread_untrimmed $base $stop]] paths period
puts [format "untrimmed_spread_ps = %.4f" [expr {[meas::spread $paths] * 1e12}]]

# a later edge needs less delay: code = 8 - error / step
set codes {}
foreach error [edge_errors $paths $period] {
    lappend codes [expr {max(0, min(15, 8 - int(round($error * 1e12 / $step_ps))))}]
}
lassign $codes code0 code4 code8 code12
puts "trim_codes = [join $codes { }]"

set trimmed [dict merge $base [dict create trim_code0 $code0 trim_code4 $code4 trim_code8 $code8 trim_code12 $code12]]
lassign [intervals [dco::run spread_trimmed $trimmed $stop]] paths period
puts [format "edge_spread_ps = %.4f" [expr {[meas::spread $paths] * 1e12}]]
