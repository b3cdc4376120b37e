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
C {sg13g2_pr/rsil.sym} 200 0 0 0 {name=R1 w=0.5e-6 l=26e-6 model=rsil body=sub! spiceprefix=X b=0 m=1}
T {368 ohm, narrow for less cap on out} 240 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 200 30 0 0 {name=l6 lab=out}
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
C {ipin.sym} -300 0 0 0 {name=p1 lab=in}
C {opin.sym} -300 40 0 0 {name=p2 lab=out}
C {ipin.sym} -300 80 0 0 {name=p3 lab=sink}
C {ipin.sym} -300 120 0 0 {name=p4 lab=vb}
C {ipin.sym} -300 160 0 0 {name=p5 lab=low_range}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 240 0 0 {name=p7 lab=vss}
