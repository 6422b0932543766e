# noise: phase noise estimate at 1 MHz offset, with the bias, DAC and ring shares
source [file join [file dirname [info script]] common.tcl]

set offset 1e6
set boltzmann 1.380649e-23

# frequency-to-current gain from the runs at the main code and eight medium
# steps below it, each read from 12 ns
set raw [run_raw noise_run]
set time [meas::vector $raw time]
set f_before [settled_frequency $raw]
set f_after [settled_frequency [run_raw noise_gain]]
# the DAC copies at the DC point, held at the running vring
set dc [run_raw noise_dc]
set current [lindex [meas::vector $dc i(vhold)] 0]
set current_step [lindex [meas::vector $dc i(vring_step)] 0]
set gain [expr {($f_after - $f_before) / ($current_step - $current)}]
puts [format "kdco_mhz_per_ua = %.4f" [expr {$gain / 1e12}]]

# Current noise at 1 MHz by device group. Devices outside the noise copy of
# the bias and DAC (the DCO itself, the gain copies) land in "elsewhere",
# which must stay near zero. The noise plot gives each device's
# share as onoise_<device> and its parts (thermal, flicker, gate and so on)
# under the same name with a suffix; only the shares are summed. ngspice
# names some parts twice, which are left out of the reading.
set devices [meas::read_raw [file join $env(SIGNOFF_DIR) noise_devices.raw] -repeats drop]
set frequency [meas::vector $devices frequency]
set parts {flicker ibd ibs idid ididedge igd igig igs rbulk rdrain rgate rjund rjuns rsource rwell body end 1overf thermal}
set groups {
    unit_sources      {^(n\.)?xdac_noise\.x(base|coarse|medium)[^.]*\.xmp1\.}
    cascodes          {^(n\.)?xdac_noise\.x(base|coarse|medium)[^.]*\.xmp2\.}
    switches          {^(n\.)?xdac_noise\.x(coarse|medium)[^.]*\.xmp[34]\.}
    bit_gates         {^(n\.)?xdac_noise\.xgate}
    filter_resistors  {^(n\.)?xbias_noise\.xr}
    filter_capacitors {^(n\.)?xbias_noise\.xmc}
    bias_mirror       {^(n\.)?xbias_noise\.xm[np]}
    reference         {^(r\.)?xref_noise\.}
    elsewhere         {.}
}
set power [dict create]
set sum 0.0
set source_parts [dict create]
foreach name [dict get $devices names] {
    if {![regexp {^onoise_(.+)$} $name -> device] || $device eq "spectrum"} continue
    if {[regexp {^(.*)_([a-z0-9]+)$} $device -> whole suffix] && $suffix in $parts} {
        if {[regexp [dict get $groups unit_sources] $whole]} {
            set density [meas::value_at $frequency [meas::vector $devices $name] $offset]
            dict set source_parts $suffix [expr {([dict exists $source_parts $suffix] ? [dict get $source_parts $suffix] : 0.0) + $density * $density}]
        }
        continue
    }
    set density [meas::value_at $frequency [meas::vector $devices $name] $offset]
    set found ""
    foreach {group pattern} $groups {
        if {[regexp $pattern $device]} {
            set found $group
            break
        }
    }
    if {$found eq ""} {
        error "noise source $device fits no device group"
    }
    dict set power $found [expr {([dict exists $power $found] ? [dict get $power $found] : 0.0) + $density * $density}]
    set sum [expr {$sum + $density * $density}]
}
set spectrum [meas::value_at $frequency [meas::vector $devices onoise_spectrum] $offset]
if {abs(sqrt($sum) - $spectrum) > 0.02 * $spectrum} {
    error [format "device shares add up to %.3g A/rtHz, the spectrum says %.3g" [expr {sqrt($sum)}] $spectrum]
}
foreach {group pattern} $groups {
    set share [expr {[dict exists $power $group] ? sqrt([dict get $power $group]) : 0.0}]
    puts [format "noise_%s_pa = %.3f" $group [expr {$share * 1e12}]]
}
# The unit sources by kind of noise: channel thermal (idid), induced gate
# noise (igig) and gate current (igs, igd). Flicker is among the parts named
# twice, so it is what the others leave of the sources' share.
set sources [expr {[dict exists $power unit_sources] ? [dict get $power unit_sources] : 0.0}]
set named 0.0
foreach {kind suffixes} {thermal idid induced_gate igig gate_current {igs igd}} {
    set kind_power 0.0
    foreach suffix $suffixes {
        if {[dict exists $source_parts $suffix]} {
            set kind_power [expr {$kind_power + [dict get $source_parts $suffix]}]
        }
    }
    set named [expr {$named + $kind_power}]
    puts [format "noise_unit_sources_%s_pa = %.3f" $kind [expr {sqrt($kind_power) * 1e12}]]
}
puts [format "noise_unit_sources_flicker_pa = %.3f" [expr {sqrt(max(0.0, $sources - $named)) * 1e12}]]

set dac [expr {sqrt([tcl::mathop::+ 0.0 {*}[lmap group {unit_sources cascodes switches bit_gates} {
    expr {[dict exists $power $group] ? [dict get $power $group] : 0.0}
}]])}]
set bias [expr {sqrt(max(0.0, $spectrum * $spectrum - $dac * $dac))}]
set total $spectrum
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
set ring [meas::average $time [meas::vector $raw v(xdut.vring)] 12e-9 [lindex $time end]]
puts [format "vring_run_v = %.4f" $ring]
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
