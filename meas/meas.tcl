# Waveform measurements on ngspice raw files
namespace eval meas {
    variable home [file dirname [file normalize [info script]]]
}

# argument checks shared by the other files
proc meas::number {what value} {
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        error "$what must be a finite number, got \"$value\""
    }
    return $value
}

proc meas::count {what value {least 0}} {
    if {![string is entier -strict $value] || $value < $least} {
        error "$what must be an integer of at least $least, got \"$value\""
    }
    return $value
}

# parse -name value pairs against a dict of defaults; flags map to a value
proc meas::options {command arguments defaults {flags {}}} {
    set result $defaults
    while {[llength $arguments]} {
        set arguments [lassign $arguments name]
        if {[dict exists $flags $name]} {
            dict set result {*}[dict get $flags $name]
            continue
        }
        set key [string range $name 1 end]
        if {[string index $name 0] ne "-" || ![dict exists $defaults $key]} {
            set known [lmap k [dict keys $defaults] {string cat - $k}]
            lappend known {*}[dict keys $flags]
            error "$command: unknown option \"$name\", expected one of [join $known {, }]"
        }
        if {![llength $arguments]} {
            error "$command: option $name needs a value"
        }
        set arguments [lassign $arguments value]
        dict set result $key $value
    }
    return $result
}

# time and sample lists of one waveform
proc meas::check_waveform {command t v} {
    set n [llength $t]
    if {$n != [llength $v]} {
        error "$command: time has $n samples but the waveform has [llength $v]"
    }
    if {$n < 2} {
        error "$command: waveform has $n samples, needs at least 2"
    }
    set previous -Inf
    set index 0
    foreach time $t value $v {
        if {![string is double -strict $time] || $time != $time} {
            error "$command: time sample $index is not a number: \"$time\""
        }
        if {![string is double -strict $value] || $value != $value} {
            error "$command: waveform sample $index is not a number: \"$value\""
        }
        if {$time < $previous} {
            error "$command: time goes backwards at sample $index ($previous to $time)"
        }
        set previous $time
        incr index
    }
}

apply {{home} {
    foreach file {raw.tcl edges.tcl startup.tcl run.tcl tone.tcl} {
        uplevel #0 [list source [file join $home $file]]
    }
}} $meas::home

namespace eval meas {
    namespace export read_raw vector crossings frequency intervals spread \
        value_at average startup run_ngspice tone
}

package provide meas 1.0
