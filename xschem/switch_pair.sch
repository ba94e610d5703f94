v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -40 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 0 0 0 {name=p1 lab=tail}
C {ipin.sym} -300 40 0 0 {name=p2 lab=gp}
C {ipin.sym} -300 80 0 0 {name=p3 lab=gn}
C {iopin.sym} -300 120 0 0 {name=p4 lab=outp}
C {iopin.sym} -300 160 0 0 {name=p5 lab=outn}
T {SWITCHES} -60 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=gp}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=outp}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=tail}
T {8u keeps the tail at 0.58 V at ss, 16 uA; two fingers share the drain} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 170 0 0 {name=M2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 170 0 0 {name=l5 lab=gn}
C {lab_pin.sym} 20 200 0 1 {name=l6 lab=outn}
C {lab_pin.sym} 20 140 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 20 170 0 1 {name=l8 lab=tail}
T {same as M1} -60 215 0 0 0.2 0.2 {}
T {FEEDTHROUGH DUMMIES} 360 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=M3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 0 0 0 {name=l9 lab=gn}
C {lab_pin.sym} 440 30 0 1 {name=l10 lab=outp}
C {lab_pin.sym} 440 -30 0 1 {name=l11 lab=outp}
C {lab_pin.sym} 440 0 0 1 {name=l12 lab=tail}
T {half of M1, so its two overlaps equal the one gate-drain overlap of M1} 360 45 0 0 0.2 0.2 {}
T {Driven by the opposite gate, it cancels the differential kick at any edge timing.} 360 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 170 0 0 {name=M4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 170 0 0 {name=l13 lab=gp}
C {lab_pin.sym} 440 200 0 1 {name=l14 lab=outn}
C {lab_pin.sym} 440 140 0 1 {name=l15 lab=outn}
C {lab_pin.sym} 440 170 0 1 {name=l16 lab=tail}
T {same as M3} 360 215 0 0 0.2 0.2 {}
T {TAIL CAPACITOR} 780 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 840 0 0 0 {name=C1 w=5u l=5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 840 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 840 30 0 0 {name=l18 lab=tail}
T {about 37 fF, doubles the tail node and halves its excursion while switching} 880 -10 0 0 0.2 0.2 {}
T {The gates can neither move together nor cross low enough at every corner, so the tail is made stiffer instead.} 880 15 0 0 0.2 0.2 {}
