v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/rsil.sym} 0 -300 0 0 {name=R1_1 w=1u l=21u model=rsil body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -330 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 0 -270 0 0 {name=l35 lab=r1_1}
C {sg13g2_pr/rsil.sym} 80 -300 0 0 {name=R1_2 w=1u l=21u model=rsil body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 -330 0 0 {name=l36 lab=r1_1}
C {lab_pin.sym} 80 -270 0 0 {name=l37 lab=outn}
T {two pieces as drawn} 160 -310 0 0 0.2 0.2 {}
T {300 ohm load, pole at buffer input} 40 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 400 -300 0 0 {name=R2_1 w=1u l=21u model=rsil body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -330 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 400 -270 0 0 {name=l39 lab=r2_1}
C {sg13g2_pr/rsil.sym} 480 -300 0 0 {name=R2_2 w=1u l=21u model=rsil body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -330 0 0 {name=l40 lab=r2_1}
C {lab_pin.sym} 480 -270 0 0 {name=l41 lab=outp}
T {two pieces as drawn} 560 -310 0 0 0.2 0.2 {}
T {300 ohm load, pole at buffer input} 440 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M1 l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l5 lab=outn}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 20 -70 0 0 {name=l7 lab=sp}
C {lab_pin.sym} 20 -100 0 0 {name=l8 lab=vss}
T {24 um, gain for little of fcg_out's bandwidth, psrr kept} 40 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=M2 l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l9 lab=outp}
C {lab_pin.sym} 380 -100 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 420 -70 0 0 {name=l11 lab=sn}
C {lab_pin.sym} 420 -100 0 0 {name=l12 lab=vss}
T {24 um, gain for little of fcg_out's bandwidth, psrr kept} 440 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 200 100 0 0 {name=R3 w=1u l=32.36u model=rsil body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 70 0 0 {name=l13 lab=sp}
C {lab_pin.sym} 200 130 0 0 {name=l14 lab=sn}
T {230 ohm, zero near 2.1 ghz} 240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 100 0 0 {name=C1A model=cap_cmim w=10.5e-6 l=10.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 70 0 0 {name=l15 lab=sp}
C {lab_pin.sym} 600 130 0 0 {name=l16 lab=sn}
T {330 ff in two halves, peaking and psrr kept} 640 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 100 0 0 {name=C1B model=cap_cmim w=10.5e-6 l=10.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 70 0 0 {name=l32 lab=sn}
C {lab_pin.sym} 800 130 0 0 {name=l33 lab=sp}
T {bottom plate on the other source} 840 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M3 l=0.3u w=160u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l17 lab=sp}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=nb}
C {lab_pin.sym} 20 330 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l20 lab=vss}
T {40 units, l 0.3 for low vdsat} 40 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M4 l=0.3u w=160u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l21 lab=sn}
C {lab_pin.sym} 380 300 0 0 {name=l22 lab=nb}
C {lab_pin.sym} 420 330 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 420 300 0 0 {name=l24 lab=vss}
T {40 units, l 0.3 for low vdsat} 440 250 0 0 0.2 0.2 {}
C {ipin.sym} -400 -300 0 0 {name=l25 lab=inp}
C {ipin.sym} -400 -260 0 0 {name=l26 lab=inn}
C {opin.sym} -400 -220 0 0 {name=l27 lab=outp}
C {opin.sym} -400 -180 0 0 {name=l28 lab=outn}
C {ipin.sym} -400 -140 0 0 {name=l29 lab=nb}
C {iopin.sym} -400 -100 0 0 {name=l30 lab=vdd}
C {iopin.sym} -400 -60 0 0 {name=l31 lab=vss}
