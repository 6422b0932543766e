# meas::read_raw and meas::vector
source [file join [file dirname [file normalize [info script]]] cases meas_common.tcl]

# reference raw files from ngspice
set simulated [expr {![catch {meas_sim meas_raw.cir meas_raw.bin} simulation]}]
testConstraint simulated $simulated
set binary [file join $scratch meas_raw.bin]
set ascii [file join $scratch meas_raw.asc]

test raw-1.1 {ngspice writes both reference files} -body {
    list $simulated [file exists $binary] [file exists $ascii]
} -result {1 1 1}

test raw-1.2 {binary header} -constraints simulated -body {
    set raw [meas::read_raw $binary]
    list [dict get $raw title] [dict get $raw plot] [dict get $raw flags] \
        [dict get $raw names] [expr {[dict get $raw points] > 1000}] \
        [expr {[llength [meas::vector $raw time]] == [dict get $raw points]}]
} -result {{meas raw-file reader reference} {Transient Analysis} real {time v(ramp) v(hold) v(slow) v(fast) v(xdut.ph0)} 1 1}

test raw-1.3 {binary and ASCII agree} -constraints simulated -body {
    set first [meas::read_raw $binary]
    set second [meas::read_raw $ascii]
    set worst 0.0
    foreach name [dict get $first names] {
        foreach a [meas::vector $first $name] b [meas::vector $second $name] {
            set worst [expr {max($worst, abs($a - $b) / max(abs($a), 1e-9))}]
        }
    }
    list [string equal [dict get $first names] [dict get $second names]] \
        [expr {[dict get $first points] == [dict get $second points]}] [expr {$worst < 1e-12}]
} -result {1 1 1}

test raw-1.4 {known values at known times} -constraints simulated -body {
    set raw [meas::read_raw $binary]
    set t [meas::vector $raw time]
    list [lindex $t 0] [lindex $t end] \
        [meas::value_at $t [meas::vector $raw ramp] 1e-9] \
        [meas::value_at $t [meas::vector $raw ramp] 0.5e-9] \
        [meas::value_at $t [meas::vector $raw ramp] 4e-9] \
        [meas::value_at $t [meas::vector $raw hold] 3.3e-9]
} -match near -result {{0 6e-9 0.6 0.3 1.2 0.75} 1e-9}

test raw-1.5 {ngspice sines at 1.55 and 2.44 GHz} -constraints simulated -body {
    set raw [meas::read_raw $ascii]
    set t [meas::vector $raw time]
    list [meas::frequency $t [meas::vector $raw slow] 0.6 -after 0.5e-9] \
        [meas::frequency $t [meas::vector $raw fast] 0.6 -after 0.5e-9]
} -match near -result {{1.55e9 2.44e9} 2e5}

test raw-2.1 {names match any case, with or without v()} -constraints simulated -body {
    set raw [meas::read_raw $binary]
    set reference [meas::vector $raw v(xdut.ph0)]
    list [string equal $reference [meas::vector $raw XDUT.PH0]] \
        [string equal $reference [meas::vector $raw V(xdut.ph0)]] \
        [string equal [meas::vector $raw slow] [meas::vector $raw v(slow)]] \
        [string equal [meas::vector $raw slow] [meas::vector $raw fast]]
} -result {1 1 1 0}

test raw-2.2 {absent vector fails} -constraints simulated -body {
    meas::vector [meas::read_raw $binary] v(ph9)
} -returnCodes error -match glob -result {no vector "v(ph9)"*}

# damaged files
test raw-3.1 {missing file fails} -body {
    meas::read_raw [file join $scratch nowhere.raw]
} -returnCodes error -match glob -result {raw file * does not exist}

test raw-3.2 {empty file fails} -body {
    meas::read_raw [makeFile {} empty.raw]
} -returnCodes error -match glob -result {raw file * is empty}

test raw-3.3 {garbled ASCII header fails} -constraints simulated -body {
    meas::read_raw [meas_edit $ascii [file join $scratch garbled.asc] {No\. Variables: 6} {No. Var?ables 6}]
} -returnCodes error -match glob -result {*cannot parse header line "No. Var?ables 6"}

test raw-3.4 {garbled binary header fails} -constraints simulated -body {
    meas::read_raw [meas_edit $binary [file join $scratch garbled.bin] {Plotname: } "\x01\xfe\x00\x7f"]
} -returnCodes error -match glob -result {*cannot parse header line*}

test raw-3.5 {repeated names fail by default} -constraints simulated -body {
    meas::read_raw [meas_edit $ascii [file join $scratch repeated.asc] {\tv\(slow\)\t} "\tv(hold)\t"]
} -returnCodes error -match glob -result {*variable names repeat}

test raw-3.6 {repeated names dropped on request, the rest read} -constraints simulated -body {
    set raw [meas::read_raw [meas_edit $ascii [file join $scratch repeated.asc] {\tv\(slow\)\t} "\tv(hold)\t"] -repeats drop]
    list [dict get $raw names] [format %.3f [lindex [meas::vector $raw ramp] end]]
} -result {{time v(ramp) v(fast) v(xdut.ph0)} 1.200}

test raw-3.7 {unknown option fails} -constraints simulated -body {
    meas::read_raw $ascii -repeats keep
} -returnCodes error -match glob -result {read_raw: unknown option*}

test raw-3.5 {text that is no raw file fails} -body {
    meas::read_raw [makeFile "* a SPICE deck\nr1 a b 1k\n.end" deck.raw]
} -returnCodes error -match glob -result {*cannot parse header line "\* a SPICE deck"}

test raw-3.6 {wrong variable count fails} -constraints simulated -body {
    meas::read_raw [meas_edit $binary [file join $scratch count.bin] {No\. Variables: 6} {No. Variables: 7}]
} -returnCodes error -match glob -result {*promises 7 variables but lists 6}

test raw-3.7 {truncated binary file fails} -constraints simulated -body {
    set copy [file join $scratch truncated.bin]
    file copy -force $binary $copy
    file stat $copy info
    set channel [open $copy r+]
    chan truncate $channel [expr {$info(size) - 8}]
    close $channel
    meas::read_raw $copy
} -returnCodes error -match glob -result {raw file * is truncated*}

test raw-3.8 {truncated ASCII file fails} -constraints simulated -body {
    set copy [file join $scratch truncated.asc]
    file copy -force $ascii $copy
    set channel [open $copy r+]
    chan truncate $channel [expr {[file size $ascii] / 2}]
    close $channel
    meas::read_raw $copy
} -returnCodes error -match glob -result {raw file * is truncated*}

test raw-3.9 {more points promised than written fails} -constraints simulated -body {
    set raw [meas::read_raw $binary]
    set promised [expr {[dict get $raw points] + 1}]
    meas::read_raw [meas_edit $binary [file join $scratch short.bin] \
        {No\. Points: \d+} "No. Points: $promised"]
} -returnCodes error -match glob -result {raw file * is truncated*}

test raw-3.10 {non-numeric ASCII value fails} -constraints simulated -body {
    meas::read_raw [meas_edit $ascii [file join $scratch word.asc] \
        {\n 2\t[^\n]*\n\t[^\n]*\n} "\n 2\t2e-12\n\t0.1x\n"]
} -returnCodes error -match glob -result {*value "0.1x" is not a number}

test raw-3.11 {NaN in binary data fails} -body {
    set path [file join $scratch nan.bin]
    meas_write_raw $path {time v(a)} {{0 0} {1e-9 NaN} {2e-9 1}}
    meas::read_raw $path
} -returnCodes error -match glob -result {*v(a) at point 1 is NaN}

test raw-3.12 {plot with no points fails} -body {
    set path [file join $scratch none.bin]
    meas_write_raw $path {time v(a)} {}
    meas::read_raw $path
} -returnCodes error -match glob -result {*has no points}

# layouts
test raw-4.1 {several plots give the last} -constraints simulated -body {
    set tail [file join $scratch tail.asc]
    meas_write_raw $tail {time v(a)} {{0 0.25} {1e-9 0.5} {2e-9 0.75}} ascii
    set both [file join $scratch both.raw]
    set channel [open $both wb]
    foreach part [list $binary $tail] {
        set source [open $part rb]
        puts -nonewline $channel [read $source]
        close $source
    }
    close $channel
    set raw [meas::read_raw $both]
    list [dict get $raw names] [dict get $raw points] [meas::vector $raw a]
} -result {{time v(a)} 3 {0.25 0.5 0.75}}

test raw-4.2 {binary plot after an ASCII one} -constraints simulated -body {
    set head [file join $scratch head.asc]
    meas_write_raw $head {time v(a)} {{0 0.25} {1e-9 0.5}} ascii
    set both [file join $scratch both2.raw]
    set channel [open $both wb]
    foreach part [list $head $binary] {
        set source [open $part rb]
        puts -nonewline $channel [read $source]
        close $source
    }
    close $channel
    set raw [meas::read_raw $both]
    list [lindex [dict get $raw names] end] [expr {[dict get $raw points] > 1000}]
} -result {v(xdut.ph0) 1}

test raw-4.3 {complex binary gives the real part} -body {
    set path [file join $scratch complex.bin]
    meas_write_raw $path {frequency v(out)} {{{1e3 0} {0.5 -0.25}} {{1e6 0} {-2 3}}} binary complex
    set raw [meas::read_raw $path]
    list [dict get $raw flags] [meas::vector $raw frequency] [meas::vector $raw out]
} -result {complex {1000.0 1000000.0} {0.5 -2.0}}

test raw-4.4 {complex ASCII gives the real part} -body {
    set path [file join $scratch complex.asc]
    meas_write_raw $path {frequency v(out)} {{{1e3 0} {0.5 -0.25}} {{1e6 0} {-2 3}}} ascii complex
    set raw [meas::read_raw $path]
    list [meas::vector $raw frequency] [meas::vector $raw out]
} -result {{1000.0 1000000.0} {0.5 -2.0}}

test raw-4.5 {point count padded with spaces, as ngspice -r writes it} -constraints simulated -body {
    set padded [meas_edit $binary [file join $scratch padded.bin] {(No\. Points: \d+)\n} "\\1    \n"]
    set raw [meas::read_raw $padded]
    expr {[dict get $raw points] == [llength [meas::vector $raw time]]}
} -result 1

meas_done
