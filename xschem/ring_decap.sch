v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vring decap} -200 -200 0 0 0.3 0.3 {}
C {iopin.sym} -340 -140 0 0 {name=p1 lab=vring}
C {iopin.sym} -340 -120 0 0 {name=p2 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M1 l=4u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {about 0.4 pF: kept small so vring follows a code step within a few ring periods} 40 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=vss}
C {lab_pin.sym} -20 60 0 0 {name=l2 lab=vring}
C {lab_pin.sym} 20 90 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 60 0 0 {name=l4 lab=vss}
