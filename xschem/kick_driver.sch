v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kick gate driver} -200 -200 0 0 0.3 0.3 {}
C {iopin.sym} -340 -140 0 0 {name=p1 lab=vdd}
C {iopin.sym} -340 -120 0 0 {name=p2 lab=vss}
C {ipin.sym} -340 -100 0 0 {name=p3 lab=en}
C {opin.sym} -300 -80 0 0 {name=p4 lab=enb}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {two kick gates and wire, well under 100 ps} 40 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -90 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=enb}
C {lab_pin.sym} 20 -60 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l5 lab=enb}
C {lab_pin.sym} -20 60 0 0 {name=l6 lab=en}
C {lab_pin.sym} 20 90 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 60 0 0 {name=l8 lab=vss}
