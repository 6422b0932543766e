v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kick: holds one ring node at vss while en is low} -200 -200 0 0 0.3 0.3 {}
C {iopin.sym} -340 -140 0 0 {name=p1 lab=node}
C {iopin.sym} -340 -120 0 0 {name=p2 lab=vss}
C {ipin.sym} -340 -100 0 0 {name=p3 lab=gate}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {at vgs = vdd it beats the 10.4 um ring pmos, node under 0.1 V} 40 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=node}
C {lab_pin.sym} -20 60 0 0 {name=l2 lab=gate}
C {lab_pin.sym} 20 90 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 60 0 0 {name=l4 lab=vss}
