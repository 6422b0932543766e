* edge_combiner: four windowed branches on one node, then an inverter pair

.subckt edge_combiner vdd vss ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 comb

* windows
* Branch j is open over [4j-2, 4j+2) phase steps, from the fall of ph(4j+6)
* to the fall of ph(4j+10). The decode delays both ends by one to three gates,
* and the data delay moves the data edge by two, so the node spends equal
* times high and low at every corner.
xwindow0 vdd vss ph6  ph10 en0 enb0 window_gate
xwindow1 vdd vss ph10 ph14 en1 enb1 window_gate
xwindow2 vdd vss ph14 ph2  en2 enb2 window_gate
xwindow3 vdd vss ph2  ph6  en3 enb3 window_gate

* data phases, trimmed on the restored phase before the delay
xdelay0  vdd vss ph8  data0 data_delay
xdelay1  vdd vss ph12 data1 data_delay
xdelay2  vdd vss ph0  data2 data_delay
xdelay3  vdd vss ph4  data3 data_delay

* first level of the combining tree
* Branch j passes ph(4j+8) inverted, so the node rises on the data edge in
* the middle of the window and falls at the hand-over.
xbranch0 vdd vss data0 en0 enb0 node tristate_branch
xbranch1 vdd vss data1 en1 enb1 node tristate_branch
xbranch2 vdd vss data2 en2 enb2 node tristate_branch
xbranch3 vdd vss data3 en3 enb3 node tristate_branch

* second level
Xsense vdd vss node node_b comb_sense
Xdrive vdd vss node_b comb comb_drive

* delay trim on the data phases, five bits each
Xtrim0 vdd vss ph0 trim0 trim1 trim2 trim3 trim4 trim_bank
Xtrim4 vdd vss ph4 trim5 trim6 trim7 trim8 trim9 trim_bank
Xtrim8 vdd vss ph8 trim10 trim11 trim12 trim13 trim14 trim_bank
Xtrim12 vdd vss ph12 trim15 trim16 trim17 trim18 trim19 trim_bank

* spare phases, loaded like the window phases
Xspare1 vdd vss ph1 phase_load
Xspare3 vdd vss ph3 phase_load
Xspare5 vdd vss ph5 phase_load
Xspare7 vdd vss ph7 phase_load
Xspare9 vdd vss ph9 phase_load
Xspare11 vdd vss ph11 phase_load
Xspare13 vdd vss ph13 phase_load
Xspare15 vdd vss ph15 phase_load

* estimated wire loads
XCph0 ph0 vss cparasitic C=4f
XCph1 ph1 vss cparasitic C=4f
XCph2 ph2 vss cparasitic C=4f
XCph3 ph3 vss cparasitic C=4f
XCph4 ph4 vss cparasitic C=4f
XCph5 ph5 vss cparasitic C=4f
XCph6 ph6 vss cparasitic C=4f
XCph7 ph7 vss cparasitic C=4f
XCph8 ph8 vss cparasitic C=4f
XCph9 ph9 vss cparasitic C=4f
XCph10 ph10 vss cparasitic C=4f
XCph11 ph11 vss cparasitic C=4f
XCph12 ph12 vss cparasitic C=4f
XCph13 ph13 vss cparasitic C=4f
XCph14 ph14 vss cparasitic C=4f
XCph15 ph15 vss cparasitic C=4f
XCnode node vss cparasitic C=2f
XCdata0 data0 vss cparasitic C=2f
XCdata1 data1 vss cparasitic C=2f
XCdata2 data2 vss cparasitic C=2f
XCdata3 data3 vss cparasitic C=2f
XCen0 en0 vss cparasitic C=2f
XCen1 en1 vss cparasitic C=2f
XCen2 en2 vss cparasitic C=2f
XCen3 en3 vss cparasitic C=2f
XCenb0 enb0 vss cparasitic C=2f
XCenb1 enb1 vss cparasitic C=2f
XCenb2 enb2 vss cparasitic C=2f
XCenb3 enb3 vss cparasitic C=2f

.ends edge_combiner
