# trim_split: edge errors of one mismatch sample at the ring nodes, at the
# restorer outputs and at rf_out, from one run of the whole DCO
source [file join [file dirname [info script]] dco_run.tcl]
source [file join [file dirname [info script]] trim_edges.tcl]

set vdd $env(SIGNOFF_VDD)
set settle 21e-9
set save {v(rf_out) v(ro_clk)}
foreach phase {0 4 8 12} {
    lappend save v(xdut.ph$phase) v(xdut.xcore.p$phase)
}
set raw [dco::run split [trim::main_code] 29n $save]
set time [meas::vector $raw time]

# Data phase 4k falls where ring node p(4k) falls through p(4k+8)
proc level_errors {edges reference period} {
    set edges [lsort -real $edges]
    lassign [meas::intervals $edges -reference $reference -min_groups 3] a b c d
    return [trim::edge_errors [list $a $b $c $d] $period]
}

lassign [trim::ring_edges $raw $vdd $settle] falls period
set reference [expr {[lindex $falls 0] - $period / 16}]
set ring {}
set restored {}
foreach k {0 1 2 3} {
    set phase [expr {4 * $k}]
    set opposite [expr {($phase + 8) % 16}]
    set difference [lmap high [meas::vector $raw v(xdut.xcore.p$phase)] low [meas::vector $raw v(xdut.xcore.p$opposite)] {expr {$high - $low}}]
    lappend ring {*}[meas::crossings $time $difference 0 -fall -after [expr {$reference - 3 * $period / 16}]]
    lappend restored {*}[meas::crossings $time [meas::vector $raw v(xdut.ph$phase)] [expr {$vdd / 2}] -fall -after [expr {$reference - $period / 8}]]
}

# the ring and restored edges of phase 0 come before the reference edge of rf_out
set first_ring [lindex [lsort -real $ring] 0]
set first_restored [lindex [lsort -real $restored] 0]
set ring_errors [level_errors $ring $first_ring $period]
set restored_errors [level_errors $restored $first_restored $period]
lassign [trim::intervals $raw $vdd $settle] paths period
set output_errors [trim::edge_errors $paths $period]

foreach name {ring restored output} {
    foreach k {0 1 2 3} error [set ${name}_errors] {
        puts [format "%s_error%d_ps = %.4f" $name $k [expr {$error * 1e12}]]
    }
}
puts [format "output_spread_ps = %.4f" [expr {[meas::spread $paths] * 1e12}]]
