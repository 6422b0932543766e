# ngspice raw files, binary and ASCII

# Complex plots are read as their real part, and "flags" says so.
# ngspice's noise summary names some flicker terms twice; "-repeats drop"
# leaves every repeated name out instead of failing.
proc meas::read_raw {path args} {
    set repeats error
    foreach {option value} $args {
        if {$option ne "-repeats" || $value ni {error drop}} {
            error "read_raw: unknown option \"$option $value\", expected -repeats error|drop"
        }
        set repeats $value
    }
    if {![file exists $path]} {
        error "raw file $path does not exist"
    }
    if {![file isfile $path] || ![file readable $path]} {
        error "raw file $path is not a readable file"
    }
    if {[catch {open $path rb} channel]} {
        error "cannot open raw file $path: $channel"
    }
    try {
        set bytes [read $channel]
    } finally {
        close $channel
    }
    if {[string trim $bytes] eq ""} {
        error "raw file $path is empty"
    }

    set position 0
    set plot {}
    set total [string length $bytes]
    while {$position < $total} {
        set plot [ReadPlot $path $bytes position $repeats]
        # skip blank lines between plots
        if {![regexp -start $position -indices {\S} $bytes found]} {
            break
        }
        set position [lindex $found 0]
    }
    return $plot
}

proc meas::ReadPlot {path bytes positionName repeats} {
    upvar 1 $positionName position
    set header [dict create title "" plot "" flags ""]
    set variables {}
    set expected -1
    set points -1
    set format ""
    set inVariables 0
    set lineNumber [LineNumber $bytes $position]

    # header lines up to Binary: or Values:
    while {$format eq ""} {
        set end [string first "\n" $bytes $position]
        if {$end < 0} {
            error "raw file $path: header ends at line $lineNumber without Binary: or Values:"
        }
        set line [string trimright [string range $bytes $position [expr {$end - 1}]] "\r"]
        set position [expr {$end + 1}]
        if {$line in {Binary: Values:}} {
            set format [string trimright $line :]
            break
        }
        if {$inVariables && [regexp {^\s+(\d+)\s+(\S+)\s+(\S+)} $line -> index name kind]} {
            if {$index != [llength $variables]} {
                error "raw file $path line $lineNumber: variable index $index out of sequence"
            }
            lappend variables [string tolower $name]
        } elseif {[regexp {^([A-Za-z][A-Za-z. ]*):\s*(.*)$} $line -> key value]} {
            set value [string trim $value]
            set inVariables 0
            switch -- $key {
                Title    {dict set header title $value}
                Plotname {dict set header plot $value}
                Flags    {dict set header flags $value}
                "No. Variables" {
                    if {![string is entier -strict $value] || $value < 1} {
                        error "raw file $path line $lineNumber: bad variable count \"$value\""
                    }
                    set expected $value
                }
                "No. Points" {
                    if {![string is entier -strict $value] || $value < 0} {
                        error "raw file $path line $lineNumber: bad point count \"$value\""
                    }
                    set points $value
                }
                Variables {
                    set inVariables 1
                    if {[regexp {^(\d+)\s+(\S+)\s+(\S+)} $value -> index name kind]} {
                        lappend variables [string tolower $name]
                    }
                }
                default {}
            }
        } elseif {[string trim $line] ne ""} {
            error "raw file $path line $lineNumber: cannot parse header line \"[Clip $line]\""
        }
        incr lineNumber
    }

    # header consistency
    if {$expected < 0} {
        error "raw file $path: header has no \"No. Variables\" line"
    }
    if {$points < 0} {
        error "raw file $path: header has no \"No. Points\" line"
    }
    if {[llength $variables] != $expected} {
        error "raw file $path: header promises $expected variables but lists [llength $variables]"
    }
    if {$points == 0} {
        error "raw file $path: plot \"[dict get $header plot]\" has no points"
    }
    set repeated {}
    if {[llength [lsort -unique $variables]] != $expected} {
        if {$repeats eq "error"} {
            error "raw file $path: variable names repeat"
        }
        foreach name [lsort -unique $variables] {
            if {[llength [lsearch -all -exact $variables $name]] > 1} {
                lappend repeated $name
            }
        }
    }
    set complex [expr {"complex" in [string tolower [dict get $header flags]]}]

    if {$format eq "Binary"} {
        set values [ReadBinary $path $bytes position $points $expected $complex]
    } else {
        set values [ReadAscii $path $bytes position $points $expected $complex [incr lineNumber]]
    }

    # flat rows to columns in one pass
    set columns {}
    set script {}
    set body {}
    set result list
    for {set i 0} {$i < $expected} {incr i} {
        lappend columns value$i
        append script "set column$i {}\n"
        append body "lappend column$i \$value$i\n"
        append result " \$column$i"
    }
    append script "foreach [list $columns] \$values [list $body]\n" $result
    set lists [apply [list values $script] $values]
    set data [dict create]
    set kept {}
    foreach name $variables list $lists {
        if {$name in $repeated} continue
        CheckFinite $path $name $list
        dict set data $name $list
        lappend kept $name
    }
    dict set header names $kept
    dict set header points $points
    dict set header data $data
    return $header
}

proc meas::ReadBinary {path bytes positionName points variables complex} {
    upvar 1 $positionName position
    set width [expr {$complex ? 16 : 8}]
    set size [expr {$points * $variables * $width}]
    set available [expr {[string length $bytes] - $position}]
    if {$available < $size} {
        error "raw file $path is truncated: $available of $size data bytes for $points points"
    }
    binary scan $bytes @${position}q[expr {$size / 8}] values
    set position [expr {$position + $size}]
    if {$complex} {
        set values [lmap {real imaginary} $values {set real}]
    }
    return $values
}

# NaN makes max fail, so only a bad vector pays for the slow search
proc meas::CheckFinite {path name values} {
    if {![catch {
        expr {abs([tcl::mathfunc::max {*}$values]) != Inf && abs([tcl::mathfunc::min {*}$values]) != Inf}
    } finite] && $finite} {
        return
    }
    set point 0
    foreach value $values {
        if {$value != $value || abs($value) == Inf} {
            error "raw file $path: $name at point $point is $value"
        }
        incr point
    }
}

proc meas::ReadAscii {path bytes positionName points variables complex lineNumber} {
    upvar 1 $positionName position
    set values {}
    set point 0
    set slot -1
    set total [string length $bytes]
    while {$point < $points} {
        if {$position >= $total} {
            error "raw file $path is truncated: $point of $points points"
        }
        set end [string first "\n" $bytes $position]
        if {$end < 0} {
            set end $total
        }
        set line [string range $bytes $position [expr {$end - 1}]]
        set position [expr {$end + 1}]
        if {[regexp {^[A-Za-z]} $line]} {
            error "raw file $path is truncated: $point of $points points before line $lineNumber"
        }
        foreach token [regexp -all -inline {\S+} $line] {
            if {$slot < 0} {
                if {![string is entier -strict $token] || $token != $point} {
                    error "raw file $path line $lineNumber: expected point index $point, got \"[Clip $token]\""
                }
            } else {
                if {$complex} {
                    set token [lindex [split $token ,] 0]
                }
                if {![string is double -strict $token] || $token != $token || abs($token) == Inf} {
                    error "raw file $path line $lineNumber: value \"[Clip $token]\" is not a number"
                }
                lappend values [expr {double($token)}]
            }
            if {[incr slot] == $variables} {
                set slot -1
                incr point
            }
        }
        incr lineNumber
    }
    return $values
}

proc meas::LineNumber {bytes position} {
    return [expr {[regexp -all "\n" [string range $bytes 0 $position-1]] + 1}]
}

proc meas::Clip {text} {
    set text [regsub -all {[^[:print:]]} $text ?]
    if {[string length $text] > 40} {
        set text "[string range $text 0 36]..."
    }
    return $text
}

# one vector by name, with or without v(...)
proc meas::vector {raw name} {
    set data [dict get $raw data]
    set wanted [string tolower [string trim $name]]
    set candidates [list $wanted]
    if {[regexp {^v\((.*)\)$} $wanted -> bare]} {
        lappend candidates $bare
    } else {
        lappend candidates "v($wanted)"
    }
    foreach candidate $candidates {
        if {[dict exists $data $candidate]} {
            return [dict get $data $candidate]
        }
    }
    set names [dict keys $data]
    if {[llength $names] > 12} {
        set names [concat [lrange $names 0 11] ...]
    }
    error "no vector \"$name\" in plot \"[dict get $raw plot]\" (has [join $names {, }])"
}
