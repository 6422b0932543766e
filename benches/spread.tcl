# spread: the four combined-edge intervals of one mismatch sample, untrimmed
# and after two trim corrections set from the DCO's pins alone, all in one
# ngspice run so that the sample and the running ring are kept
source [file join [file dirname [info script]] trim_edges.tcl]

set folder $env(SIGNOFF_DIR)
set t_enable 6e-9

# nominal bank step, from the trim_step bench
set step 1.12e-12

set deck [file join $folder spread.sp]
trim::write_deck $deck $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) \
    [dict merge [trim::main_code] [dict create t_enable $t_enable]]
cd $folder
set trim::vdd $env(SIGNOFF_VDD)
set trim::raw_file [file join $folder spread.raw]
session::open_deck $deck [file join $folder spread.log]
lassign [trim::procedure $t_enable $step] intervals codes
session::close_deck
puts [format "edge_spread_ps = %.4f" [expr {[meas::spread $intervals] * 1e12}]]
