# spread: the four combined-edge intervals of one mismatch sample, untrimmed
# and after up to three trim corrections set from the DCO's pins alone, all
# in one ngspice run so that the sample and the running ring are kept
source [file join [file dirname [info script]] trim_edges.tcl]

set folder $env(SIGNOFF_DIR)

# nominal bank step at tt (trim_step bench), which only the check of path 0's move uses
set step 1.12e-12

# The code for 2.44 GHz at the corner: the main code at tt, and elsewhere the
# code that the tune bench's search gives there (README, Results). The trim
# is set at that code, as a part is trimmed after its code search.
set searched {ss_cold {coarse_code 15 medium_code 63} ff_hot {coarse_code 10 medium_code 11}}
set corner $env(SIGNOFF_CORNER)
if {$corner eq "tt"} {
    set code [trim::main_code]
} elseif {[dict exists $searched $corner]} {
    set code [dict get $searched $corner]
} else {
    error "spread: no searched code for corner $corner"
}
puts "coarse_code = [dict get $code coarse_code]"
puts "medium_code = [dict get $code medium_code]"

# The run starts settled, as the main bench does: en high from the DC point,
# the bias at its settled value and the ring released from its kicked state
# at 0, with vring started at its running value at that code without
# mismatch (the tune bench's runs). A sample's own vring differs by a few
# millivolts, which moves the ring period slowly and the path delays against
# their mean by far less than the settling tolerance. The path delays settle
# within about six ring periods of the start, where an enable from the
# latched ring took 16 ns after the enable, through the bias kick that en
# gives (design notes, "Shorter bench runs").
set vring {tt 0.734 ss_cold 0.824 ff_hot 0.621}
set t_start 0.0
set trim::first_wait 6e-9

set deck [file join $folder spread.sp]
trim::write_deck $deck $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) \
    [dict merge $code [dict create vring_start [dict get $vring $corner]]] 1
cd $folder
set trim::vdd $env(SIGNOFF_VDD)
set trim::raw_file [file join $folder spread.raw]
session::open_deck $deck [file join $folder spread.log]

# Full rate: rising rf_out edges a ring period, with every code at mid (from
# 4 ns after enable until the untrimmed delays have settled) and after the
# trim (from the last code change to two ring periods after the procedure).
# A part that loses an edge can't be trimmed: it gets the count and no
# spread, and its spread row fails for want of the figure. A procedure that
# fails while the output runs at full rate fails the run.
if {[catch {trim::procedure $t_start $step} result options]} {
    set from [expr {$trim::changed == $t_start ? $t_start + 4e-9 : $trim::changed}]
    if {[catch {trim::count_since $from [expr {$session::time + 2 * $trim::period}]} count]
        || abs($count - 4) <= 0.01} {
        return -options $options $result
    }
    set codes [expr {$trim::changed == $t_start ? "every trim code at mid" : "the codes set at [format %.3f [expr {$trim::changed * 1e9}]] ns"}]
    puts "spread: $result"
    puts "spread: the output loses edges with $codes, so the part can't be trimmed"
    puts [format "edges_per_period = %.2f" $count]
    session::close_deck
    exit 0
}
lassign $result intervals codes
# over the record since the last code change, run on to four ring periods
# after it where the last settling ended sooner
set trimmed [trim::count_since $trim::changed [expr {max($session::time, $trim::changed + 4 * $trim::period)}]]
session::close_deck
puts [format "trimmed_edges_per_period = %.2f" $trimmed]
puts [format "edges_per_period = %.2f" [expr {min($trim::untrimmed_count, $trimmed)}]]
puts [format "edge_spread_ps = %.4f" [expr {[meas::spread $intervals] * 1e12}]]
