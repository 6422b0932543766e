v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gate load on a spare phase} -400 -420 0 0 0.3 0.3 {}
C {iopin.sym} -340 -360 0 0 {name=p1 lab=vdd}
C {iopin.sym} -340 -330 0 0 {name=p2 lab=vss}
C {iopin.sym} -340 -300 0 0 {name=p3 lab=phase}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=l2 sig_type=std_logic lab=phase}
C {lab_pin.sym} 20 -130 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -100 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {with M2 about the gate load of a window or data input} 70 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 100 0 0 {name=l6 sig_type=std_logic lab=phase}
C {lab_pin.sym} 20 130 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l8 sig_type=std_logic lab=vss}
T {gate capacitor only, diffusions on the rail} 70 75 0 0 0.2 0.2 {}
