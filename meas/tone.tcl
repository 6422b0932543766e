# Single-frequency DFT on the simulator's time grid

# Returns {magnitude phase} of v = magnitude * cos(2 pi f t + phase), over
# the largest whole number of periods after -after.
proc meas::tone {t v f args} {
    set options [options tone $args {after {}}]
    number frequency $f
    if {$f <= 0} {
        error "tone: frequency must be positive, got $f"
    }
    check_waveform tone $t $v
    set begin [dict get $options after]
    if {$begin eq ""} {
        set begin [lindex $t 0]
    }
    number -after $begin
    set begin [expr {max(double($begin), [lindex $t 0])}]
    set periods [expr {int(floor(([lindex $t end] - $begin) * $f * (1 + 1e-12)))}]
    if {$periods < 1} {
        error "tone: record after $begin s holds less than one period of $f Hz"
    }
    set finish [expr {min($begin + $periods / $f, [lindex $t end])}]

    # samples inside the window with interpolated ends
    set times [list $begin]
    set values [list [value_at $t $v $begin]]
    foreach time $t value $v {
        if {$time > $begin && $time < $finish} {
            lappend times $time
            lappend values $value
        }
    }
    lappend times $finish
    lappend values [value_at $t $v $finish]

    # trapezoidal sum
    set omega [expr {2 * acos(-1) * $f}]
    set real 0.0
    set imaginary 0.0
    set previousTime {}
    foreach time $times value $values {
        set x [expr {$value * cos($omega * $time)}]
        set y [expr {-$value * sin($omega * $time)}]
        if {$previousTime ne ""} {
            set step [expr {$time - $previousTime}]
            set real [expr {$real + 0.5 * $step * ($x + $previousX)}]
            set imaginary [expr {$imaginary + 0.5 * $step * ($y + $previousY)}]
        }
        set previousTime $time
        set previousX $x
        set previousY $y
    }
    set scale [expr {2.0 / ($finish - $begin)}]
    set real [expr {$real * $scale}]
    set imaginary [expr {$imaginary * $scale}]
    return [list [expr {hypot($real, $imaginary)}] [expr {atan2($imaginary, $real)}]]
}
