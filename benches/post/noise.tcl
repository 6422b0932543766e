# noise: phase noise estimate at 1 MHz offset, with the bias, DAC and ring shares
source [file join [file dirname [info script]] common.tcl]

set offset 1e6
set boltzmann 1.380649e-23

# frequency-to-current gain from the eight-step code change at 30 ns
set raw [run_raw noise_run]
set time [meas::vector $raw time]
set rf [meas::vector $raw rf_out]
set level [expr {$env(SIGNOFF_VDD) / 2.0}]
set before [meas::crossings $time $rf $level -rise -after 22e-9]
set before [lmap edge $before {if {$edge < 30e-9} {set edge} else continue}]
set after [meas::crossings $time $rf $level -rise -after 34e-9]
if {[llength $before] < 16 || [llength $after] < 16} {
    error "too few rf_out edges before or after the code step"
}
set f_before [expr {([llength $before] - 1) / ([lindex $before end] - [lindex $before 0])}]
set f_after [expr {([llength $after] - 1) / ([lindex $after end] - [lindex $after 0])}]
# the DAC copies at the DC point, before their shared code lines step
set current [lindex [meas::vector $raw i(vhold)] 0]
set current_up [lindex [meas::vector $raw i(vring_up)] 0]
set gain [expr {($f_after - $f_before) / ($current_up - $current)}]
puts [format "kdco_mhz_per_ua = %.4f" [expr {$gain / 1e12}]]

# current noise densities at 1 MHz through the 1 Ohm sense resistors
proc density {name} {
    set raw [run_raw $name]
    set frequency [meas::vector $raw frequency]
    set spectrum [meas::vector $raw onoise_spectrum]
    return [meas::value_at $frequency $spectrum $::offset]
}
set total [density noise_total]
set dac [density noise_dac]
set bias [expr {sqrt(max(0.0, $total * $total - $dac * $dac))}]
puts [format "noise_total_pa = %.3f" [expr {$total * 1e12}]]
puts [format "noise_dac_pa = %.3f" [expr {$dac * 1e12}]]
puts [format "noise_bias_pa = %.3f" [expr {$bias * 1e12}]]

# L = (K i)^2 / (2 fm^2) for frequency noise from a white current noise
proc level_dbc {noise} {
    global gain offset
    return [expr {10 * log10(pow($gain * $noise, 2) / (2 * $offset * $offset))}]
}

# Ring's own noise, estimated with the ring-oscillator formula
# L = 8/3 kT/P (vring/Vchar) (f0/fm)^2, with P the ring's power, Vchar the
# overdrive (vring - 0.35 V) over a noise factor of 1, and f0 the output
# frequency, since the 4x combiner multiplies the ring's phase.
set temperature [expr {$env(SIGNOFF_TEMP) + 273.15}]
set ring [meas::average $time [meas::vector $raw v(xdut.vring)] 22e-9 30e-9]
set power [expr {$current * $ring}]
set characteristic [expr {$ring - 0.35}]
set ring_dbc [expr {10 * log10(8.0 / 3 * $boltzmann * $temperature / $power * $ring / $characteristic * pow($f_before / $offset, 2))}]

set bias_dbc [level_dbc $bias]
set dac_dbc [level_dbc $dac]
puts [format "pn_bias_dbc = %.2f" $bias_dbc]
puts [format "pn_dac_dbc = %.2f" $dac_dbc]
puts [format "pn_ring_dbc = %.2f" $ring_dbc]
set sum [expr {pow(10, $bias_dbc / 10) + pow(10, $dac_dbc / 10) + pow(10, $ring_dbc / 10)}]
puts [format "pn_1mhz_dbc = %.2f" [expr {10 * log10($sum)}]]
