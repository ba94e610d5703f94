v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=tail}
C {ipin.sym} -300 40 0 0 {name=p2 lab=gp}
C {ipin.sym} -300 80 0 0 {name=p3 lab=gn}
C {iopin.sym} -300 120 0 0 {name=p4 lab=outp}
C {iopin.sym} -300 160 0 0 {name=p5 lab=outn}
T {SWITCHES} -60 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=gp}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=outp}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=tail}
T {tail below 0.60 V at ss, 16 uA} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 170 0 0 {name=M2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 170 0 0 {name=l5 lab=gn}
C {lab_pin.sym} 20 200 0 1 {name=l6 lab=outn}
C {lab_pin.sym} 20 140 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 20 170 0 1 {name=l8 lab=tail}
T {same as M1} -60 215 0 0 0.2 0.2 {}
