# tune: coarse-then-medium secant search for 2.440 GHz on the transistors,
# then supply pushing at the code found
source [file join [file dirname [info script]] dco_run.tcl]

set target 2.440e9
set vdd $env(SIGNOFF_VDD)
set stop 32n

# the code as one number of medium units, coarse unit = 56
proc units {coarse medium} {expr {56 * $coarse + $medium}}
proc code_of {units} {
    set coarse [expr {max(0, min(15, int(round(($units - 32) / 56.0))))}]
    set medium [expr {max(0, min(63, int(round($units - 56 * $coarse))))}]
    return [list $coarse $medium]
}

set tried {}
proc run_code {coarse medium} {
    global tried vdd stop
    set raw [dco::run tune[llength $tried] [dict create coarse_code $coarse medium_code $medium] $stop]
    set frequency [dco::frequency $raw $vdd]
    lappend tried [list [units $coarse $medium] $frequency $coarse $medium]
    puts [format "run %d: code (%d,%d) f = %.6f GHz" [llength $tried] $coarse $medium [expr {$frequency / 1e9}]]
    return $frequency
}

# Coarse first at medium 32, from two codes a third of the range apart, then
# secant steps on the two nearest points until the medium code repeats.
run_code 5 32
run_code 10 32
for {set step 0} {$step < 4} {incr step} {
    set near [lrange [lsort -real -index 0 [lmap point $tried {
        list [expr {abs([lindex $point 1] - $target)}] {*}$point
    }]] 0 1]
    lassign [lindex $near 0] - u1 f1
    lassign [lindex $near 1] - u2 f2
    if {$f1 == $f2} {
        error "two runs gave the same frequency, the search cannot go on"
    }
    set next [expr {$u1 + ($target - $f1) * ($u2 - $u1) / ($f2 - $f1)}]
    lassign [code_of $next] coarse medium
    if {[lsearch -exact -index 0 $tried [units $coarse $medium]] >= 0} {
        break
    }
    run_code $coarse $medium
}

# the nearest code found
set best [lindex [lsort -real -index 0 [lmap point $tried {
    list [expr {abs([lindex $point 1] - $target)}] {*}$point
}]] 0]
lassign $best - - frequency coarse medium
puts "coarse_code = $coarse"
puts "medium_code = $medium"
puts [format "f_out_ghz = %.6f" [expr {$frequency / 1e9}]]

# Supply pushing at that code over 100 mV around the corner's supply, kept
# inside the 1.08 to 1.32 V range of the supply
set low [expr {min(max($vdd - 0.05, 1.08), 1.22)}]
set high [expr {$low + 0.1}]
set up [dco::frequency [dco::run pushing_up [dict create coarse_code $coarse medium_code $medium vdd $high] $stop] $high]
set down [dco::frequency [dco::run pushing_down [dict create coarse_code $coarse medium_code $medium vdd $low] $stop] $low]
puts [format "pushing_mhz_per_v = %.3f" [expr {abs($up - $down) / ($high - $low) / 1e6}]]
puts "runs = [expr {[llength $tried] + 2}]"
