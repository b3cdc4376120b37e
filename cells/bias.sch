v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M1 l=10u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l1 lab=iref}
C {lab_pin.sym} -20 300 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 330 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l4 lab=vss}
T {iref input diode, 400 um2 for the monitor copy} 40 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=M2 l=10u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l5 lab=pref}
C {lab_pin.sym} 180 300 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 220 330 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 300 0 0 {name=l8 lab=vss}
T {50 ua copy to pmos, as m1} 240 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=M3 l=1u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 180 -300 0 0 {name=l10 lab=pref}
C {lab_pin.sym} 220 -270 0 0 {name=l11 lab=pref}
C {lab_pin.sym} 220 -300 0 0 {name=l12 lab=vdd}
T {pmos reference diode} 240 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=M4 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 380 -300 0 0 {name=l14 lab=pref}
C {lab_pin.sym} 420 -270 0 0 {name=l15 lab=nb_ota}
C {lab_pin.sym} 420 -300 0 0 {name=l16 lab=vdd}
T {10 ua for ota} 440 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M5 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l17 lab=nb_ota}
C {lab_pin.sym} 380 300 0 0 {name=l18 lab=nb_ota}
C {lab_pin.sym} 420 330 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 420 300 0 0 {name=l20 lab=vss}
T {ota tail unit} 440 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=M6 l=1u w=11u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 580 -300 0 0 {name=l22 lab=pg}
C {lab_pin.sym} 620 -270 0 0 {name=l23 lab=vb_raw}
C {lab_pin.sym} 620 -300 0 0 {name=l24 lab=vdd}
T {2.2 units, v(in) falls as r rises} 640 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l25 lab=vb_raw}
C {lab_pin.sym} 580 100 0 0 {name=l26 lab=vb_raw}
C {lab_pin.sym} 620 130 0 0 {name=l27 lab=vbs}
C {lab_pin.sym} 620 100 0 0 {name=l28 lab=vss}
T {a tenth of fcg m2} 640 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 600 300 0 0 {name=R1 w=0.5u l=155.6u model=rsil body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 270 0 0 {name=l29 lab=vbs}
C {lab_pin.sym} 600 330 0 0 {name=l30 lab=vss}
T {sets v(in) through the replica} 640 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=M8 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 780 -300 0 0 {name=l32 lab=pref}
C {lab_pin.sym} 820 -270 0 0 {name=l33 lab=sink_diode}
C {lab_pin.sym} 820 -300 0 0 {name=l34 lab=vdd}
T {20 ua into the sink diode} 840 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M9 l=0.7u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l35 lab=sink_diode}
C {lab_pin.sym} 780 300 0 0 {name=l36 lab=sink_diode}
C {lab_pin.sym} 820 330 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 820 300 0 0 {name=l38 lab=vss}
T {one finger of fcg m5} 840 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=M10 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1180 -300 0 0 {name=l40 lab=pg}
C {lab_pin.sym} 1220 -270 0 0 {name=l41 lab=ng}
C {lab_pin.sym} 1220 -300 0 0 {name=l42 lab=vdd}
T {core mirror, long for rout} 1240 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -300 0 0 {name=M11 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1380 -300 0 0 {name=l44 lab=pg}
C {lab_pin.sym} 1420 -270 0 0 {name=l45 lab=pg}
C {lab_pin.sym} 1420 -300 0 0 {name=l46 lab=vdd}
T {core mirror diode} 1440 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=M12 l=0.15u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l47 lab=ng}
C {lab_pin.sym} 1180 100 0 0 {name=l48 lab=ng}
C {lab_pin.sym} 1220 130 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 1220 100 0 0 {name=l50 lab=vss}
T {core unit, kept for the vb law} 1240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=M13 l=0.15u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 0 {name=l51 lab=pg}
C {lab_pin.sym} 1380 100 0 0 {name=l52 lab=ng}
C {lab_pin.sym} 1420 130 0 0 {name=l53 lab=rbn}
C {lab_pin.sym} 1420 100 0 0 {name=l54 lab=vss}
T {k = 4 fingers of m12} 1440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1420 300 0 0 {name=R2 w=0.5u l=261u model=rsil body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1420 270 0 0 {name=l55 lab=rbn}
C {lab_pin.sym} 1420 330 0 0 {name=l56 lab=vss}
T {sets gm of unit} 1460 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=M14 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1580 -300 0 0 {name=l58 lab=pg}
C {lab_pin.sym} 1620 -270 0 0 {name=l59 lab=nb_pa}
C {lab_pin.sym} 1620 -300 0 0 {name=l60 lab=vdd}
T {one unit current} 1640 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=M15 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 70 0 0 {name=l61 lab=nb_pa}
C {lab_pin.sym} 1580 100 0 0 {name=l62 lab=nb_pa}
C {lab_pin.sym} 1620 130 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1620 100 0 0 {name=l64 lab=vss}
T {postamp tail unit, 27 ua, l as the tails} 1640 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=M17 l=0.3u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 70 0 0 {name=l69 lab=nb_buf}
C {lab_pin.sym} 1780 100 0 0 {name=l70 lab=nb_buf}
C {lab_pin.sym} 1820 130 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1820 100 0 0 {name=l72 lab=vss}
T {buffer tail reference, four fingers for matching} 1840 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -100 0 0 {name=M18 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -130 0 0 {name=l73 lab=pg}
C {lab_pin.sym} 1980 -100 0 0 {name=l74 lab=su}
C {lab_pin.sym} 2020 -70 0 0 {name=l75 lab=ng}
C {lab_pin.sym} 2020 -100 0 0 {name=l76 lab=vss}
T {start-up kick} 2040 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 100 0 0 {name=M19 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 70 0 0 {name=l77 lab=su}
C {lab_pin.sym} 1980 100 0 0 {name=l78 lab=ng}
C {lab_pin.sym} 2020 130 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 2020 100 0 0 {name=l80 lab=vss}
T {releases kick once up} 2040 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -300 0 0 {name=M20 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -330 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 2180 -300 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 2220 -270 0 0 {name=l83 lab=su}
C {lab_pin.sym} 2220 -300 0 0 {name=l84 lab=vdd}
T {weak pull-up, few ua} 2240 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=M21 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l93 lab=vb_raw}
C {lab_pin.sym} 580 500 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 620 530 0 0 {name=l95 lab=vb}
C {lab_pin.sym} 620 500 0 0 {name=l96 lab=vdd}
T {about 0.7 meg, vb noise filter} 640 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 560 0 0 {name=C1 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 530 0 0 {name=l97 lab=vb}
C {lab_pin.sym} 800 590 0 0 {name=l98 lab=vss}
T {2 pf, corner below 1 mhz} 840 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -300 0 0 {name=M16 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -330 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 2580 -300 0 0 {name=l100 lab=pref}
C {lab_pin.sym} 2620 -270 0 0 {name=l101 lab=stack}
C {lab_pin.sym} 2620 -300 0 0 {name=l102 lab=vdd}
T {20 ua from iref} 2640 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -100 0 0 {name=M22 l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -130 0 0 {name=l103 lab=stack}
C {lab_pin.sym} 2580 -100 0 0 {name=l104 lab=stack}
C {lab_pin.sym} 2620 -70 0 0 {name=l105 lab=stack_mid}
C {lab_pin.sym} 2620 -100 0 0 {name=l106 lab=vss}
T {weak inversion diode} 2640 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 100 0 0 {name=M23 l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 70 0 0 {name=l107 lab=stack_mid}
C {lab_pin.sym} 2580 100 0 0 {name=l108 lab=stack_mid}
C {lab_pin.sym} 2620 130 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 2620 100 0 0 {name=l110 lab=vss}
T {weak inversion diode} 2640 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -100 0 0 {name=M24 l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -130 0 0 {name=l111 lab=ctat_p}
C {lab_pin.sym} 2780 -100 0 0 {name=l112 lab=stack}
C {lab_pin.sym} 2820 -70 0 0 {name=l113 lab=ctat}
C {lab_pin.sym} 2820 -100 0 0 {name=l114 lab=vss}
T {follower, ctat is one vgs} 2840 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2820 100 0 0 {name=R3 w=0.5u l=1280u model=rsil body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2820 70 0 0 {name=l115 lab=ctat}
C {lab_pin.sym} 2820 130 0 0 {name=l116 lab=vss}
T {17 kohm, current falls as rsil rises} 2860 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -300 0 0 {name=M25 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -330 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 2780 -300 0 0 {name=l118 lab=ctat_p}
C {lab_pin.sym} 2820 -270 0 0 {name=l119 lab=ctat_p}
C {lab_pin.sym} 2820 -300 0 0 {name=l120 lab=vdd}
T {ctat mirror diode, wide for follower headroom} 2840 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -300 0 0 {name=M26 l=1u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -330 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 2980 -300 0 0 {name=l122 lab=ctat_p}
C {lab_pin.sym} 3020 -270 0 0 {name=l123 lab=nb_buf}
C {lab_pin.sym} 3020 -300 0 0 {name=l124 lab=vdd}
T {six units into nb_buf} 3040 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 500 0 0 {name=M30 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 470 0 0 {name=l125 lab=sink_diode}
C {lab_pin.sym} 980 500 0 0 {name=l126 lab=vb}
C {lab_pin.sym} 1020 530 0 0 {name=l127 lab=sink_ref}
C {lab_pin.sym} 1020 500 0 0 {name=l128 lab=vss}
T {long nmos on vb, no dc current; a pmos on vss is off at 0.37 v} 1040 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 560 0 0 {name=C2 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 530 0 0 {name=l129 lab=sink_ref}
C {lab_pin.sym} 1200 590 0 0 {name=l130 lab=vss}
T {2 pf, keeps vdd off the replica sink above 1 mhz as ctrl} 1240 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 300 0 0 {name=M27 l=10u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 270 0 0 {name=l223 lab=mref}
C {lab_pin.sym} 3180 300 0 0 {name=l224 lab=iref}
C {lab_pin.sym} 3220 330 0 0 {name=l225 lab=vss}
C {lab_pin.sym} 3220 300 0 0 {name=l226 lab=vss}
T {monitor copy, as m1} 3240 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -300 0 0 {name=M28 l=3u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -330 0 0 {name=l227 lab=vdd}
C {lab_pin.sym} 3180 -300 0 0 {name=l228 lab=mref}
C {lab_pin.sym} 3220 -270 0 0 {name=l229 lab=mref}
C {lab_pin.sym} 3220 -300 0 0 {name=l230 lab=vdd}
T {monitor diode, 180 um2 for matching, low vsg for m27} 3240 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -300 0 0 {name=M29 l=3u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 -330 0 0 {name=l231 lab=vdd}
C {lab_pin.sym} 3380 -300 0 0 {name=l232 lab=mref}
C {lab_pin.sym} 3420 -270 0 0 {name=l233 lab=rmon}
C {lab_pin.sym} 3420 -300 0 0 {name=l234 lab=vdd}
T {50 ua into rmon, as m28} 3440 -350 0 0 0.2 0.2 {}
C {ipin.sym} -400 -300 0 0 {name=l85 lab=iref}
C {opin.sym} -400 -260 0 0 {name=l86 lab=vb}
C {opin.sym} -400 -220 0 0 {name=l87 lab=sink_ref}
C {opin.sym} -400 -180 0 0 {name=l88 lab=nb_ota}
C {opin.sym} -400 -140 0 0 {name=l89 lab=nb_pa}
C {opin.sym} -400 -100 0 0 {name=l90 lab=nb_buf}
C {iopin.sym} -400 -60 0 0 {name=l91 lab=vdd}
C {iopin.sym} -400 -20 0 0 {name=l92 lab=vss}
C {opin.sym} -400 20 0 0 {name=l93 lab=rmon}
