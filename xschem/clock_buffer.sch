v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock buffer: two inverters from a restored phase, same polarity} -400 -300 0 0 0.3 0.3 {}
T {One copy drives ro_clk from ph1. Identical copies with open outputs sit on ph5, ph9 and ph13, so the four phases of that class carry the same load.} -400 -270 0 0 0.2 0.2 {}
C {iopin.sym} -340 -220 0 0 {name=p1 lab=vdd}
C {iopin.sym} -340 -200 0 0 {name=p2 lab=vss}
C {ipin.sym} -340 -180 0 0 {name=p3 lab=in}
C {opin.sym} -300 -160 0 0 {name=p4 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {3 um of gate with the stronger NMOS: ph1 peaks near 0.9 V and is high for about two steps at ss_cold and the top code, and a threshold below mid-rail keeps the full pulse} 40 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -150 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -120 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -90 0 0 {name=l3 lab=mid}
C {lab_pin.sym} 20 -120 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 10 0 0 {name=l5 lab=mid}
C {lab_pin.sym} -20 40 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 70 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 40 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M3a l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {6 um: ro_clk swings rail to rail into 60 fF of route and the prescaler flop at ss_cold} 440 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=mid}
C {lab_pin.sym} 20 230 0 0 {name=l11 lab=out}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=M3b l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 180 200 0 0 {name=l14 lab=mid}
C {lab_pin.sym} 220 230 0 0 {name=l15 lab=out}
C {lab_pin.sym} 220 200 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=M3c l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 380 200 0 0 {name=l18 lab=mid}
C {lab_pin.sym} 420 230 0 0 {name=l19 lab=out}
C {lab_pin.sym} 420 200 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=M4a l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {3 um, the falling edge is the trim reference} 240 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 330 0 0 {name=l21 lab=out}
C {lab_pin.sym} -20 360 0 0 {name=l22 lab=mid}
C {lab_pin.sym} 20 390 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 360 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 360 0 0 {name=M4b l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 330 0 0 {name=l25 lab=out}
C {lab_pin.sym} 180 360 0 0 {name=l26 lab=mid}
C {lab_pin.sym} 220 390 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 220 360 0 0 {name=l28 lab=vss}
