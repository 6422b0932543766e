# trim_step: every path's delay at every trim code, on the whole DCO without mismatch
source [file join [file dirname [info script]] trim_edges.tcl]

set vdd $env(SIGNOFF_VDD)
set folder $env(SIGNOFF_DIR)
set t_enable 6e-9
set paths {0 1 2 3}

# nominal bank step, for finding path 0
set step 1.12e-12

# 64 settings of three to six ns each run past the shared deck's 100 ns
set deck [file join $folder trim_step.sp]
trim::write_deck $deck $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) \
    [dict merge [trim::main_code] [dict create t_enable $t_enable \
        trim_code0 0 trim_code4 0 trim_code8 0 trim_code12 0]]
set channel [open $deck]
set text [read $channel]
close $channel
regsub {\.tran 5p 100n} $text {.tran 5p 800n} text
set channel [open $deck w]
puts -nonewline $channel $text
close $channel

cd $folder
session::open_deck $deck [file join $folder trim_step.log]
set trim::raw_file [file join $folder trim_step.raw]
set trim::vdd $vdd

# code sweep, the same code on every path
# A sweep that spreads its codes over the four paths reads their small
# differences in step as steps of the bank, so each path takes every code.
# Code 0 settles from the start, and mid code is measured again at the end
# to show any drift. Path 0 is found by moving its code once code 0 has
# settled, and the delays of code 0 are turned to match.
set wait 10e-9
set after $t_enable
set top $trim::top_code
set stopped ""
for {set code 0} {$code <= $trim::top_code} {incr code} {
    if {$code > 0} {
        trim::set_codes [lrepeat 4 $code] $vdd
    }

    # A code whose output drops edges ends the sweep; the codes before it are
    # still reported, and the bench fails.
    if {[catch {trim::settle $after code$code $wait} result]} {
        if {$code < 2} {
            error $result
        }
        set stopped [lindex [split $result \n] 0]
        set top [expr {$code - 1}]
        break
    }
    set delays [lindex $result 0]
    if {$code == 0} {
        set delays [trim::rotate $delays [lindex [trim::identify $delays [lrepeat 4 0] $step] 0]]
    }
    foreach path $paths delay $delays {
        set delay_at($path,$code) $delay
    }
    set wait 2.5e-9
    set after $session::time
}
if {$stopped eq ""} {
    trim::set_codes [lrepeat 4 $trim::mid_code] $vdd
    lassign [trim::settle $session::time again 2.5e-9] again
    set drift [tcl::mathfunc::max {*}[lmap path $paths value $again {
        expr {abs($value - $delay_at($path,$trim::mid_code))}
    }]]
    puts [format "mid_drift_ps = %.4f" [expr {$drift * 1e12}]]
}
session::close_deck
puts "top_code_run = $top"

# end-point step, single steps and INL of each path
set largest 0.0
set smallest Inf
set worst_inl 0.0
set worst_dnl 0.0
set ranges {}
foreach path $paths {
    set step [expr {($delay_at($path,$top) - $delay_at($path,0)) / double($top)}]
    lappend ranges [expr {$delay_at($path,$top) - $delay_at($path,0)}]
    set path_largest 0.0
    for {set code 0} {$code <= $top} {incr code} {
        set inl [expr {($delay_at($path,$code) - $delay_at($path,0)) / $step - $code}]
        set worst_inl [expr {max($worst_inl, abs($inl))}]
        if {$code == 0} {
            continue
        }
        set single [expr {$delay_at($path,$code) - $delay_at($path,[expr {$code - 1}])}]
        puts [format "path%d_step%02d_ps = %.4f" $path $code [expr {$single * 1e12}]]
        set worst_dnl [expr {max($worst_dnl, abs($single / $step - 1))}]
        set path_largest [expr {max($path_largest, $single)}]
        set smallest [expr {min($smallest, $single)}]
    }
    set largest [expr {max($largest, $path_largest)}]
    puts [format "path%d_step_ps = %.4f" $path [expr {$step * 1e12}]]
    puts [format "path%d_largest_step_ps = %.4f" $path [expr {$path_largest * 1e12}]]
}
puts [format "step_ps = %.4f" [expr {[tcl::mathop::+ {*}$ranges] / 4.0 / $top * 1e12}]]
puts [format "largest_step_ps = %.4f" [expr {$largest * 1e12}]]
puts [format "smallest_step_ps = %.4f" [expr {$smallest * 1e12}]]
puts [format "range_ps = %.3f" [expr {[tcl::mathfunc::min {*}$ranges] * 1e12}]]
puts [format "inl_lsb = %.3f" $worst_inl]
puts [format "dnl_lsb = %.3f" $worst_dnl]

if {$stopped ne ""} {
    puts stderr "trim_step: the sweep stopped at code [expr {$top + 1}]: $stopped"
    exit 1
}
