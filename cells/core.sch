v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {fcg.sym} 0 0 0 0 {name=xsig}
C {lab_pin.sym} -100 -30 0 0 {name=l1 lab=in}
C {lab_pin.sym} 100 -30 0 1 {name=l2 lab=fcg_out}
C {lab_pin.sym} -100 -10 0 0 {name=l3 lab=ctrl}
C {lab_pin.sym} -100 10 0 0 {name=l4 lab=vb}
C {lab_pin.sym} -100 30 0 0 {name=l5 lab=low_range}
C {lab_pin.sym} 0 -90 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 0 90 0 0 {name=l7 lab=vss}
T {signal fcg, dc sink from the loop} -80 130 0 0 0.2 0.2 {}
C {fcg.sym} 0 300 0 0 {name=xrep m=4}
C {lab_pin.sym} -100 270 0 0 {name=l8 lab=ref_in}
C {lab_pin.sym} 100 270 0 1 {name=l9 lab=fcg_ref}
C {lab_pin.sym} -100 290 0 0 {name=l10 lab=sink_ref}
C {lab_pin.sym} -100 310 0 0 {name=l11 lab=vb}
C {lab_pin.sym} -100 330 0 0 {name=l12 lab=low_range}
C {lab_pin.sym} 0 210 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 0 390 0 0 {name=l14 lab=vss}
T {replica fcg, four copies for a quarter of the noise power, fixed standing sink} -80 430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 360 0 0 {name=Crep model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 330 0 0 {name=l45 lab=fcg_ref}
C {lab_pin.sym} 100 390 0 0 {name=l46 lab=vss}
T {45 fF, 15 fF a copy for the post-amplifier input that three copies lack, set by psrr} 0 440 0 0 0.2 0.2 {}
C {postamp.sym} 700 0 0 0 {name=xpa}
C {lab_pin.sym} 600 -20 0 0 {name=l19 lab=fcg_out}
C {lab_pin.sym} 600 0 0 0 {name=l20 lab=fcg_ref}
C {lab_pin.sym} 800 -20 0 1 {name=l21 lab=outp}
C {lab_pin.sym} 800 0 0 1 {name=l22 lab=outn}
C {lab_pin.sym} 600 20 0 0 {name=l23 lab=nb_pa}
C {lab_pin.sym} 700 -80 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 700 80 0 0 {name=l25 lab=vss}
T {post-amplifier} 620 130 0 0 0.2 0.2 {}
C {ipin.sym} -400 -200 0 0 {name=p34 lab=in}
C {ipin.sym} -400 -160 0 0 {name=p35 lab=ref_in}
C {ipin.sym} -400 -120 0 0 {name=p36 lab=ctrl}
C {ipin.sym} -400 -80 0 0 {name=p37 lab=sink_ref}
C {ipin.sym} -400 -40 0 0 {name=p38 lab=vb}
C {ipin.sym} -400 0 0 0 {name=p39 lab=nb_pa}
C {ipin.sym} -400 40 0 0 {name=p40 lab=low_range}
C {opin.sym} -250 -200 0 0 {name=p41 lab=outp}
C {opin.sym} -250 -160 0 0 {name=p42 lab=outn}
C {iopin.sym} -250 -80 0 0 {name=p43 lab=vdd}
C {iopin.sym} -250 -40 0 0 {name=p44 lab=vss}
