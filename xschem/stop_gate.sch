v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stop gate: three inverters on a spare phase} -400 -300 0 0 0.3 0.3 {}
T {The stop is low while the spare phase is high, and the branch may pull the node low until then whether its data phase has risen or not, so a late data phase no longer loses the low half of the node. The stop must come after the hand-over that opens the pull-down and before the data edge one step later. The hand-over passes two gates after the phase before, so three inverters keep the stop behind it at every corner. The input is a data inverter's 3/3 um, so every phase carries the same gate.} -400 -270 0 0 0.2 0.2 {}
C {iopin.sym} -340 -220 0 0 {name=p1 lab=vdd}
C {iopin.sym} -340 -200 0 0 {name=p2 lab=vss}
C {ipin.sym} -340 -180 0 0 {name=p3 lab=phase}
C {opin.sym} -300 -160 0 0 {name=p4 lab=stop}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=M1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input like a data inverter, so every phase carries the same gate} 40 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -150 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -120 0 0 {name=l2 lab=phase}
C {lab_pin.sym} 20 -90 0 0 {name=l3 lab=first}
C {lab_pin.sym} 20 -120 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=M2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 10 0 0 {name=l5 lab=first}
C {lab_pin.sym} -20 40 0 0 {name=l6 lab=phase}
C {lab_pin.sym} 20 70 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 40 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -120 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {small middle stage, it sets most of the delay} 240 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -150 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 180 -120 0 0 {name=l10 lab=first}
C {lab_pin.sym} 220 -90 0 0 {name=l11 lab=second}
C {lab_pin.sym} 220 -120 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 40 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 10 0 0 {name=l13 lab=second}
C {lab_pin.sym} 180 40 0 0 {name=l14 lab=first}
C {lab_pin.sym} 220 70 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 220 40 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -120 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives the branch's stop pair} 440 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -150 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 380 -120 0 0 {name=l18 lab=second}
C {lab_pin.sym} 420 -90 0 0 {name=l19 lab=stop}
C {lab_pin.sym} 420 -120 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 40 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 10 0 0 {name=l21 lab=stop}
C {lab_pin.sym} 380 40 0 0 {name=l22 lab=second}
C {lab_pin.sym} 420 70 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 420 40 0 0 {name=l24 lab=vss}
