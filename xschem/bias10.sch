v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p1 lab=vss}
C {iopin.sym} -400 -320 0 0 {name=p2 lab=iref}
C {opin.sym} -400 -280 0 0 {name=p3 lab=vbp}
C {opin.sym} -400 -240 0 0 {name=p4 lab=vbc}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=4u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=replica}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {ten 4 um fingers, ten unit10 sources} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=M2 l=0.5u w=15u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l5 lab=iref}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=vbc}
C {lab_pin.sym} 20 70 0 0 {name=l7 lab=replica}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=vdd}
T {ten fingers, ten unit10 cascodes} 60 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 250 0 0 0 {name=R1 w=1u l=20u m=1 b=0 model=rppd body=vss}
C {lab_pin.sym} 250 -30 0 0 {name=l9 lab=iref}
C {lab_pin.sym} 250 30 0 0 {name=l10 lab=vbp}
T {vbp filter, no DC current} 290 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C1 w=25u l=25u m=1 model=cap_cmim}
C {lab_pin.sym} 400 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 400 30 0 0 {name=l12 lab=vbp}
T {vbp decoupling to vdd, about 1 pF} 440 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=M3 l=4u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 280 0 0 {name=l13 lab=bias_n}
C {lab_pin.sym} -20 250 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 20 220 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 20 250 0 0 {name=l16 lab=vdd}
T {copy of the replica, 10 uA for vbc} 60 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 350 0 0 {name=M4 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 320 0 0 {name=l17 lab=bias_n}
C {lab_pin.sym} -20 350 0 0 {name=l18 lab=bias_n}
C {lab_pin.sym} 20 380 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 350 0 0 {name=l20 lab=vss}
T {diode, long for matching} 60 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=M5 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 420 0 0 {name=l21 lab=vbc}
C {lab_pin.sym} -20 450 0 0 {name=l22 lab=bias_n}
C {lab_pin.sym} 20 480 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 450 0 0 {name=l24 lab=vss}
T {1:1 sink for the vbc diode} 60 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 550 0 0 {name=M6 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 580 0 0 {name=l25 lab=vbc}
C {lab_pin.sym} -20 550 0 0 {name=l26 lab=vbc}
C {lab_pin.sym} 20 520 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 550 0 0 {name=l28 lab=vdd}
T {narrow diode, source Vsd 0.28 to 0.40 V} 60 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 300 0 0 {name=C2 w=25u l=25u m=1 model=cap_cmim}
C {lab_pin.sym} 400 270 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 400 330 0 0 {name=l30 lab=vbc}
T {vbc decoupling to vdd, about 1 pF} 440 290 0 0 0.2 0.2 {}
