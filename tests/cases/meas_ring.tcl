# Synthetic 16-phase ring records for the start-up cases
proc meas_ring {args} {
    set o [dict merge {
        period 1.6e-9 start 18e-9 stop 35e-9 step 10e-12
        amplitude 0.5 spacing 1 mode differential
    } $args]
    dict with o {}
    set pi [expr {acos(-1)}]

    # the ring is frozen a quarter period before d_0 first rises
    set release [expr {$start - $period / 4}]
    set times {}
    set diffs [lrepeat 8 {}]
    set count [expr {int(round($stop / $step))}]
    for {set i 0} {$i <= $count} {incr i} {
        set time [expr {$i * $step}]
        lappend times $time
        set cycle [expr {(max($time, $release) - $start) / $period}]
        for {set k 0} {$k < 8} {incr k} {
            set angle [expr {2 * $pi * ($cycle - $spacing * $k / 16.0)}]
            set differential [expr {$amplitude * tanh(3 * sin($angle))}]
            switch -- $mode {
                differential {set value $differential}
                common {set value 0.0}
                residue {set value [expr {0.04 * $differential}]}
            }
            lset diffs $k end+1 $value
        }
    }
    return [list $times $diffs]
}
