* dco_dac: PMOS cascode current-steering DAC onto vring
.subckt dco_dac vdd vss vbp vbc en coarse0 coarse1 coarse2 coarse3
+ medium0 medium1 medium2 medium3 medium4 medium5 vring

* base current
* I0 = 1000 unit sources (0.25 uA each at tt). Change this m to rescale I0.
Xbase vdd vbp vbc vring dac_base m=1000

* bit gates
Xgate_coarse0 vdd vss coarse0 en coarse0_ring_b coarse0_dump_b dac_gate
Xgate_coarse1 vdd vss coarse1 en coarse1_ring_b coarse1_dump_b dac_gate
Xgate_coarse2 vdd vss coarse2 en coarse2_ring_b coarse2_dump_b dac_gate
Xgate_coarse3 vdd vss coarse3 en coarse3_ring_b coarse3_dump_b dac_gate
Xgate_medium0 vdd vss medium0 en medium0_ring_b medium0_dump_b dac_gate
Xgate_medium1 vdd vss medium1 en medium1_ring_b medium1_dump_b dac_gate
Xgate_medium2 vdd vss medium2 en medium2_ring_b medium2_dump_b dac_gate
Xgate_medium3 vdd vss medium3 en medium3_ring_b medium3_dump_b dac_gate
Xgate_medium4 vdd vss medium4 en medium4_ring_b medium4_dump_b dac_gate
Xgate_medium5 vdd vss medium5 en medium5_ring_b medium5_dump_b dac_gate

* coarse units
* One instance per unit so each draws its own mismatch. The code current is dumped to vss.
Xcoarse0_0 vdd vbp vbc coarse0_ring_b coarse0_dump_b vring vss dac_unit_coarse
Xcoarse1_0 vdd vbp vbc coarse1_ring_b coarse1_dump_b vring vss dac_unit_coarse
Xcoarse1_1 vdd vbp vbc coarse1_ring_b coarse1_dump_b vring vss dac_unit_coarse
Xcoarse2_0 vdd vbp vbc coarse2_ring_b coarse2_dump_b vring vss dac_unit_coarse
Xcoarse2_1 vdd vbp vbc coarse2_ring_b coarse2_dump_b vring vss dac_unit_coarse
Xcoarse2_2 vdd vbp vbc coarse2_ring_b coarse2_dump_b vring vss dac_unit_coarse
Xcoarse2_3 vdd vbp vbc coarse2_ring_b coarse2_dump_b vring vss dac_unit_coarse
Xcoarse3_0 vdd vbp vbc coarse3_ring_b coarse3_dump_b vring vss dac_unit_coarse
Xcoarse3_1 vdd vbp vbc coarse3_ring_b coarse3_dump_b vring vss dac_unit_coarse
Xcoarse3_2 vdd vbp vbc coarse3_ring_b coarse3_dump_b vring vss dac_unit_coarse
Xcoarse3_3 vdd vbp vbc coarse3_ring_b coarse3_dump_b vring vss dac_unit_coarse
Xcoarse3_4 vdd vbp vbc coarse3_ring_b coarse3_dump_b vring vss dac_unit_coarse
Xcoarse3_5 vdd vbp vbc coarse3_ring_b coarse3_dump_b vring vss dac_unit_coarse
Xcoarse3_6 vdd vbp vbc coarse3_ring_b coarse3_dump_b vring vss dac_unit_coarse
Xcoarse3_7 vdd vbp vbc coarse3_ring_b coarse3_dump_b vring vss dac_unit_coarse

* medium units
* Ic and Im both follow the unit source width in dac_unit_medium and dac_unit_coarse.
Xmedium0 vdd vbp vbc medium0_ring_b medium0_dump_b vring vss dac_unit_medium m=1
Xmedium1 vdd vbp vbc medium1_ring_b medium1_dump_b vring vss dac_unit_medium m=2
Xmedium2 vdd vbp vbc medium2_ring_b medium2_dump_b vring vss dac_unit_medium m=4
Xmedium3 vdd vbp vbc medium3_ring_b medium3_dump_b vring vss dac_unit_medium m=8
Xmedium4 vdd vbp vbc medium4_ring_b medium4_dump_b vring vss dac_unit_medium m=16
Xmedium5 vdd vbp vbc medium5_ring_b medium5_dump_b vring vss dac_unit_medium m=32

* wire loads
Xwire_vring vring vss cparasitic c=40f
Xwire_vbp vbp vdd cparasitic c=60f
Xwire_vbc vbc vdd cparasitic c=60f
.ends dco_dac
