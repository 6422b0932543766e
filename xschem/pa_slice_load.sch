v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pa_slice_load: one SC-PA slice input, the slice's AND gate with its enable high, output left open} -400 -420 0 0 0.3 0.3 {}
C {iopin.sym} -340 -360 0 0 {name=p1 lab=vdd}
C {iopin.sym} -340 -330 0 0 {name=p2 lab=vss}
C {ipin.sym} -340 -300 0 0 {name=p3 lab=in}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 0 0 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
T {kit gate as the slice draws it; the data input sits next to the output, so its Miller charge is counted} 70 -45 0 0 0.2 0.2 {}
C {lab_pin.sym} -60 -20 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} -60 20 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 0 0 1 {name=l3 sig_type=std_logic lab=out}
