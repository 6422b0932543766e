v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {coarse DAC unit (Ic = 56 Im)} 0 -460 0 0 0.3 0.3 {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vdd}
C {ipin.sym} -200 -370 0 0 {name=p2 lab=vbp}
C {ipin.sym} -200 -340 0 0 {name=p3 lab=vbc}
C {ipin.sym} -200 -310 0 0 {name=p4 lab=to_ring_b}
C {ipin.sym} -200 -280 0 0 {name=p5 lab=to_dump_b}
C {iopin.sym} -200 -250 0 0 {name=p6 lab=vring}
C {iopin.sym} -200 -220 0 0 {name=p7 lab=dump}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -350 0 0 {name=MP1 l=1.4u w=0.7u ng=1 m=56 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -380 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 80 -350 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 120 -320 0 0 {name=l3 lab=cascode_source}
C {lab_pin.sym} 120 -350 0 0 {name=l4 lab=vdd}
T {source: 56 copies of the medium source, so the 56 ratio holds by construction} 160 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -250 0 0 {name=MP2 l=1u w=2u ng=1 m=56 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -280 0 0 {name=l5 lab=cascode_source}
C {lab_pin.sym} 80 -250 0 0 {name=l6 lab=vbc}
C {lab_pin.sym} 120 -220 0 0 {name=l7 lab=steer}
C {lab_pin.sym} 120 -250 0 0 {name=l8 lab=vdd}
T {cascode: 4x the source width, so it runs near weak inversion and needs only about 70 mV to stay saturated} 160 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -150 0 0 {name=MP3 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -180 0 0 {name=l9 lab=steer}
C {lab_pin.sym} 80 -150 0 0 {name=l10 lab=to_ring_b}
C {lab_pin.sym} 120 -120 0 0 {name=l11 lab=vring}
C {lab_pin.sym} 120 -150 0 0 {name=l12 lab=vdd}
T {ring switch: 8u keeps the drop near 10 mV at 14 uA, ss_cold} 160 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -150 0 0 {name=MP4 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -180 0 0 {name=l13 lab=steer}
C {lab_pin.sym} 380 -150 0 0 {name=l14 lab=to_dump_b}
C {lab_pin.sym} 420 -120 0 0 {name=l15 lab=dump}
C {lab_pin.sym} 420 -150 0 0 {name=l16 lab=vdd}
T {dump switch: same size as the ring switch, dumps to vss} 460 -160 0 0 0.2 0.2 {}
