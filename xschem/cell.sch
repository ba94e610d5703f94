v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 80 0 0 {name=p3 lab=clkc}
C {ipin.sym} -300 120 0 0 {name=p4 lab=row}
C {ipin.sym} -300 160 0 0 {name=p5 lab=row_next}
C {ipin.sym} -300 200 0 0 {name=p6 lab=col}
C {opin.sym} -300 240 0 0 {name=p7 lab=gp}
C {opin.sym} -300 280 0 0 {name=p8 lab=gn}
T {DECODE} -60 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=row}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=decode_b}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {OAI21, settles half a period early} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 170 0 0 {name=M2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 170 0 0 {name=l5 lab=row_next}
C {lab_pin.sym} 20 200 0 1 {name=l6 lab=pull_up_mid}
C {lab_pin.sym} 20 140 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 20 170 0 1 {name=l8 lab=vdd}
T {two in series, twice as wide} -60 215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 340 0 0 {name=M3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 340 0 0 {name=l9 lab=col}
C {lab_pin.sym} 20 370 0 1 {name=l10 lab=decode_b}
C {lab_pin.sym} 20 310 0 1 {name=l11 lab=pull_up_mid}
C {lab_pin.sym} 20 340 0 1 {name=l12 lab=vdd}
T {two in series, twice as wide} -60 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 510 0 0 {name=M4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 510 0 0 {name=l13 lab=row}
C {lab_pin.sym} 20 480 0 1 {name=l14 lab=decode_b}
C {lab_pin.sym} 20 540 0 1 {name=l15 lab=pull_down_mid}
C {lab_pin.sym} 20 510 0 1 {name=l16 lab=vss}
T {OAI21} -60 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 680 0 0 {name=M5 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 680 0 0 {name=l17 lab=row_next}
C {lab_pin.sym} 20 650 0 1 {name=l18 lab=pull_down_mid}
C {lab_pin.sym} 20 710 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 680 0 1 {name=l20 lab=vss}
T {OAI21} -60 725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 850 0 0 {name=M6 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 850 0 0 {name=l21 lab=col}
C {lab_pin.sym} 20 820 0 1 {name=l22 lab=pull_down_mid}
C {lab_pin.sym} 20 880 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 850 0 1 {name=l24 lab=vss}
T {OAI21} -60 895 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1020 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1020 0 0 {name=l25 lab=decode_b}
C {lab_pin.sym} 20 1050 0 1 {name=l26 lab=decode}
C {lab_pin.sym} 20 990 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 1020 0 1 {name=l28 lab=vdd}
T {true decode for the on side} -60 1065 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1190 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1190 0 0 {name=l29 lab=decode_b}
C {lab_pin.sym} 20 1160 0 1 {name=l30 lab=decode}
C {lab_pin.sym} 20 1220 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 20 1190 0 1 {name=l32 lab=vss}
T {true decode} -60 1235 0 0 0.2 0.2 {}
T {INPUT PAIR} 360 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 0 0 0 {name=l33 lab=clkc}
C {lab_pin.sym} 440 -30 0 1 {name=l34 lab=tail}
C {lab_pin.sym} 440 30 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 440 0 0 1 {name=l36 lab=vss}
T {clocked tail, sets the pace} 360 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 170 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 170 0 0 {name=l37 lab=decode}
C {lab_pin.sym} 440 140 0 1 {name=l38 lab=x_on}
C {lab_pin.sym} 440 200 0 1 {name=l39 lab=tail}
C {lab_pin.sym} 440 170 0 1 {name=l40 lab=vss}
T {full-swing input, one per side} 360 215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 340 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 340 0 0 {name=l41 lab=decode_b}
C {lab_pin.sym} 440 310 0 1 {name=l42 lab=x_off}
C {lab_pin.sym} 440 370 0 1 {name=l43 lab=tail}
C {lab_pin.sym} 440 340 0 1 {name=l44 lab=vss}
T {mirror of the on side} 360 385 0 0 0.2 0.2 {}
T {LATCH} 780 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 0 0 0 {name=l45 lab=clkc}
C {lab_pin.sym} 860 30 0 1 {name=l46 lab=on_b}
C {lab_pin.sym} 860 -30 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 860 0 0 1 {name=l48 lab=vdd}
T {output precharge} 780 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 170 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l49 lab=clkc}
C {lab_pin.sym} 860 200 0 1 {name=l50 lab=off_b}
C {lab_pin.sym} 860 140 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 860 170 0 1 {name=l52 lab=vdd}
T {output precharge} 780 215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 340 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 340 0 0 {name=l53 lab=clkc}
C {lab_pin.sym} 860 370 0 1 {name=l54 lab=x_on}
C {lab_pin.sym} 860 310 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 860 340 0 1 {name=l56 lab=vdd}
T {internal precharge, small} 780 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 510 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 510 0 0 {name=l57 lab=clkc}
C {lab_pin.sym} 860 540 0 1 {name=l58 lab=x_off}
C {lab_pin.sym} 860 480 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 860 510 0 1 {name=l60 lab=vdd}
T {internal precharge, small} 780 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 680 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 680 0 0 {name=l61 lab=off_b}
C {lab_pin.sym} 860 650 0 1 {name=l62 lab=on_b}
C {lab_pin.sym} 860 710 0 1 {name=l63 lab=x_on}
C {lab_pin.sym} 860 680 0 1 {name=l64 lab=vss}
T {regeneration} 780 725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 850 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 850 0 0 {name=l65 lab=on_b}
C {lab_pin.sym} 860 820 0 1 {name=l66 lab=off_b}
C {lab_pin.sym} 860 880 0 1 {name=l67 lab=x_off}
C {lab_pin.sym} 860 850 0 1 {name=l68 lab=vss}
T {regeneration} 780 895 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1020 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1020 0 0 {name=l69 lab=off_b}
C {lab_pin.sym} 860 1050 0 1 {name=l70 lab=on_b}
C {lab_pin.sym} 860 990 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 860 1020 0 1 {name=l72 lab=vdd}
T {holds the losing side high} 780 1065 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1190 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1190 0 0 {name=l73 lab=on_b}
C {lab_pin.sym} 860 1220 0 1 {name=l74 lab=off_b}
C {lab_pin.sym} 860 1160 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 860 1190 0 1 {name=l76 lab=vdd}
T {holds the losing side high} 780 1235 0 0 0.2 0.2 {}
T {SET-RESET STAGE} 1200 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 0 0 0 {name=l77 lab=on_b}
C {lab_pin.sym} 1280 30 0 1 {name=l78 lab=on}
C {lab_pin.sym} 1280 -30 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1280 0 0 1 {name=l80 lab=vdd}
T {drives the clear of state_b} 1200 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 170 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 170 0 0 {name=l81 lab=on_b}
C {lab_pin.sym} 1280 140 0 1 {name=l82 lab=on}
C {lab_pin.sym} 1280 200 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1280 170 0 1 {name=l84 lab=vss}
T {drives the clear of state_b} 1200 215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 340 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 340 0 0 {name=l85 lab=off_b}
C {lab_pin.sym} 1280 370 0 1 {name=l86 lab=off}
C {lab_pin.sym} 1280 310 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1280 340 0 1 {name=l88 lab=vdd}
T {drives the clear of state} 1200 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 510 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 510 0 0 {name=l89 lab=off_b}
C {lab_pin.sym} 1280 480 0 1 {name=l90 lab=off}
C {lab_pin.sym} 1280 540 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1280 510 0 1 {name=l92 lab=vss}
T {drives the clear of state} 1200 555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 680 0 0 {name=M24 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 680 0 0 {name=l93 lab=on_b}
C {lab_pin.sym} 1280 710 0 1 {name=l94 lab=state}
C {lab_pin.sym} 1280 650 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1280 680 0 1 {name=l96 lab=vdd}
T {set, one stage ahead of the clear} 1200 725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 850 0 0 {name=M25 l=0.13u w=1.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 850 0 0 {name=l97 lab=off}
C {lab_pin.sym} 1280 820 0 1 {name=l98 lab=state}
C {lab_pin.sym} 1280 880 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1280 850 0 1 {name=l100 lab=vss}
T {clear, one stage late} 1200 895 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1020 0 0 {name=M26 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 1020 0 0 {name=l101 lab=off_b}
C {lab_pin.sym} 1280 1050 0 1 {name=l102 lab=state_b}
C {lab_pin.sym} 1280 990 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 1280 1020 0 1 {name=l104 lab=vdd}
T {set, one stage ahead of the clear} 1200 1065 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1190 0 0 {name=M27 l=0.13u w=1.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 1190 0 0 {name=l105 lab=on}
C {lab_pin.sym} 1280 1160 0 1 {name=l106 lab=state_b}
C {lab_pin.sym} 1280 1220 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1280 1190 0 1 {name=l108 lab=vss}
T {clear, one stage late} 1200 1235 0 0 0.2 0.2 {}
T {KEEPER} 1620 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=M28 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 0 0 0 {name=l109 lab=state_b}
C {lab_pin.sym} 1700 30 0 1 {name=l110 lab=state}
C {lab_pin.sym} 1700 -30 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 1700 0 0 1 {name=l112 lab=vdd}
T {weak and long keeper} 1620 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 170 0 0 {name=M29 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 170 0 0 {name=l113 lab=state_b}
C {lab_pin.sym} 1700 140 0 1 {name=l114 lab=state}
C {lab_pin.sym} 1700 200 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1700 170 0 1 {name=l116 lab=vss}
T {weak and long keeper} 1620 215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 340 0 0 {name=M30 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 340 0 0 {name=l117 lab=state}
C {lab_pin.sym} 1700 370 0 1 {name=l118 lab=state_b}
C {lab_pin.sym} 1700 310 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 1700 340 0 1 {name=l120 lab=vdd}
T {weak and long keeper} 1620 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 510 0 0 {name=M31 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 510 0 0 {name=l121 lab=state}
C {lab_pin.sym} 1700 480 0 1 {name=l122 lab=state_b}
C {lab_pin.sym} 1700 540 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1700 510 0 1 {name=l124 lab=vss}
T {weak and long keeper} 1620 555 0 0 0.2 0.2 {}
T {SWITCH DRIVERS} 2040 -140 0 0 0.3 0.3 {}
T {Slower gate edges leave both switches off at ss and faster ones pull the tail down at ff, so keep both widths together.} 2040 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=M32 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 0 0 0 {name=l125 lab=state}
C {lab_pin.sym} 2120 -30 0 1 {name=l126 lab=gp}
C {lab_pin.sym} 2120 30 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 2120 0 0 1 {name=l128 lab=vss}
T {gate falls first; two fingers carry the drawn row's gate wiring} 2040 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 170 0 0 {name=M33 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 170 0 0 {name=l129 lab=state}
C {lab_pin.sym} 2120 200 0 1 {name=l130 lab=gp}
C {lab_pin.sym} 2120 140 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 2120 170 0 1 {name=l132 lab=vdd}
T {same width, so about half as strong and the gates cross low} 2040 215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 340 0 0 {name=M34 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 340 0 0 {name=l133 lab=state_b}
C {lab_pin.sym} 2120 310 0 1 {name=l134 lab=gn}
C {lab_pin.sym} 2120 370 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 2120 340 0 1 {name=l136 lab=vss}
T {as M32} 2040 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 510 0 0 {name=M35 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 510 0 0 {name=l137 lab=state_b}
C {lab_pin.sym} 2120 540 0 1 {name=l138 lab=gn}
C {lab_pin.sym} 2120 480 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 2120 510 0 1 {name=l140 lab=vdd}
T {as M33} 2040 555 0 0 0.2 0.2 {}
