# spread: the four combined-edge intervals of one mismatch sample, untrimmed
# and after three trim corrections set from the DCO's pins alone, all in one
# ngspice run so that the sample and the running ring are kept
source [file join [file dirname [info script]] trim_edges.tcl]

set folder $env(SIGNOFF_DIR)
set t_enable 6e-9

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

set deck [file join $folder spread.sp]
trim::write_deck $deck $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) \
    [dict merge $code [dict create t_enable $t_enable]]
cd $folder
set trim::vdd $env(SIGNOFF_VDD)
set trim::raw_file [file join $folder spread.raw]
session::open_deck $deck [file join $folder spread.log]
lassign [trim::procedure $t_enable $step] intervals codes
session::close_deck
puts [format "edge_spread_ps = %.4f" [expr {[meas::spread $intervals] * 1e12}]]
