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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=3u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vbp}
C {lab_pin.sym} 20 30 0 1 {name=l4 lab=source}
T {18 um2 for 0.5% sigma(I)/I, 3 um fingers as the replica} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=M2 l=0.5u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=source}
C {lab_pin.sym} 20 100 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} -20 100 0 0 {name=l7 lab=vbc}
C {lab_pin.sym} 20 130 0 1 {name=l8 lab=drain}
T {wide and short, low Vdsat} 60 80 0 0 0.2 0.2 {}
