# Shared set-up of the meas suites
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set cases [file dirname [file normalize [info script]]]
set tests [file dirname $cases]
lappend auto_path [file join [file dirname $tests] meas]
package require meas 1.0

# scratch folder outside the work tree, removed by meas_done
if {![info exists scratch]} {
    close [file tempfile scratch meas_test]
    file delete $scratch
    file mkdir $scratch
    configure -tmpdir $scratch
}

proc meas_done {} {
    global scratch
    file delete -force {*}[glob -nocomplain -directory $scratch *]
    cleanupTests
    file delete -force $scratch
}

# expected is {values tolerance}
proc near {expected actual} {
    lassign $expected values tolerance
    if {[llength $values] != [llength $actual]} {
        return 0
    }
    foreach want $values got $actual {
        if {![string is double -strict $got] || abs($got - $want) > $tolerance} {
            return 0
        }
    }
    return 1
}
customMatch near near

# run a deck from tests/cases in the scratch folder
proc meas_sim {deck raw args} {
    global cases scratch
    set here [pwd]
    cd $scratch
    try {
        return [meas::run_ngspice [file join $cases $deck] [file join $scratch $raw] {*}$args]
    } finally {
        cd $here
    }
}

# raw file from rows of numbers, ngspice layout
proc meas_write_raw {path names rows {format binary} {flags real}} {
    set channel [open $path wb]
    puts -nonewline $channel "Title: synthetic\nDate: none\nPlotname: Transient Analysis\n"
    puts -nonewline $channel "Flags: $flags\nNo. Variables: [llength $names]\n"
    puts -nonewline $channel "No. Points: [llength $rows]\nVariables:\n"
    set index 0
    foreach name $names {
        set kind [expr {$index ? "voltage" : "time"}]
        puts -nonewline $channel "\t$index\t$name\t$kind\n"
        incr index
    }
    if {$format eq "binary"} {
        puts -nonewline $channel "Binary:\n"
        foreach row $rows {
            foreach value $row {
                if {$flags eq "complex"} {
                    puts -nonewline $channel [binary format qq {*}$value]
                } else {
                    puts -nonewline $channel [binary format q $value]
                }
            }
        }
    } else {
        puts -nonewline $channel "Values:\n"
        set point 0
        foreach row $rows {
            set prefix " $point"
            foreach value $row {
                puts -nonewline $channel "$prefix\t[join $value ,]\n"
                set prefix ""
            }
            puts -nonewline $channel "\n"
            incr point
        }
    }
    close $channel
}

# edit a copy of a file as text
proc meas_edit {from to pattern replacement} {
    set channel [open $from rb]
    set text [read $channel]
    close $channel
    if {![regsub $pattern $text $replacement text]} {
        error "meas_edit: no match for $pattern in $from"
    }
    set channel [open $to wb]
    puts -nonewline $channel $text
    close $channel
    return $to
}

# a time grid with uneven steps between low and high
proc meas_grid {stop low high} {
    set times {0.0}
    set time 0.0
    set n 0
    while {$time < $stop} {
        set fraction [expr {0.5 + 0.5 * sin(0.7 * [incr n])}]
        set time [expr {min($stop, $time + $low + ($high - $low) * $fraction)}]
        lappend times $time
    }
    return $times
}

# trapezoid clock, 0 to 1.2 V, 40 ps ramps, first rise at delay
proc meas_clock {times period {delay 0.0} {high 0.6}} {
    set ramp 40e-12
    lmap time $times {
        set phase [expr {fmod($time - $delay + 10 * $period, $period)}]
        set width [expr {$high * $period}]
        if {$phase < $ramp} {
            expr {1.2 * $phase / $ramp}
        } elseif {$phase < $width} {
            expr {1.2}
        } elseif {$phase < $width + $ramp} {
            expr {1.2 * (1 - ($phase - $width) / $ramp)}
        } else {
            expr {0.0}
        }
    }
}
