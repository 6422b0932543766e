v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {first inverter on the shared node} -400 -300 0 0 0.3 0.3 {}
C {iopin.sym} -340 -240 0 0 {name=p1 lab=vdd}
C {iopin.sym} -340 -220 0 0 {name=p2 lab=vss}
C {ipin.sym} -340 -200 0 0 {name=p3 lab=in}
C {opin.sym} -300 -180 0 0 {name=p4 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1a l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {low threshold: the node rises slower than it falls, so this keeps its duty at ss_cold} 40 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=out}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=M1b l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 180 -100 0 0 {name=l6 lab=in}
C {lab_pin.sym} 220 -70 0 0 {name=l7 lab=out}
C {lab_pin.sym} 220 -100 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M2a l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {about 8 fF on the shared node} 40 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 70 0 0 {name=l9 lab=out}
C {lab_pin.sym} -20 100 0 0 {name=l10 lab=in}
C {lab_pin.sym} 20 130 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M2b l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l13 lab=out}
C {lab_pin.sym} 180 100 0 0 {name=l14 lab=in}
C {lab_pin.sym} 220 130 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 220 100 0 0 {name=l16 lab=vss}
