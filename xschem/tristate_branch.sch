v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {branch: one pull-up and one pull-down device on the shared node, each behind its own gate} -400 -300 0 0 0.3 0.3 {}
T {Each side of the branch is a single device with no series device, so the node swings twice as fast for the drain load it carries. The nand opens the pull-up on the data edge while the closing window is high. The pull-down opens when the opening window falls, as soon as either the spare phase or the data phase is high, and ends on the data edge. Every finger is its own instance.} -400 -270 0 0 0.2 0.2 {}
C {iopin.sym} -340 -220 0 0 {name=p1 lab=vdd}
C {iopin.sym} -340 -200 0 0 {name=p2 lab=vss}
C {ipin.sym} -340 -180 0 0 {name=p3 lab=data_b}
C {ipin.sym} -340 -160 0 0 {name=p4 lab=close}
C {ipin.sym} -340 -140 0 0 {name=p5 lab=open}
C {ipin.sym} -340 -120 0 0 {name=p6 lab=stop}
C {opin.sym} -300 -100 0 0 {name=p7 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=Mu1a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {nand pull-up on data_b, 1 um} 240 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -150 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -120 0 0 {name=l2 lab=data_b}
C {lab_pin.sym} 20 -90 0 0 {name=l3 lab=up}
C {lab_pin.sym} 20 -120 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -120 0 0 {name=Mu1b l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {closing pair, 3 um: turns the node pull-up off at the hand-over before the next branch's pull-down has risen} 640 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -150 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 180 -120 0 0 {name=l6 lab=close}
C {lab_pin.sym} 220 -90 0 0 {name=l7 lab=up}
C {lab_pin.sym} 220 -120 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -120 0 0 {name=Mu1c l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -150 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 380 -120 0 0 {name=l10 lab=close}
C {lab_pin.sym} 420 -90 0 0 {name=l11 lab=up}
C {lab_pin.sym} 420 -120 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=Mu2a l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {data next to the output: its rise times the edge, 2 um to drive the 6 um pull-up} 240 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 10 0 0 {name=l13 lab=up}
C {lab_pin.sym} -20 40 0 0 {name=l14 lab=data_b}
C {lab_pin.sym} 20 70 0 0 {name=l15 lab=up_stack}
C {lab_pin.sym} 20 40 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 40 0 0 {name=Mu2b l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 10 0 0 {name=l17 lab=up_stack}
C {lab_pin.sym} 180 40 0 0 {name=l18 lab=close}
C {lab_pin.sym} 220 70 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 220 40 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=Md1a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {data phase high lets the pull-down open, 1 um: the stop path does most of the work and data_b stays light for the trim step} 440 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l22 lab=data_b}
C {lab_pin.sym} 20 230 0 0 {name=l23 lab=down_stack}
C {lab_pin.sym} 20 200 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=Md1b l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {spare phase high lets it open whatever the data phase. 6 um, because at ss_cold the stop and the data edge can shut this stack about 50 ps after the hand-over, and 3 um then left the gate at 0.86 V and the node at 0.22 V} 440 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 170 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 180 200 0 0 {name=l26 lab=stop}
C {lab_pin.sym} 220 230 0 0 {name=l27 lab=down_stack}
C {lab_pin.sym} 220 200 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=Md1c l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {opening window next to the output: its fall is the hand-over edge} 640 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 170 0 0 {name=l29 lab=down_stack}
C {lab_pin.sym} 380 200 0 0 {name=l30 lab=open}
C {lab_pin.sym} 420 230 0 0 {name=l31 lab=down}
C {lab_pin.sym} 420 200 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=Md2a l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {data next to the output, 0.7 um: part of the trim step comes from how soon the pull-down lets go, and this keeps every step under 1.5 ps with 39 ps of range} 440 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 330 0 0 {name=l33 lab=down}
C {lab_pin.sym} -20 360 0 0 {name=l34 lab=data_b}
C {lab_pin.sym} 20 390 0 0 {name=l35 lab=down_mid}
C {lab_pin.sym} 20 360 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 360 0 0 {name=Md2b l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 330 0 0 {name=l37 lab=down_mid}
C {lab_pin.sym} 180 360 0 0 {name=l38 lab=stop}
C {lab_pin.sym} 220 390 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 220 360 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 360 0 0 {name=Md2c l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {untimed, the pull-down has already ended} 640 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 330 0 0 {name=l41 lab=down}
C {lab_pin.sym} 380 360 0 0 {name=l42 lab=open}
C {lab_pin.sym} 420 390 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 420 360 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MPa l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {6 um pull-up: full swing on the node within two phase steps at ss_cold and 2.6 GHz} 440 500 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 490 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} -20 520 0 0 {name=l46 lab=up}
C {lab_pin.sym} 20 550 0 0 {name=l47 lab=out}
C {lab_pin.sym} 20 520 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 520 0 0 {name=MPb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 490 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 180 520 0 0 {name=l50 lab=up}
C {lab_pin.sym} 220 550 0 0 {name=l51 lab=out}
C {lab_pin.sym} 220 520 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 520 0 0 {name=MPc l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 490 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 380 520 0 0 {name=l54 lab=up}
C {lab_pin.sym} 420 550 0 0 {name=l55 lab=out}
C {lab_pin.sym} 420 520 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 680 0 0 {name=MNa l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {4 um pull-down, half the drain load of the pull-up} 240 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 650 0 0 {name=l57 lab=out}
C {lab_pin.sym} -20 680 0 0 {name=l58 lab=down}
C {lab_pin.sym} 20 710 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 20 680 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 680 0 0 {name=MNb l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 650 0 0 {name=l61 lab=out}
C {lab_pin.sym} 180 680 0 0 {name=l62 lab=down}
C {lab_pin.sym} 220 710 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 220 680 0 0 {name=l64 lab=vss}
