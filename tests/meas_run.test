# meas::run_ngspice
source [file join [file dirname [file normalize [info script]]] cases meas_common.tcl]

set stub [file join $cases meas_ngspice_stub.sh]

# stand-in ngspice for one test
proc with_stub {mode body} {
    global stub scratch
    set ::env(MEAS_NGSPICE) $stub
    set ::env(MEAS_STUB_MODE) $mode
    set ::env(MEAS_STUB_RAW) [file join $scratch stub.raw]
    try {
        uplevel 1 $body
    } finally {
        unset ::env(MEAS_NGSPICE) ::env(MEAS_STUB_MODE) ::env(MEAS_STUB_RAW)
    }
}

# a raw file left by an earlier run
proc stale {name} {
    global scratch
    set path [file join $scratch $name]
    meas_write_raw $path {time v(out)} {{0 0} {1e-9 1.2}}
    file mtime $path [expr {[clock seconds] - 3600}]
    return $path
}

test run-1.1 {good run writes a fresh raw file} -body {
    set old [stale meas_raw.bin]
    set log [meas_sim meas_raw.cir meas_raw.bin]
    set raw [meas::read_raw $old]
    list [string match {*binary raw file*} $log] \
        [expr {[file mtime $old] >= [clock seconds] - 60}] [dict get $raw title]
} -result {1 1 {meas raw-file reader reference}}

test run-1.2 {-log keeps the log and replaces an old one} -body {
    set log [makeFile "Error: from an older run" run.log]
    set text [meas_sim meas_raw.cir meas_raw.bin -log $log]
    set channel [open $log]
    set kept [read $channel]
    close $channel
    list [string equal $kept $text] [string match *Error* $kept]
} -result {1 0}

test run-2.1 {aborting deck with a stale raw file fails} -body {
    stale meas_error.bin
    meas_sim meas_error.cir meas_error.bin
} -returnCodes error -match glob -result {ngspice on */meas_error.cir exited with status 1*}

test run-2.2 {the stale raw file is gone after the failed run} -body {
    set old [stale meas_error.bin]
    catch {meas_sim meas_error.cir meas_error.bin}
    file exists $old
} -result 0

test run-2.3 {exit 0 without a raw file fails, stale file present} -body {
    stale stub.raw
    with_stub quiet {meas_sim meas_raw.cir stub.raw}
} -returnCodes error -match glob -result {ngspice on * wrote no raw file */stub.raw}

test run-2.4 {raw file older than the run fails} -body {
    with_stub old {meas_sim meas_raw.cir stub.raw}
} -returnCodes error -match glob -result {raw file */stub.raw is older than the run of *}

test run-2.5 {aborted simulation with exit 0 fails} -body {
    with_stub aborted {meas_sim meas_raw.cir stub.raw}
} -returnCodes error -match glob -result {ngspice on * reported "tran simulation(s) aborted"}

test run-2.6 {an Error line with exit 0 fails} -body {
    with_stub error {meas_sim meas_raw.cir stub.raw}
} -returnCodes error -match glob -result {ngspice on * reported "Error: no such vector v(out)"}

test run-2.7 {non-zero exit fails} -body {
    with_stub status {meas_sim meas_raw.cir stub.raw}
} -returnCodes error -match glob -result {ngspice on * exited with status 3*stub failure}

test run-2.8 {a hung run times out} -body {
    with_stub sleep {meas_sim meas_raw.cir stub.raw -timeout_s 1}
} -returnCodes error -match glob -result {ngspice on * timed out after 1 s}

test run-2.9 {missing deck fails} -body {
    meas_sim meas_nothing.cir nothing.raw
} -returnCodes error -match glob -result {ngspice deck */meas_nothing.cir does not exist*}

test run-2.10 {missing ngspice binary fails} -body {
    set ::env(MEAS_NGSPICE) [file join $scratch no_such_ngspice]
    try {
        meas_sim meas_raw.cir meas_raw.bin
    } finally {
        unset ::env(MEAS_NGSPICE)
    }
} -returnCodes error -match glob -result {ngspice on * exited with status 127*}

meas_done
