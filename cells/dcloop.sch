v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/rsil.sym} -1400 0 0 0 {name=R1 w=0.5e-6 l=12.0e-6 model=rsil body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1400 -30 0 0 {name=p1 lab=senp}
C {lab_pin.sym} -1400 30 0 0 {name=p2 lab=iso_p1}
T {10 kohm tapered, flat load} -1370 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} -1240 0 0 0 {name=R2 w=0.5e-6 l=36.5e-6 model=rsil body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1240 -30 0 0 {name=p3 lab=iso_p1}
C {lab_pin.sym} -1240 30 0 0 {name=p4 lab=iso_p2}
C {sg13g2_pr/rsil.sym} -1080 0 0 0 {name=R3 w=0.5e-6 l=97.3e-6 model=rsil body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1080 -30 0 0 {name=p5 lab=iso_p2}
C {lab_pin.sym} -1080 30 0 0 {name=p6 lab=iso_p3}
C {sg13g2_pr/rsil.sym} -920 0 0 0 {name=R4 w=0.5e-6 l=194.6e-6 model=rsil body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} -920 -30 0 0 {name=p7 lab=iso_p3}
C {lab_pin.sym} -920 30 0 0 {name=p8 lab=iso_p4}
C {sg13g2_pr/rsil.sym} -760 0 0 0 {name=R5 w=0.5e-6 l=364.9e-6 model=rsil body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} -760 -30 0 0 {name=p9 lab=iso_p4}
C {lab_pin.sym} -760 30 0 0 {name=p10 lab=sense_p}
C {sg13g2_pr/cap_cmim.sym} -500 0 0 0 {name=C1 model=cap_cmim w=28.3e-6 l=28.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -500 -30 0 0 {name=p11 lab=sense_p}
C {lab_pin.sym} -500 30 0 0 {name=p12 lab=vss}
T {1.2 pf, corner near 12 mhz} -460 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} -1400 400 0 0 {name=R6 w=0.5e-6 l=12.0e-6 model=rsil body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1400 370 0 0 {name=p13 lab=senn}
C {lab_pin.sym} -1400 430 0 0 {name=p14 lab=iso_n1}
T {10 kohm tapered, flat load} -1370 330 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} -1240 400 0 0 {name=R7 w=0.5e-6 l=36.5e-6 model=rsil body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1240 370 0 0 {name=p15 lab=iso_n1}
C {lab_pin.sym} -1240 430 0 0 {name=p16 lab=iso_n2}
C {sg13g2_pr/rsil.sym} -1080 400 0 0 {name=R8 w=0.5e-6 l=97.3e-6 model=rsil body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1080 370 0 0 {name=p17 lab=iso_n2}
C {lab_pin.sym} -1080 430 0 0 {name=p18 lab=iso_n3}
C {sg13g2_pr/rsil.sym} -920 400 0 0 {name=R9 w=0.5e-6 l=194.6e-6 model=rsil body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} -920 370 0 0 {name=p19 lab=iso_n3}
C {lab_pin.sym} -920 430 0 0 {name=p20 lab=iso_n4}
C {sg13g2_pr/rsil.sym} -760 400 0 0 {name=R10 w=0.5e-6 l=364.9e-6 model=rsil body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} -760 370 0 0 {name=p21 lab=iso_n4}
C {lab_pin.sym} -760 430 0 0 {name=p22 lab=sense_n}
C {sg13g2_pr/cap_cmim.sym} -500 400 0 0 {name=C2 model=cap_cmim w=28.3e-6 l=28.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -500 370 0 0 {name=p23 lab=sense_n}
C {lab_pin.sym} -500 430 0 0 {name=p24 lab=vss}
T {1.2 pf, corner near 12 mhz} -460 330 0 0 0.2 0.2 {}
T {the isolation is tapered so that outp and outn see} -1400 -200 0 0 0.2 0.2 {}
T {under 1 ff of rsil end capacitance, not 35 ff} -1400 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=p25 lab=fold_p}
C {lab_pin.sym} -20 0 0 0 {name=p26 lab=sense_p}
C {lab_pin.sym} 20 30 0 0 {name=p27 lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=p28 lab=vss}
T {64 um2 for offset, weak inversion} 60 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=p29 lab=fold_n}
C {lab_pin.sym} 380 0 0 0 {name=p30 lab=sense_n}
C {lab_pin.sym} 420 30 0 0 {name=p31 lab=tail}
C {lab_pin.sym} 420 0 0 0 {name=p32 lab=vss}
T {64 um2 for offset, weak inversion} 460 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=M3 l=34u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=p33 lab=tail}
C {lab_pin.sym} 180 300 0 0 {name=p34 lab=nb}
C {lab_pin.sym} 220 330 0 0 {name=p35 lab=vss}
C {lab_pin.sym} 220 300 0 0 {name=p36 lab=vss}
T {nb unit scaled to 0.2 ua} 260 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=M4 l=10u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 0 {name=p37 lab=vdd}
C {lab_pin.sym} -20 -600 0 0 {name=p38 lab=vbp}
C {lab_pin.sym} 20 -570 0 0 {name=p39 lab=fold_p}
C {lab_pin.sym} 20 -600 0 0 {name=p40 lab=vdd}
T {long for offset, vdsat 0.14 v} 60 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -600 0 0 {name=M5 l=10u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -630 0 0 {name=p41 lab=vdd}
C {lab_pin.sym} 380 -600 0 0 {name=p42 lab=vbp}
C {lab_pin.sym} 420 -570 0 0 {name=p43 lab=fold_n}
C {lab_pin.sym} 420 -600 0 0 {name=p44 lab=vdd}
T {long for offset, vdsat 0.14 v} 460 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M6 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=p45 lab=fold_p}
C {lab_pin.sym} -20 -300 0 0 {name=p46 lab=vcp}
C {lab_pin.sym} 20 -270 0 0 {name=p47 lab=mirror}
C {lab_pin.sym} 20 -300 0 0 {name=p48 lab=vdd}
T {weak inversion, low vdsat} 60 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=M7 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=p49 lab=fold_n}
C {lab_pin.sym} 380 -300 0 0 {name=p50 lab=vcp}
C {lab_pin.sym} 420 -270 0 0 {name=p51 lab=ctrl}
C {lab_pin.sym} 420 -300 0 0 {name=p52 lab=vdd}
T {weak inversion, low vdsat} 460 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M14 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=p53 lab=mirror}
C {lab_pin.sym} -20 400 0 0 {name=p54 lab=vcn}
C {lab_pin.sym} 20 430 0 0 {name=p55 lab=mirror_s}
C {lab_pin.sym} 20 400 0 0 {name=p56 lab=vss}
T {cascode, weak inversion} 60 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M15 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=p57 lab=ctrl}
C {lab_pin.sym} 380 400 0 0 {name=p58 lab=vcn}
C {lab_pin.sym} 420 430 0 0 {name=p59 lab=ctrl_s}
C {lab_pin.sym} 420 400 0 0 {name=p60 lab=vss}
T {cascode, weak inversion} 460 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=M8 l=12u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=p61 lab=mirror_s}
C {lab_pin.sym} -20 700 0 0 {name=p62 lab=mirror}
C {lab_pin.sym} 20 730 0 0 {name=p63 lab=vss}
C {lab_pin.sym} 20 700 0 0 {name=p64 lab=vss}
T {long for offset, pole near 2 mhz} 60 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 700 0 0 {name=M9 l=12u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 670 0 0 {name=p65 lab=ctrl_s}
C {lab_pin.sym} 380 700 0 0 {name=p66 lab=mirror}
C {lab_pin.sym} 420 730 0 0 {name=p67 lab=vss}
C {lab_pin.sym} 420 700 0 0 {name=p68 lab=vss}
T {long for offset, pole near 2 mhz} 460 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M10 l=34u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=p69 lab=vbp}
C {lab_pin.sym} 880 0 0 0 {name=p70 lab=nb}
C {lab_pin.sym} 920 30 0 0 {name=p71 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=p72 lab=vss}
T {nb unit scaled to 0.2 ua} 960 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -600 0 0 {name=M11 l=10u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -630 0 0 {name=p73 lab=vdd}
C {lab_pin.sym} 880 -600 0 0 {name=p74 lab=vbp}
C {lab_pin.sym} 920 -570 0 0 {name=p75 lab=vbp}
C {lab_pin.sym} 920 -600 0 0 {name=p76 lab=vdd}
T {matches folding sources} 960 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=M12 l=34u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=p77 lab=vcp}
C {lab_pin.sym} 1280 0 0 0 {name=p78 lab=nb}
C {lab_pin.sym} 1320 30 0 0 {name=p79 lab=vss}
C {lab_pin.sym} 1320 0 0 0 {name=p80 lab=vss}
T {nb unit scaled to 0.2 ua} 1360 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -600 0 0 {name=M13 l=10u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -630 0 0 {name=p81 lab=vdd}
C {lab_pin.sym} 1280 -600 0 0 {name=p82 lab=vcp}
C {lab_pin.sym} 1320 -570 0 0 {name=p83 lab=vcp}
C {lab_pin.sym} 1320 -600 0 0 {name=p84 lab=vdd}
T {narrow, folding sources 70 mv in saturation} 1360 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -600 0 0 {name=M16 l=10u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -630 0 0 {name=p85 lab=vdd}
C {lab_pin.sym} 1680 -600 0 0 {name=p86 lab=vbp}
C {lab_pin.sym} 1720 -570 0 0 {name=p87 lab=vcn}
C {lab_pin.sym} 1720 -600 0 0 {name=p88 lab=vdd}
T {folding source copy feeds vcn} 1760 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 0 0 0 {name=M17 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 0 {name=p89 lab=vcn}
C {lab_pin.sym} 1680 0 0 0 {name=p90 lab=vcn}
C {lab_pin.sym} 1720 30 0 0 {name=p91 lab=vcn_s}
C {lab_pin.sym} 1720 0 0 0 {name=p92 lab=vss}
T {replica of the cascodes} 1760 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 300 0 0 {name=M18 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 270 0 0 {name=p93 lab=vcn_s}
C {lab_pin.sym} 1680 300 0 0 {name=p94 lab=vcn}
C {lab_pin.sym} 1720 330 0 0 {name=p95 lab=vss}
C {lab_pin.sym} 1720 300 0 0 {name=p96 lab=vss}
T {mirror vds near 0.15 v} 1760 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 500 0 0 {name=C3 model=cap_cmim w=52e-6 l=52e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 470 0 0 {name=p97 lab=ctrl}
C {lab_pin.sym} 800 530 0 0 {name=p98 lab=vss}
T {c_int 4 pf, sets f_hp} 840 430 0 0 0.2 0.2 {}
C {ipin.sym} -1600 -400 0 0 {name=p99 lab=senp}
C {ipin.sym} -1600 -360 0 0 {name=p100 lab=senn}
C {opin.sym} -1600 -320 0 0 {name=p101 lab=ctrl}
C {ipin.sym} -1600 -280 0 0 {name=p102 lab=nb}
C {iopin.sym} -1600 -240 0 0 {name=p103 lab=vdd}
C {iopin.sym} -1600 -200 0 0 {name=p104 lab=vss}
