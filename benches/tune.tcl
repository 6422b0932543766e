# tune: coarse-then-medium search for 2.440 GHz on the transistors, then
# supply pushing at the code found
source [file join [file dirname [info script]] dco_run.tcl]

set target 2.440e9
set vdd $env(SIGNOFF_VDD)

# Every clean run starts settled and is read over whole ring periods from
# 12 ns, when the ring's own start has died away
set stop 22n
set settle 12e-9

# the code as one number of medium units, coarse unit = 56
proc units {coarse medium} {expr {56 * $coarse + $medium}}
proc code_of {units} {
    set coarse [expr {max(0, min(15, int(round(($units - 32) / 56.0))))}]
    set medium [expr {max(0, min(63, int(round($units - 56 * $coarse))))}]
    return [list $coarse $medium]
}

# The search starts at the code that it picks at the corner on the present
# circuit (README, Results), with vring's running value there, and a first
# 8 ns run finds that value again before the first clean run. A start that
# is off costs runs and not accuracy: every run moves the code by its own
# frequency error over the slope, until the code repeats. The slope is the
# medium step (1.085 to 1.201 MHz at coarse 8 in the step bench) until two
# runs give their own secant. A corner with no entry starts at the middle
# of the range.
set start {tt {13 56 0.734} ss_cold {15 63 0.824} ff_hot {10 11 0.621}}
set corner $env(SIGNOFF_CORNER)
if {[dict exists $start $corner]} {
    lassign [dict get $start $corner] coarse medium ring_start
} else {
    lassign {8 0 0.7} coarse medium ring_start
}
set medium_slope 1.1e6
# vring rises about 0.1 mV a medium unit (86 mV from (0,0) to (15,63) in
# the range bench), which places each later run's start
set ring_slope 0.1e-3

# Clean runs, each from its own settled start. The first finds its vring
# with a first 8 ns run, and each later one starts from the run before,
# moved along the ring slope. Only these frequencies are reported.
set tried {}
proc run_code {coarse medium} {
    global tried vdd stop settle ring_start ring_slope
    set units [units $coarse $medium]
    set name tune[llength $tried]
    set params [dict create coarse_code $coarse medium_code $medium]
    if {![llength $tried]} {
        set raw [dco::run $name [dict merge $params [dict create vring_start $ring_start]] $stop]
    } else {
        lassign [lindex $tried end] before - - - ring
        set guess [expr {$ring + ($units - $before) * $ring_slope}]
        set raw [dco::settled_run $name $params $guess $stop $settle]
    }
    set frequency [dco::frequency $raw $vdd $settle]
    set time [meas::vector $raw time]
    set ring [meas::average $time [meas::vector $raw v(xdut.vring)] $settle [lindex $time end]]
    lappend tried [list $units $frequency $coarse $medium $ring]
    puts [format "run %d: code (%d,%d) f = %.6f GHz" [llength $tried] $coarse $medium [expr {$frequency / 1e9}]]
    return $frequency
}

# the secant of the last two runs, or the medium step before there are two
proc slope {} {
    global tried medium_slope
    if {[llength $tried] >= 2} {
        lassign [lindex $tried end-1] u1 f1
        lassign [lindex $tried end] u2 f2
        if {$u1 != $u2 && ($f2 - $f1) / ($u2 - $u1) > 0.2 * $medium_slope} {
            return [expr {($f2 - $f1) / double($u2 - $u1)}]
        }
    }
    return $medium_slope
}

# A target outside the code range leaves the search at the end code, whose
# frequency is then reported and judged.
set last [units 15 63]
for {set step 0} {$step < 4} {incr step} {
    set units [units $coarse $medium]
    if {[lsearch -exact -index 0 $tried $units] >= 0} {
        break
    }
    set frequency [run_code $coarse $medium]
    set next [expr {$units + ($target - $frequency) / [slope]}]
    if {$next < 0 || $next > $last} {
        puts [format "the search puts 2.44 GHz at %.1f units, outside the code range" $next]
    }
    lassign [code_of [expr {max(0, min($last, $next))}]] coarse medium
}

# the nearest code found
set best [lindex [lsort -real -index 0 [lmap point $tried {
    list [expr {abs([lindex $point 1] - $target)}] {*}$point
}]] 0]
lassign $best - - frequency coarse medium ring
puts "coarse_code = $coarse"
puts "medium_code = $medium"
puts [format "f_out_ghz = %.6f" [expr {$frequency / 1e9}]]

# Supply pushing at that code over 50 mV from the corner's supply, toward the
# inside of the 1.08 to 1.32 V range; the run at the corner's supply is the
# one that gave f_out_ghz above.
set other [expr {$vdd + 0.05 > 1.32 ? $vdd - 0.05 : $vdd + 0.05}]
set pushed [dco::frequency [dco::settled_run pushing [dict create coarse_code $coarse medium_code $medium vdd $other] \
    $ring $stop $settle] $other $settle]
puts [format "pushing_mhz_per_v = %.3f" [expr {abs($pushed - $frequency) / abs($other - $vdd) / 1e6}]]
puts "runs = $dco::count"
