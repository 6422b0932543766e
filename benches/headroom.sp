* headroom: ring supply at the highest code with vdd at 1.08 V, and DAC compliance
.include stimulus.sp
.include dut.sp
.param coarse_code=15 medium_code=63

* Two more bias and DAC pairs at the same code, enabled from the start so
* that their currents are DC values, each into a source that holds vring at
* one end of the compliance range.
xref_high vdd iref_high bench_reference
xbias_high vdd 0 iref_high vbp_high vbc_high dco_bias
xdac_high vdd 0 vbp_high vbc_high vdd coarse0 coarse1 coarse2 coarse3
+ medium0 medium1 medium2 medium3 medium4 medium5 ring_high dco_dac
vring_high ring_high 0 {vdd-0.25}
xref_low vdd iref_low bench_reference
xbias_low vdd 0 iref_low vbp_low vbc_low dco_bias
xdac_low vdd 0 vbp_low vbc_low vdd coarse0 coarse1 coarse2 coarse3
+ medium0 medium1 medium2 medium3 medium4 medium5 ring_low dco_dac
vring_low ring_low 0 0.3

.tran 5p 28n
.control
run
write headroom.raw v(rf_out) v(xdut.vring) i(vring_high) i(vring_low)
.endc
