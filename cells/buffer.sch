v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/rsil.sym} 0 -300 0 0 {name=R1 w=1.1u l=31.5u model=rsil body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -330 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -270 0 0 {name=l2 lab=outn}
T {200 ohm, narrow for less end capacitance} 40 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 400 -300 0 0 {name=R2 w=1.1u l=31.5u model=rsil body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -330 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 400 -270 0 0 {name=l4 lab=outp}
T {200 ohm, narrow for less end capacitance} 440 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M1 l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l5 lab=outn}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 20 -70 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 20 -100 0 0 {name=l8 lab=vss}
T {32u for gm at a 0.27 v drop} 40 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=M2 l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l9 lab=outp}
C {lab_pin.sym} 380 -100 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 420 -70 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 420 -100 0 0 {name=l12 lab=vss}
T {32u for gm at a 0.27 v drop} 440 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=M3 l=0.3u w=464u ng=116 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l13 lab=tail}
C {lab_pin.sym} 180 300 0 0 {name=l14 lab=nb}
C {lab_pin.sym} 220 330 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 220 300 0 0 {name=l16 lab=vss}
T {29 x nb_buf at l 0.3} 240 250 0 0 0.2 0.2 {}
C {ipin.sym} -400 -300 0 0 {name=l17 lab=inp}
C {ipin.sym} -400 -260 0 0 {name=l18 lab=inn}
C {opin.sym} -400 -220 0 0 {name=l19 lab=outp}
C {opin.sym} -400 -180 0 0 {name=l20 lab=outn}
C {ipin.sym} -400 -140 0 0 {name=l21 lab=nb}
C {iopin.sym} -400 -100 0 0 {name=l22 lab=vdd}
C {iopin.sym} -400 -60 0 0 {name=l23 lab=vss}
