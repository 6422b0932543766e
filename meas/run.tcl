# One guarded ngspice run

# The raw file and the log are deleted first, so a run that aborts can
# never leave the previous run's raw file to be read in its place.
proc meas::run_ngspice {deck raw args} {
    set options [options run_ngspice $args {log {} timeout_s 1800}]
    set limit [count -timeout_s [dict get $options timeout_s] 1]
    set log [dict get $options log]
    if {![file isfile $deck] || ![file readable $deck]} {
        error "ngspice deck $deck does not exist or is not readable"
    }
    set program ngspice
    if {[info exists ::env(MEAS_NGSPICE)] && $::env(MEAS_NGSPICE) ne ""} {
        set program $::env(MEAS_NGSPICE)
    }

    # stale outputs
    set keepLog [expr {$log ne ""}]
    if {!$keepLog} {
        set channel [file tempfile log meas_ngspice.log]
        close $channel
    }
    foreach stale [list $raw $log] {
        if {[catch {file delete -force -- $stale} message]} {
            error "cannot delete $stale before the run: $message"
        }
    }

    set start [clock seconds]
    set failed [catch {
        exec timeout -k 10 $limit $program -b $deck >& $log
    } message details]
    if {[file exists $log]} {
        set channel [open $log r]
        set text [read $channel]
        close $channel
    } else {
        set text ""
    }
    if {!$keepLog} {
        file delete -force -- $log
        set where ""
    } else {
        set where " (log in $log)"
    }

    # exit status
    if {$failed} {
        set code [dict get $details -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
            if {$status == 124 || $status == 137} {
                error "ngspice on $deck timed out after $limit s$where"
            }
            error "ngspice on $deck exited with status $status$where[Tail $text]"
        }
        error "ngspice on $deck could not run: $message"
    }

    # errors that leave the exit status at 0
    foreach line [split $text \n] {
        if {[regexp {^(Error|ERROR)\M} $line] || [string match "*simulation(s) aborted*" $line]} {
            error "ngspice on $deck reported \"[string trim $line]\"$where"
        }
    }

    if {![file exists $raw]} {
        error "ngspice on $deck wrote no raw file $raw$where"
    }
    if {[file mtime $raw] < $start} {
        error "raw file $raw is older than the run of $deck$where"
    }
    return $text
}

proc meas::Tail {text} {
    set lines [lrange [split [string trim $text] \n] end-4 end]
    if {![llength $lines]} {
        return ""
    }
    return ":\n[join $lines \n]"
}
