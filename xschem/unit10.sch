v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -120 0 0 {name=p1 lab=vdd}
C {ipin.sym} -200 -80 0 0 {name=p2 lab=vbp}
C {ipin.sym} -200 -40 0 0 {name=p3 lab=vbc}
C {iopin.sym} -200 0 0 0 {name=p4 lab=drain}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vbp}
C {lab_pin.sym} 20 30 0 1 {name=l4 lab=source}
T {8 um2 for 0.75% sigma(I)/I at 1 uA, one 4 um finger as the replica} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=M2 l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=source}
C {lab_pin.sym} 20 100 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} -20 100 0 0 {name=l7 lab=vbc}
C {lab_pin.sym} 20 130 0 1 {name=l8 lab=drain}
T {short, current density of the 8-bit cascode} 60 80 0 0 0.2 0.2 {}
