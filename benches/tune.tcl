# tune: coarse-then-medium search for 2.440 GHz on the transistors, seeded by
# a fit, then supply pushing at the code found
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

# Seed: one run stepping through three coarse codes at medium 32, each read
# over seven nanoseconds (two ring periods at least). A code step kicks the
# cascode bias as en does, so these frequencies only place the search, and
# the vring readings give each clean run its first guess.
set seeds {4 9 14}
set windows {{5e-9 12e-9} {17e-9 24e-9} {29e-9 36e-9}}
set seed_params [dict create coarse_code 4 medium_code 32 coarse_code1 9 medium_code1 32 \
    coarse_code2 14 medium_code2 32 t_code1 12n t_code2 24n vring_start 0.7]
set raw [dco::run tune_seed $seed_params 36n {v(rf_out) v(xdut.vring)} 0]
set time [meas::vector $raw time]
set fit {}
set ring_fit {}
foreach coarse $seeds window $windows {
    lassign $window from to
    set frequency [dco::frequency $raw $vdd $from $to 9]
    lappend fit [list [units $coarse 32] $frequency]
    lappend ring_fit [list [units $coarse 32] [meas::average $time [meas::vector $raw v(xdut.vring)] $from $to]]
    puts [format "seed (%d,32): f = %.6f GHz" $coarse [expr {$frequency / 1e9}]]
}

# quadratic through the three seeds, solved for the target by Newton steps
proc fitted {fit units} {
    set sum 0.0
    foreach point $fit {
        lassign $point ui fi
        set term $fi
        foreach other $fit {
            set uj [lindex $other 0]
            if {$uj != $ui} {
                set term [expr {$term * ($units - $uj) / double($ui - $uj)}]
            }
        }
        set sum [expr {$sum + $term}]
    }
    return $sum
}
proc slope {fit units} {
    expr {([fitted $fit [expr {$units + 1.0}]] - [fitted $fit [expr {$units - 1.0}]]) / 2.0}
}
set guess [lindex $fit 1 0]
for {set i 0} {$i < 20} {incr i} {
    set guess [expr {$guess + ($target - [fitted $fit $guess]) / [slope $fit $guess]}]
}
# A target outside the code range leaves the search at the end code, whose
# frequency is then reported and judged.
if {$guess < 0 || $guess > [units 15 63]} {
    puts [format "the fit puts 2.44 GHz at %.1f units, outside the code range" $guess]
    set guess [expr {max(0, min([units 15 63], $guess))}]
}

# Clean runs, each from its own settled start: the fit's slope corrects
# each one until the code repeats. Only these frequencies are reported. The
# first run finds its vring with a first 8 ns run from the seed fit's, and
# each later one starts from the run before, moved along the fit.
set tried {}
proc run_code {coarse medium} {
    global tried vdd stop settle ring_fit
    set units [units $coarse $medium]
    set name tune[llength $tried]
    set params [dict create coarse_code $coarse medium_code $medium]
    if {![llength $tried]} {
        set raw [dco::run $name [dict merge $params [dict create vring_start [format %.4f [fitted $ring_fit $units]]]] $stop]
    } else {
        lassign [lindex $tried end] before - - - ring
        set guess [expr {$ring + [fitted $ring_fit $units] - [fitted $ring_fit $before]}]
        set raw [dco::settled_run $name $params $guess $stop $settle]
    }
    set frequency [dco::frequency $raw $vdd $settle]
    set time [meas::vector $raw time]
    set ring [meas::average $time [meas::vector $raw v(xdut.vring)] $settle [lindex $time end]]
    lappend tried [list $units $frequency $coarse $medium $ring]
    puts [format "run %d: code (%d,%d) f = %.6f GHz" [llength $tried] $coarse $medium [expr {$frequency / 1e9}]]
    return $frequency
}
set next $guess
for {set step 0} {$step < 3} {incr step} {
    lassign [code_of $next] coarse medium
    if {[lsearch -exact -index 0 $tried [units $coarse $medium]] >= 0} {
        break
    }
    set frequency [run_code $coarse $medium]
    set units [units $coarse $medium]
    set next [expr {$units + ($target - $frequency) / [slope $fit $units]}]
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
