v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DCVS restorer: low-swing pair in, full-rail pair out} -200 -300 0 0 0.3 0.3 {}
T {Each output is taken from the node that the opposite input pulls down, so its falling edge is the fast NMOS one and its rising edge lags by about two phase steps. The combiner is timed by falling edges only.} -200 -270 0 0 0.2 0.2 {}
C {iopin.sym} -340 -220 0 0 {name=p1 lab=vdd}
C {iopin.sym} -340 -200 0 0 {name=p2 lab=vss}
C {ipin.sym} -340 -180 0 0 {name=p3 lab=in}
C {ipin.sym} -340 -160 0 0 {name=p4 lab=inb}
C {opin.sym} -300 -140 0 0 {name=p5 lab=out}
C {opin.sym} -300 -120 0 0 {name=p6 lab=outb}
T {input pair} -40 180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MN1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ring load under a quarter of the stage inverter; flips at 70% width, ff, -20 C} 40 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 210 0 0 {name=l1 lab=x}
C {lab_pin.sym} -20 240 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 270 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 240 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 240 0 0 {name=MN2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as MN1} 440 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 210 0 0 {name=l5 lab=xb}
C {lab_pin.sym} 380 240 0 0 {name=l6 lab=inb}
C {lab_pin.sym} 420 270 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 240 0 0 {name=l8 lab=vss}
T {input-gated supply of the loads} -40 -180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=MS1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {in at vring leaves it only vdd - vring of drive, so MN1 wins by 30% at ff, -20 C, vring 0.62 V} 40 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -150 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} -20 -120 0 0 {name=l50 lab=in}
C {lab_pin.sym} 20 -90 0 0 {name=l51 lab=s1}
C {lab_pin.sym} 20 -120 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -120 0 0 {name=MS2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as MS1} 440 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -150 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 380 -120 0 0 {name=l54 lab=inb}
C {lab_pin.sym} 420 -90 0 0 {name=l55 lab=s2}
C {lab_pin.sym} 420 -120 0 0 {name=l56 lab=vdd}
T {cross-coupled loads} -40 0 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 60 0 0 {name=MP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {fast pull-up; MS1 limits it while in is high} 40 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 30 0 0 {name=l9 lab=s1}
C {lab_pin.sym} -20 60 0 0 {name=l10 lab=xb}
C {lab_pin.sym} 20 90 0 0 {name=l11 lab=x}
C {lab_pin.sym} 20 60 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 60 0 0 {name=MP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as MP1} 440 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 30 0 0 {name=l13 lab=s2}
C {lab_pin.sym} 380 60 0 0 {name=l14 lab=x}
C {lab_pin.sym} 420 90 0 0 {name=l15 lab=xb}
C {lab_pin.sym} 420 60 0 0 {name=l16 lab=vdd}
T {out buffer} 800 0 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 60 0 0 {name=MP3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {small first stage keeps the load on xb low, fan-out 4} 880 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 820 60 0 0 {name=l18 lab=xb}
C {lab_pin.sym} 860 90 0 0 {name=l19 lab=yb}
C {lab_pin.sym} 860 60 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 180 0 0 {name=MN3 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 150 0 0 {name=l21 lab=yb}
C {lab_pin.sym} 820 180 0 0 {name=l22 lab=xb}
C {lab_pin.sym} 860 210 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 860 180 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 60 0 0 {name=MP4 l=0.13u w=3.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives about 30 fF of combiner gates and trim in 60 ps at ss_cold} 1080 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1020 60 0 0 {name=l26 lab=yb}
C {lab_pin.sym} 1060 90 0 0 {name=l27 lab=out}
C {lab_pin.sym} 1060 60 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 180 0 0 {name=MN4 l=0.13u w=1.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 150 0 0 {name=l29 lab=out}
C {lab_pin.sym} 1020 180 0 0 {name=l30 lab=yb}
C {lab_pin.sym} 1060 210 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1060 180 0 0 {name=l32 lab=vss}
T {outb buffer} 800 300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 360 0 0 {name=MP5 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as MP3} 880 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 330 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 820 360 0 0 {name=l34 lab=x}
C {lab_pin.sym} 860 390 0 0 {name=l35 lab=y}
C {lab_pin.sym} 860 360 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 480 0 0 {name=MN5 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 450 0 0 {name=l37 lab=y}
C {lab_pin.sym} 820 480 0 0 {name=l38 lab=x}
C {lab_pin.sym} 860 510 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 860 480 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 360 0 0 {name=MP6 l=0.13u w=3.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as MP4} 1080 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 330 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1020 360 0 0 {name=l42 lab=y}
C {lab_pin.sym} 1060 390 0 0 {name=l43 lab=outb}
C {lab_pin.sym} 1060 360 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 480 0 0 {name=MN6 l=0.13u w=1.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 450 0 0 {name=l45 lab=outb}
C {lab_pin.sym} 1020 480 0 0 {name=l46 lab=y}
C {lab_pin.sym} 1060 510 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1060 480 0 0 {name=l48 lab=vss}
T {keepers} -40 420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MX1 l=0.5u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak cross-coupled pull-downs: with both inputs low (the kicked stage 7 pair) x and xb still rest in a latch state instead of floating} 40 460 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 450 0 0 {name=l57 lab=x}
C {lab_pin.sym} -20 480 0 0 {name=l58 lab=xb}
C {lab_pin.sym} 20 510 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 20 480 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 480 0 0 {name=MX2 l=0.5u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as MX1} 440 460 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 450 0 0 {name=l61 lab=xb}
C {lab_pin.sym} 380 480 0 0 {name=l62 lab=x}
C {lab_pin.sym} 420 510 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 420 480 0 0 {name=l64 lab=vss}
