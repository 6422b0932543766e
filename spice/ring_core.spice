* ring_core: 8-stage pseudo-differential ring on vring, kick, restorers
* Ring node n(k) is the p output of stage k and n(k+8) its n output; the end
* cross closes n15 -> stage 0 p input and n7 -> stage 0 n input. In time
* order the low-swing phases are p(k) = n(k) for even k and n(k+8) for odd k.
.subckt ring_core vdd vss vring en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15

* stages, outputs named by phase
xstage0 vring vss p7  p15 p0  p8  ring_stage
xstage1 vring vss p0  p8  p9  p1  ring_stage
xstage2 vring vss p9  p1  p2  p10 ring_stage
xstage3 vring vss p2  p10 p11 p3  ring_stage
xstage4 vring vss p11 p3  p4  p12 ring_stage
xstage5 vring vss p4  p12 p13 p5  ring_stage
xstage6 vring vss p13 p5  p6  p14 ring_stage
xstage7 vring vss p6  p14 p15 p7  ring_stage

* kick
* With en low, p0 (stage 0 p output) and p15 (stage 7 p output) are held at
* vss. The inverters then settle every pair antiphase but the stage 7 pair,
* which rests low-low and is resolved by its own inverter on release, so the
* ring never rests in the common-mode latch state. One kick alone would put
* every pair in that state.
xdriver vdd vss en enb kick_driver
xkick0  p0  vss enb kick_switch
xkick15 p15 vss enb kick_switch

* dummy kick drains, one on every other ring node
xdummy1  p1  vss vss kick_switch
xdummy2  p2  vss vss kick_switch
xdummy3  p3  vss vss kick_switch
xdummy4  p4  vss vss kick_switch
xdummy5  p5  vss vss kick_switch
xdummy6  p6  vss vss kick_switch
xdummy7  p7  vss vss kick_switch
xdummy8  p8  vss vss kick_switch
xdummy9  p9  vss vss kick_switch
xdummy10 p10 vss vss kick_switch
xdummy11 p11 vss vss kick_switch
xdummy12 p12 vss vss kick_switch
xdummy13 p13 vss vss kick_switch
xdummy14 p14 vss vss kick_switch

* restorers, one per complementary pair
xrestore0 vdd vss p0 p8  ph0 ph8  dcvs_restorer
xrestore1 vdd vss p1 p9  ph1 ph9  dcvs_restorer
xrestore2 vdd vss p2 p10 ph2 ph10 dcvs_restorer
xrestore3 vdd vss p3 p11 ph3 ph11 dcvs_restorer
xrestore4 vdd vss p4 p12 ph4 ph12 dcvs_restorer
xrestore5 vdd vss p5 p13 ph5 ph13 dcvs_restorer
xrestore6 vdd vss p6 p14 ph6 ph14 dcvs_restorer
xrestore7 vdd vss p7 p15 ph7 ph15 dcvs_restorer

xdecap vring vss ring_decap

.ends ring_core
