v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 80 0 0 {name=p3 lab=clk}
C {opin.sym} -300 120 0 0 {name=p4 lab=clkc}
C {opin.sym} -300 160 0 0 {name=p5 lab=clkr}
T {CLKC CHAIN} -60 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=clk_b}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {first stage, light load on the pin} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 170 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 170 0 0 {name=l5 lab=clk}
C {lab_pin.sym} 20 140 0 1 {name=l6 lab=clk_b}
C {lab_pin.sym} 20 200 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 170 0 1 {name=l8 lab=vss}
T {first stage} -60 215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 340 0 0 {name=M3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 340 0 0 {name=l9 lab=clk_b}
C {lab_pin.sym} 20 370 0 1 {name=l10 lab=clk_1}
C {lab_pin.sym} 20 310 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 340 0 1 {name=l12 lab=vdd}
T {taper of four} -60 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 510 0 0 {name=M4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 510 0 0 {name=l13 lab=clk_b}
C {lab_pin.sym} 20 480 0 1 {name=l14 lab=clk_1}
C {lab_pin.sym} 20 540 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 510 0 1 {name=l16 lab=vss}
T {taper of four} -60 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 680 0 0 {name=M5 l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 680 0 0 {name=l17 lab=clk_1}
C {lab_pin.sym} 20 710 0 1 {name=l18 lab=clkc}
C {lab_pin.sym} 20 650 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 680 0 1 {name=l20 lab=vdd}
T {drives the array clock wiring and 65 cells} -60 725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 850 0 0 {name=M6 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 850 0 0 {name=l21 lab=clk_1}
C {lab_pin.sym} 20 820 0 1 {name=l22 lab=clkc}
C {lab_pin.sym} 20 880 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 850 0 1 {name=l24 lab=vss}
T {drives the array clock wiring and 65 cells} -60 895 0 0 0.2 0.2 {}
T {CLKR} 360 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 0 0 0 {name=l25 lab=clk_b}
C {lab_pin.sym} 440 30 0 1 {name=l26 lab=clkr}
C {lab_pin.sym} 440 -30 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 440 0 0 1 {name=l28 lab=vdd}
T {register clock, light load} 360 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 170 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 170 0 0 {name=l29 lab=clk_b}
C {lab_pin.sym} 440 140 0 1 {name=l30 lab=clkr}
C {lab_pin.sym} 440 200 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 440 170 0 1 {name=l32 lab=vss}
T {register clock, light load} 360 215 0 0 0.2 0.2 {}
