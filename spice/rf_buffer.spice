* rf_buffer: two-stage taper from comb to the PA slice inputs

.subckt rf_buffer vdd vss comb rf_out
Xinput vdd vss comb mid buffer_input
Xoutput vdd vss mid rf_out buffer_output

* estimated wire loads
* rf_out runs to the eight PA slices, so its wire is counted here and not in the bench
XCmid mid vss cparasitic C=2f
XCout rf_out vss cparasitic C=20f

.ends rf_buffer
