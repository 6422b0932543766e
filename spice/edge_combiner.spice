* edge_combiner: four windowed branches on one node, then an inverter pair

.subckt edge_combiner vdd vss ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 comb

* windows
* window(k) is high from the rise of ph(k-1) until ph(k) has fallen and passed
* a data inverter, a trim bank and the window gate. Its fall is the hand-over
* at k: it closes the pull-up of the branch before and opens the pull-down of
* the branch after. The data edge that opens that pull-up passes the same
* inverter and bank, so the node's high pulse is two phase steps and the
* window gate, less the data path's trim code. ph(k-1) carries the window
* while ph(k), high for little more than two phase steps at ss_cold and
* 2.6 GHz, has not yet risen.
xopen1  vdd vss ph1  open_b1  data_delay
xopen5  vdd vss ph5  open_b5  data_delay
xopen9  vdd vss ph9  open_b9  data_delay
xopen13 vdd vss ph13 open_b13 data_delay
xclose2  vdd vss ph2  close_b2  data_delay
xclose6  vdd vss ph6  close_b6  data_delay
xclose10 vdd vss ph10 close_b10 data_delay
xclose14 vdd vss ph14 close_b14 data_delay
xwindow2  vdd vss open_b1  close_b2  window2  window_gate
xwindow6  vdd vss open_b5  close_b6  window6  window_gate
xwindow10 vdd vss open_b9  close_b10 window10 window_gate
xwindow14 vdd vss open_b13 close_b14 window14 window_gate

* data phases
* The trim bank sits on each inverter's output, not on the restored phase. A
* bank on the phase slowed its restorer's rising edge until, at ss_cold and
* the top code, ph8 and ph12 peaked at 0.81 V and the inverter's output fell
* only to 0.30 V. Every restored phase carries one input of about the same
* gate load: a data inverter or a stop gate. ph1, ph5, ph9 and ph13 also drive
* a clock buffer in the top level.
xdelay0 vdd vss ph8  data_b0 data_delay
xdelay1 vdd vss ph12 data_b1 data_delay
xdelay2 vdd vss ph0  data_b2 data_delay
xdelay3 vdd vss ph4  data_b3 data_delay

* stops on the spare phases
* stop(k) is low while ph(k) is high and rises three gates after ph(k)
* falls, which puts it after the hand-over one step earlier and before the
* data edge one step later. A data phase is high for only about two steps at
* ss_cold and the top of the band and can rise after that hand-over, so the
* branch's pull-down opens on the stop being low as well as on the data phase.
xstop3  vdd vss ph3  stop3  stop_gate
xstop7  vdd vss ph7  stop7  stop_gate
xstop11 vdd vss ph11 stop11 stop_gate
xstop15 vdd vss ph15 stop15 stop_gate

* branches
* Branch j pulls the node low from the hand-over at ph(4j+6) to the fall of
* its data phase ph(4j+8), and then high until the hand-over at ph(4j+10).
* The rising node edge passes the data inverter and one gate after its
* phase edge, the falling edge the same inverter and two gates.
xbranch0 vdd vss data_b0 window10 window6  stop7  node tristate_branch
xbranch1 vdd vss data_b1 window14 window10 stop11 node tristate_branch
xbranch2 vdd vss data_b2 window2  window14 stop15 node tristate_branch
xbranch3 vdd vss data_b3 window6  window2  stop3  node tristate_branch

* output inverters
Xsense vdd vss node node_b comb_sense
Xdrive vdd vss node_b comb comb_drive

* delay trim, six bits a data path
* The trim port keeps its order, six bits for each of ph0, ph4, ph8 and ph12.
Xtrim0 vdd vss data_b2 trim0 trim1 trim2 trim3 trim4 trim5 trim_bank
Xtrim4 vdd vss data_b3 trim6 trim7 trim8 trim9 trim10 trim11 trim_bank
Xtrim8 vdd vss data_b0 trim12 trim13 trim14 trim15 trim16 trim17 trim_bank
Xtrim12 vdd vss data_b1 trim18 trim19 trim20 trim21 trim22 trim23 trim_bank

* window delay, bits tied to code 0
* The window path has one gate more than the data path, and at ss_cold that
* gate (about 90 ps on the bank's slow edge) outlasts half the bank's range.
* Tied at mid code the node's low pulse vanished at every code, so the bank is
* tied at code 0 and the gate stands in for the data bank's mid code.
Xtrim_close2  vdd vss close_b2  vss vss vss vss vss vss trim_bank
Xtrim_close6  vdd vss close_b6  vss vss vss vss vss vss trim_bank
Xtrim_close10 vdd vss close_b10 vss vss vss vss vss vss trim_bank
Xtrim_close14 vdd vss close_b14 vss vss vss vss vss vss trim_bank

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
XCdata_b0 data_b0 vss cparasitic C=2f
XCdata_b1 data_b1 vss cparasitic C=2f
XCdata_b2 data_b2 vss cparasitic C=2f
XCdata_b3 data_b3 vss cparasitic C=2f
XCopen_b1 open_b1 vss cparasitic C=2f
XCopen_b5 open_b5 vss cparasitic C=2f
XCopen_b9 open_b9 vss cparasitic C=2f
XCopen_b13 open_b13 vss cparasitic C=2f
XCclose_b2 close_b2 vss cparasitic C=2f
XCclose_b6 close_b6 vss cparasitic C=2f
XCclose_b10 close_b10 vss cparasitic C=2f
XCclose_b14 close_b14 vss cparasitic C=2f
XCwindow2 window2 vss cparasitic C=3f
XCwindow6 window6 vss cparasitic C=3f
XCwindow10 window10 vss cparasitic C=3f
XCwindow14 window14 vss cparasitic C=3f
XCstop3 stop3 vss cparasitic C=2f
XCstop7 stop7 vss cparasitic C=2f
XCstop11 stop11 vss cparasitic C=2f
XCstop15 stop15 vss cparasitic C=2f

.ends edge_combiner
