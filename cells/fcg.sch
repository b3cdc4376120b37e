v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {common gate, drain cap against share} 40 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=out}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=g1}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=in}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M6 l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {low range load, 12 um for p1db} 640 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=low_range_b}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=out}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M2 l=0.13u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {gm2 for noise, four wide fingers for a short x} 40 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 0 {name=l13 lab=x}
C {lab_pin.sym} -20 300 0 0 {name=l14 lab=vb}
C {lab_pin.sym} 20 330 0 0 {name=l15 lab=in}
C {lab_pin.sym} 20 300 0 0 {name=l16 lab=vss}
C {sg13g2_pr/rsil.sym} 200 300 0 0 {name=R2_1 w=0.5e-6 l=20u model=rsil body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 270 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 200 330 0 0 {name=l46 lab=r2_1}
C {sg13g2_pr/rsil.sym} 280 300 0 0 {name=R2_2 w=0.5e-6 l=20u model=rsil body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 270 0 0 {name=l47 lab=r2_1}
C {lab_pin.sym} 280 330 0 0 {name=l48 lab=r2_2}
C {sg13g2_pr/rsil.sym} 360 300 0 0 {name=R2_3 w=0.5e-6 l=20u model=rsil body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 270 0 0 {name=l49 lab=r2_2}
C {lab_pin.sym} 360 330 0 0 {name=l50 lab=r2_3}
C {sg13g2_pr/rsil.sym} 440 300 0 0 {name=R2_4 w=0.5e-6 l=20u model=rsil body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 270 0 0 {name=l51 lab=r2_3}
C {lab_pin.sym} 440 330 0 0 {name=l52 lab=x}
T {four pieces as drawn} 520 290 0 0 0.2 0.2 {}
T {booster first gain, 1.1 kohm} 240 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M3 l=0.13u w=19.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {booster second gain} 440 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 270 0 0 {name=l19 lab=g1}
C {lab_pin.sym} 380 300 0 0 {name=l20 lab=x}
C {lab_pin.sym} 420 330 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 420 300 0 0 {name=l22 lab=vss}
C {sg13g2_pr/rsil.sym} 600 300 0 0 {name=R3_1 w=0.5e-6 l=20.3333u model=rsil body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 270 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 600 330 0 0 {name=l54 lab=r3_1}
C {sg13g2_pr/rsil.sym} 680 300 0 0 {name=R3_2 w=0.5e-6 l=20.3333u model=rsil body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 270 0 0 {name=l55 lab=r3_1}
C {lab_pin.sym} 680 330 0 0 {name=l56 lab=r3_2}
C {sg13g2_pr/rsil.sym} 760 300 0 0 {name=R3_3 w=0.5e-6 l=20.3333u model=rsil body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 270 0 0 {name=l57 lab=r3_2}
C {lab_pin.sym} 760 330 0 0 {name=l58 lab=g1}
T {three pieces as drawn} 840 290 0 0 0.2 0.2 {}
T {850 ohm, loop gain against peaking} 640 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 600 0 0 {name=R4 w=2e-6 l=44e-6 model=rsil body=sub! spiceprefix=X b=0 m=1}
T {158 ohm sink, out 0.9 v at ss_cold} 40 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 570 0 0 {name=l25 lab=in}
C {lab_pin.sym} 0 630 0 0 {name=l26 lab=vss}
C {sg13g2_pr/rsil.sym} 200 600 0 0 {name=R5 w=2e-6 l=20e-6 model=rsil body=sub! spiceprefix=X b=0 m=1}
T {low range sink step} 240 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 570 0 0 {name=l27 lab=in}
C {lab_pin.sym} 200 630 0 0 {name=l28 lab=step}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M7 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {step switch, small ron} 440 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 570 0 0 {name=l29 lab=step}
C {lab_pin.sym} 380 600 0 0 {name=l30 lab=low_range}
C {lab_pin.sym} 420 630 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M5 l=0.7u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.1 to 1.1 mA at vds 0.13 V} 640 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 570 0 0 {name=l33 lab=in}
C {lab_pin.sym} 580 600 0 0 {name=l34 lab=sink}
C {lab_pin.sym} 620 630 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=M8 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {range inverter} 40 830 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 870 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} -20 900 0 0 {name=l38 lab=low_range}
C {lab_pin.sym} 20 930 0 0 {name=l39 lab=low_range_b}
C {lab_pin.sym} 20 900 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 900 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {range inverter} 240 830 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 870 0 0 {name=l41 lab=low_range_b}
C {lab_pin.sym} 180 900 0 0 {name=l42 lab=low_range}
C {lab_pin.sym} 220 930 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 220 900 0 0 {name=l44 lab=vss}
C {sg13g2_pr/rsil.sym} 0 1200 0 0 {name=R1_1 w=0.5e-6 l=11u model=rsil body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 0 1230 0 0 {name=l102 lab=t1}
T {r1 top, in at code 3 only, zt at ss_cold_bcs} 40 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 80 1200 0 0 {name=R1_2 w=0.5e-6 l=4.4u model=rsil body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 1170 0 0 {name=l103 lab=t1}
C {lab_pin.sym} 80 1230 0 0 {name=l104 lab=t2}
T {step to code 2} 120 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 160 1200 0 0 {name=R1_3 w=0.5e-6 l=3.6u model=rsil body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 1170 0 0 {name=l105 lab=t2}
C {lab_pin.sym} 160 1230 0 0 {name=l106 lab=t3}
T {step to code 1} 200 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 240 1200 0 0 {name=R1_4 w=0.5e-6 l=14.7u model=rsil body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 1170 0 0 {name=l107 lab=t3}
C {lab_pin.sym} 240 1230 0 0 {name=l108 lab=out}
T {r1 bottom, the load at code 0, bw at ss_hot} 280 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MSA l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 380 1200 0 0 {name=l110 lab=sw_a}
C {lab_pin.sym} 420 1230 0 0 {name=l111 lab=t1}
C {lab_pin.sym} 420 1200 0 0 {name=l112 lab=vdd}
T {16 um, its off cap sits at a third of the swing} 440 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=MSB l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 580 1200 0 0 {name=l114 lab=sw_b}
C {lab_pin.sym} 620 1230 0 0 {name=l115 lab=t2}
C {lab_pin.sym} 620 1200 0 0 {name=l116 lab=vdd}
T {20 um, ron about a tenth of the code 1 load} 640 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=MSC l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 780 1200 0 0 {name=l118 lab=sw_c}
C {lab_pin.sym} 820 1230 0 0 {name=l119 lab=t3}
C {lab_pin.sym} 820 1200 0 0 {name=l120 lab=vdd}
T {24 um, ron at code 0 against its off cap at code 3} 840 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} -20 1500 0 0 {name=l122 lab=trim1}
C {lab_pin.sym} 20 1530 0 0 {name=l123 lab=trim1_b}
C {lab_pin.sym} 20 1500 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1700 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1670 0 0 {name=l125 lab=trim1_b}
C {lab_pin.sym} -20 1700 0 0 {name=l126 lab=trim1}
C {lab_pin.sym} 20 1730 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 20 1700 0 0 {name=l128 lab=vss}
T {trim1 inverter} 40 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1500 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1470 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 180 1500 0 0 {name=l130 lab=trim1_b}
C {lab_pin.sym} 220 1530 0 0 {name=l131 lab=sw_b}
C {lab_pin.sym} 220 1500 0 0 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1700 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1670 0 0 {name=l133 lab=sw_b}
C {lab_pin.sym} 180 1700 0 0 {name=l134 lab=trim1_b}
C {lab_pin.sym} 220 1730 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 220 1700 0 0 {name=l136 lab=vss}
T {sw_b is trim1} 240 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1500 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 380 1500 0 0 {name=l138 lab=trim1_b}
C {lab_pin.sym} 420 1530 0 0 {name=l139 lab=nor_a}
C {lab_pin.sym} 420 1500 0 0 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1600 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1570 0 0 {name=l141 lab=nor_a}
C {lab_pin.sym} 380 1600 0 0 {name=l142 lab=trim0}
C {lab_pin.sym} 420 1630 0 0 {name=l143 lab=sw_a}
C {lab_pin.sym} 420 1600 0 0 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1700 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1670 0 0 {name=l145 lab=sw_a}
C {lab_pin.sym} 380 1700 0 0 {name=l146 lab=trim1_b}
C {lab_pin.sym} 420 1730 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 420 1700 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1700 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1670 0 0 {name=l149 lab=sw_a}
C {lab_pin.sym} 580 1700 0 0 {name=l150 lab=trim0}
C {lab_pin.sym} 620 1730 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 620 1700 0 0 {name=l152 lab=vss}
T {sw_a is trim1 and not trim0} 440 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1500 0 0 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1470 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 780 1500 0 0 {name=l154 lab=trim1}
C {lab_pin.sym} 820 1530 0 0 {name=l155 lab=nor_c}
C {lab_pin.sym} 820 1500 0 0 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1600 0 0 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1570 0 0 {name=l157 lab=nor_c}
C {lab_pin.sym} 780 1600 0 0 {name=l158 lab=trim0}
C {lab_pin.sym} 820 1630 0 0 {name=l159 lab=sw_c_b}
C {lab_pin.sym} 820 1600 0 0 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1700 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1670 0 0 {name=l161 lab=sw_c_b}
C {lab_pin.sym} 780 1700 0 0 {name=l162 lab=trim1}
C {lab_pin.sym} 820 1730 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 820 1700 0 0 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1700 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1670 0 0 {name=l165 lab=sw_c_b}
C {lab_pin.sym} 980 1700 0 0 {name=l166 lab=trim0}
C {lab_pin.sym} 1020 1730 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 1020 1700 0 0 {name=l168 lab=vss}
T {nor of the pins} 840 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 1180 1500 0 0 {name=l170 lab=sw_c_b}
C {lab_pin.sym} 1220 1530 0 0 {name=l171 lab=sw_c}
C {lab_pin.sym} 1220 1500 0 0 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1700 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1670 0 0 {name=l173 lab=sw_c}
C {lab_pin.sym} 1180 1700 0 0 {name=l174 lab=sw_c_b}
C {lab_pin.sym} 1220 1730 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 1220 1700 0 0 {name=l176 lab=vss}
T {sw_c is trim1 or trim0} 1240 1430 0 0 0.2 0.2 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=in}
C {opin.sym} -300 40 0 0 {name=p2 lab=out}
C {ipin.sym} -300 80 0 0 {name=p3 lab=sink}
C {ipin.sym} -300 120 0 0 {name=p4 lab=vb}
C {ipin.sym} -300 160 0 0 {name=p5 lab=low_range}
C {ipin.sym} -300 280 0 0 {name=p8 lab=trim1}
C {ipin.sym} -300 320 0 0 {name=p9 lab=trim0}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 240 0 0 {name=p7 lab=vss}
