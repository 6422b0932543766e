* dco: bias, DAC, ring core, edge combiner and output buffer
.subckt dco vdd vss iref en coarse0 coarse1 coarse2 coarse3
+ medium0 medium1 medium2 medium3 medium4 medium5
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23
+ rf_out ro_clk

xbias vdd vss iref vbp vbc dco_bias
xdac vdd vss vbp vbc en coarse0 coarse1 coarse2 coarse3
+ medium0 medium1 medium2 medium3 medium4 medium5 vring dco_dac

xcore vdd vss vring en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ring_core
xcombiner vdd vss ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23
+ comb edge_combiner
xbuffer vdd vss comb rf_out rf_buffer

* ro_clk buffered from ph1
* An unbuffered ph1 is high for only 226 ps at ss_cold and cannot swing its
* route. Every other phase carries an identical dummy, because with dummies
* on ph5, ph9 and ph13 alone those four phases rose up to 12 ps late.
xclock vdd vss ph1 ro_clk clock_buffer
xclock0 vdd vss ph0 clock_dummy0 clock_buffer
xclock2 vdd vss ph2 clock_dummy2 clock_buffer
xclock3 vdd vss ph3 clock_dummy3 clock_buffer
xclock4 vdd vss ph4 clock_dummy4 clock_buffer
xclock5 vdd vss ph5 clock_dummy5 clock_buffer
xclock6 vdd vss ph6 clock_dummy6 clock_buffer
xclock7 vdd vss ph7 clock_dummy7 clock_buffer
xclock8 vdd vss ph8 clock_dummy8 clock_buffer
xclock9 vdd vss ph9 clock_dummy9 clock_buffer
xclock10 vdd vss ph10 clock_dummy10 clock_buffer
xclock11 vdd vss ph11 clock_dummy11 clock_buffer
xclock12 vdd vss ph12 clock_dummy12 clock_buffer
xclock13 vdd vss ph13 clock_dummy13 clock_buffer
xclock14 vdd vss ph14 clock_dummy14 clock_buffer
xclock15 vdd vss ph15 clock_dummy15 clock_buffer

* estimated wire loads
* The filtered bias lines run about 100 um to the DAC, vring about 60 um
* from the DAC to the ring.
xwbp vbp vss cparasitic c=15f
xwbc vbc vss cparasitic c=15f
xwring vring vss cparasitic c=10f
xwcomb comb vss cparasitic c=5f
xwro_clk ro_clk vss cparasitic c=60f
.ends dco
