* the DCO with the loads of its next stages
.include ../spice/dco.spice
.include ../spice/dco_dac.spice
.include ../spice/ring_core.spice
.include ../spice/edge_combiner.spice
.include ../spice/rf_buffer.spice

xdut vdd 0 iref en coarse0 coarse1 coarse2 coarse3
+ medium0 medium1 medium2 medium3 medium4 medium5
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23
+ rf_out ro_clk dco

* eight SC-PA slice inputs and about 20 um of wire on rf_out
xpa1 vdd 0 rf_out pa_slice_load
xpa2 vdd 0 rf_out pa_slice_load
xpa3 vdd 0 rf_out pa_slice_load
xpa4 vdd 0 rf_out pa_slice_load
xpa5 vdd 0 rf_out pa_slice_load
xpa6 vdd 0 rf_out pa_slice_load
xpa7 vdd 0 rf_out pa_slice_load
xpa8 vdd 0 rf_out pa_slice_load
xwrf rf_out 0 cparasitic c=20f

* first prescaler flop on ro_clk, held in reset
xprescale prescale_q ro_clk prescale_q 0 vdd 0 sg13g2_dfrbpq_1
