# trim_step: the trim bank's delay at every code, on the whole DCO without
# mismatch, in one ngspice run. The four paths take four codes at a time,
# so eight settings cover codes 0 to 31.
source [file join [file dirname [info script]] trim_edges.tcl]

set vdd $env(SIGNOFF_VDD)
set folder $env(SIGNOFF_DIR)
set t_enable 6e-9

set deck [file join $folder trim_step.sp]
trim::write_deck $deck $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) \
    [dict merge [trim::main_code] [dict create t_enable $t_enable]]
cd $folder
session::open_deck $deck [file join $folder trim_step.log]
set trim::raw_file [file join $folder trim_step.raw]
set trim::vdd $vdd

# every path at mid code first, which also shows the paths' own offsets
lassign [trim::settle $t_enable mid 10e-9] offsets
puts "mid_delays_ps = [trim::ps $offsets]"

for {set setting 0} {$setting < 8} {incr setting} {
    set codes [lmap k {0 1 2 3} {expr {4 * $setting + $k}}]
    trim::set_codes $codes $vdd
    lassign [trim::settle $session::time setting$setting 3.5e-9] delays
    foreach code $codes delay $delays offset $offsets {
        set delay_at($code) [expr {$delay - $offset}]
    }
}
session::close_deck

# step from the end points, then each code against that straight line
set step [expr {($delay_at(31) - $delay_at(0)) / 31.0}]
set worst_inl 0.0
set worst_dnl 0.0
for {set code 0} {$code < 32} {incr code} {
    set inl [expr {($delay_at($code) - $delay_at(0)) / $step - $code}]
    set worst_inl [expr {max($worst_inl, abs($inl))}]
    if {$code > 0} {
        set dnl [expr {($delay_at($code) - $delay_at([expr {$code - 1}])) / $step - 1}]
        set worst_dnl [expr {max($worst_dnl, abs($dnl))}]
    } else {
        set dnl 0.0
    }
    puts [format "code%02d_delay_ps = %.4f" $code [expr {$delay_at($code) * 1e12}]]
    puts [format "code%02d_inl_lsb = %.3f" $code $inl]
    puts [format "code%02d_dnl_lsb = %.3f" $code $dnl]
}
puts [format "step_ps = %.4f" [expr {$step * 1e12}]]
puts [format "range_ps = %.3f" [expr {($delay_at(31) - $delay_at(0)) * 1e12}]]
puts [format "inl_lsb = %.3f" $worst_inl]
puts [format "dnl_lsb = %.3f" $worst_dnl]
