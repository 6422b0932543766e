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
T {at vgs = vdd it holds the node near a fifth of vring against the 10u ring pmos. At 0.8u the ring fell into the common-mode latch state when 460 uA ran through the kicks (ss_cold, 1.18 V)} 40 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=node}
C {lab_pin.sym} -20 60 0 0 {name=l2 lab=gate}
C {lab_pin.sym} 20 90 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 60 0 0 {name=l4 lab=vss}
