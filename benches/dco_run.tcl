# One transient run of the whole DCO inside a command bench
lappend auto_path [file join [file dirname [file normalize [info script]]] .. meas]
package require meas

namespace eval dco {
    variable benches [file dirname [file normalize [info script]]]
    variable count 0
}

# Write a deck that holds the corner's header and cells, the DUT, its
# stimulus and the settled start, then the given .params; run it and return
# the raw file's data. Unless find_vring is 0, a first 8 ns run from the
# vring_start in params finds vring's running value, and the run that is
# written starts there. Every run has its own deck and raw file.
proc dco::run {name params stop {save {v(rf_out) v(ro_clk) v(xdut.vring) i(vsupply)}} {find_vring 1}} {
    variable benches
    variable count
    incr count
    set folder $::env(SIGNOFF_DIR)
    set deck [file join $folder $name.sp]
    set raw [file join $folder $name.raw]
    set lines [list "* $name" \
        ".include $::env(SIGNOFF_HEADER)" \
        ".include $::env(SIGNOFF_NETLIST)" \
        ".include [file join $benches stimulus.sp]" \
        ".include [file join $benches dut.sp]" \
        ".include [file join $benches settled.sp]"]
    dict for {key value} $params {
        lappend lines ".param $key=$value"
    }
    lappend lines ".tran 5p $stop" ".control"
    if {$find_vring} {
        lappend lines "tran 5p 8n" "meas tran vring_run avg v(xdut.vring) from=6n to=8n" \
            "alterparam vring_start=\$&vring_run" "reset"
    }
    lappend lines "run" "write $raw $save" ".endc" ".end"
    set channel [open $deck w]
    puts $channel [join $lines \n]
    close $channel
    # ngspice's DC search fails on a few codes and corners; one retry with
    # another shunt to ground (an option, so the netlist and its mismatch
    # sample stay the same) finds the point there.
    if {[catch {meas::run_ngspice $deck $raw -log [file join $folder $name.log]} message]} {
        puts stderr "run $name: ngspice found no operating point, retried with another shunt"
        set channel [open $deck w]
        puts $channel [join [linsert $lines 3 ".option rshunt=1e10"] \n]
        close $channel
        meas::run_ngspice $deck $raw -log [file join $folder $name.log]
    }
    return [meas::read_raw $raw]
}

# A run from a settled start with vring started at a guess. A guess 0.5 mV
# from the running value that the run then shows moves the output by about
# 0.08 MHz at ss_cold, 1.6 MHz/V of pushing over 50 mV, so a run that started
# further off is repeated from that value.
proc dco::settled_run {name params guess stop {settle 12e-9}} {
    set raw [run $name [dict merge $params [dict create vring_start [format %.4f $guess]]] $stop \
        {v(rf_out) v(ro_clk) v(xdut.vring) i(vsupply)} 0]
    set time [meas::vector $raw time]
    set ring [meas::vector $raw v(xdut.vring)]
    set running [meas::average $time $ring $settle [lindex $time end]]
    if {abs([lindex $ring 0] - $running) > 0.5e-3} {
        puts [format "run %s: vring started %.1f mV from its running value, run again from it" \
            $name [expr {([lindex $ring 0] - $running) * 1e3}]]
        set raw [run ${name}_again [dict merge $params [dict create vring_start [format %.4f $running]]] $stop \
            {v(rf_out) v(ro_clk) v(xdut.vring) i(vsupply)} 0]
    }
    return $raw
}

# output frequency over whole ring periods, from a time into the run or
# inside a window of it
proc dco::frequency {raw vdd {settle 12e-9} {before Inf} {edges 17}} {
    set time [meas::vector $raw time]
    return [meas::frequency $time [meas::vector $raw rf_out] [expr {$vdd / 2.0}] -after $settle -before $before -min_edges $edges -group 4]
}
