v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {base source unit, multiplied by m above (I0 = 1000 units)} 0 -360 0 0 0.3 0.3 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=vdd}
C {ipin.sym} -200 -270 0 0 {name=p2 lab=vbp}
C {ipin.sym} -200 -240 0 0 {name=p3 lab=vbc}
C {iopin.sym} -200 -210 0 0 {name=p4 lab=vring}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -250 0 0 {name=MP1 l=1.4u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -280 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 80 -250 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 120 -220 0 0 {name=l3 lab=cascode_source}
C {lab_pin.sym} 120 -250 0 0 {name=l4 lab=vdd}
T {source: same 0.7u/1.4u as the DAC units, so I0 tracks Ic and Im} 160 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -150 0 0 {name=MP2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -180 0 0 {name=l5 lab=cascode_source}
C {lab_pin.sym} 80 -150 0 0 {name=l6 lab=vbc}
C {lab_pin.sym} 120 -120 0 0 {name=l7 lab=vring}
C {lab_pin.sym} 120 -150 0 0 {name=l8 lab=vdd}
T {cascode 4x the source width like the code units, straight onto vring with no switch} 160 -160 0 0 0.2 0.2 {}
