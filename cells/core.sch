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
C {lab_pin.sym} -100 50 0 0 {name=l201 lab=trim1}
C {lab_pin.sym} -100 70 0 0 {name=l202 lab=trim0}
C {lab_pin.sym} 0 -110 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 0 110 0 0 {name=l7 lab=vss}
T {signal fcg, dc sink from the loop} -80 130 0 0 0.2 0.2 {}
C {fcg.sym} 0 300 0 0 {name=xrep m=4}
C {lab_pin.sym} -100 270 0 0 {name=l8 lab=ref_in}
C {lab_pin.sym} 100 270 0 1 {name=l9 lab=fcg_ref}
C {lab_pin.sym} -100 290 0 0 {name=l10 lab=sink_ref}
C {lab_pin.sym} -100 310 0 0 {name=l11 lab=vb}
C {lab_pin.sym} -100 330 0 0 {name=l12 lab=low_range}
C {lab_pin.sym} -100 350 0 0 {name=l203 lab=trim1}
C {lab_pin.sym} -100 370 0 0 {name=l204 lab=trim0}
C {lab_pin.sym} 0 190 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 0 410 0 0 {name=l14 lab=vss}
T {replica fcg, four copies for a quarter of the noise power, fixed standing sink} -80 430 0 0 0.2 0.2 {}
T {same trim nets as the signal fcg} -80 450 0 0 0.2 0.2 {}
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
C {sg13g2_pr/rsil.sym} 1000 600 0 0 {name=Rm_1 w=0.5e-6 l=39.6u model=rsil body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 570 0 0 {name=l205 lab=rmon}
C {lab_pin.sym} 1000 630 0 0 {name=l206 lab=rm_1}
C {sg13g2_pr/rsil.sym} 1080 600 0 0 {name=Rm_2 w=0.5e-6 l=39.6u model=rsil body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 570 0 0 {name=l207 lab=rm_1}
C {lab_pin.sym} 1080 630 0 0 {name=l208 lab=rm_2}
C {sg13g2_pr/rsil.sym} 1160 600 0 0 {name=Rm_3 w=0.5e-6 l=39.6u model=rsil body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 570 0 0 {name=l209 lab=rm_2}
C {lab_pin.sym} 1160 630 0 0 {name=l210 lab=rm_3}
C {sg13g2_pr/rsil.sym} 1240 600 0 0 {name=Rm_4 w=0.5e-6 l=39.6u model=rsil body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 570 0 0 {name=l211 lab=rm_3}
C {lab_pin.sym} 1240 630 0 0 {name=l212 lab=rm_4}
C {sg13g2_pr/rsil.sym} 1320 600 0 0 {name=Rm_5 w=0.5e-6 l=39.6u model=rsil body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 570 0 0 {name=l213 lab=rm_4}
C {lab_pin.sym} 1320 630 0 0 {name=l214 lab=rm_5}
C {sg13g2_pr/rsil.sym} 1400 600 0 0 {name=Rm_6 w=0.5e-6 l=39.6u model=rsil body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 570 0 0 {name=l215 lab=rm_5}
C {lab_pin.sym} 1400 630 0 0 {name=l216 lab=rm_6}
C {sg13g2_pr/rsil.sym} 1480 600 0 0 {name=Rm_7 w=0.5e-6 l=39.6u model=rsil body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 570 0 0 {name=l217 lab=rm_6}
C {lab_pin.sym} 1480 630 0 0 {name=l218 lab=rm_7}
C {sg13g2_pr/rsil.sym} 1560 600 0 0 {name=Rm_8 w=0.5e-6 l=39.6u model=rsil body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 570 0 0 {name=l219 lab=rm_7}
C {lab_pin.sym} 1560 630 0 0 {name=l220 lab=rm_8}
C {sg13g2_pr/rsil.sym} 1640 600 0 0 {name=Rm_9 w=0.5e-6 l=39.6u model=rsil body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 570 0 0 {name=l221 lab=rm_8}
C {lab_pin.sym} 1640 630 0 0 {name=l222 lab=vss}
T {monitor, nine pieces of r1, drawn between the two r1} 1000 500 0 0 0.2 0.2 {}
T {about 5 kohm, v(rmon) 0.25 v at tt} 1000 700 0 0 0.2 0.2 {}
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
C {ipin.sym} -400 80 0 0 {name=p50 lab=trim1}
C {ipin.sym} -400 120 0 0 {name=p51 lab=trim0}
C {iopin.sym} -250 0 0 0 {name=p52 lab=rmon}
