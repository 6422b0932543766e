* compliance: DAC current at code (15,63) into both ends of its compliance range
* Every code bit and en is high at (15,63), so they sit on vdd. Each copy has
* its own bias and a 20 uA reference with 20 MOhm of output impedance, and a
* source holds its output at one end of the range.
.include ../spice/dco_dac.spice

vsupply vdd 0 {vdd}

iref_high vdd iref_high 20u
rref_high vdd iref_high 20meg
xbias_high vdd 0 iref_high vbp_high vbc_high dco_bias
xdac_high vdd 0 vbp_high vbc_high vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd ring_high dco_dac
vring_high ring_high 0 {vdd-0.25}

iref_low vdd iref_low 20u
rref_low vdd iref_low 20meg
xbias_low vdd 0 iref_low vbp_low vbc_low dco_bias
xdac_low vdd 0 vbp_low vbc_low vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd ring_low dco_dac
vring_low ring_low 0 0.3

.control
op
write compliance.raw i(vring_high) i(vring_low)
.endc
