v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {core.sym} 0 0 0 0 {name=xcore}
C {lab_pin.sym} -100 -60 0 0 {name=l1 lab=in}
C {lab_pin.sym} -100 -40 0 0 {name=l2 lab=ref_in}
C {lab_pin.sym} 100 -60 0 1 {name=l3 lab=pa_p}
C {lab_pin.sym} 100 -40 0 1 {name=l4 lab=pa_n}
C {lab_pin.sym} -100 -20 0 0 {name=l5 lab=ctrl}
C {lab_pin.sym} -100 0 0 0 {name=l6 lab=sink_ref}
C {lab_pin.sym} -100 20 0 0 {name=l7 lab=vb}
C {lab_pin.sym} -100 40 0 0 {name=l8 lab=nb_pa}
C {lab_pin.sym} -100 60 0 0 {name=l9 lab=low_range}
C {lab_pin.sym} -100 80 0 0 {name=l235 lab=trim1}
C {lab_pin.sym} -100 100 0 0 {name=l236 lab=trim0}
C {lab_pin.sym} 100 -20 0 1 {name=l237 lab=rmon}
C {lab_pin.sym} 0 -140 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 0 140 0 0 {name=l11 lab=vss}
C {buffer.sym} 400 0 0 0 {name=xbuf}
C {lab_pin.sym} 300 -20 0 0 {name=l12 lab=pa_p}
C {lab_pin.sym} 300 0 0 0 {name=l13 lab=pa_n}
C {lab_pin.sym} 500 -20 0 1 {name=l14 lab=outp}
C {lab_pin.sym} 500 0 0 1 {name=l15 lab=outn}
C {lab_pin.sym} 300 20 0 0 {name=l16 lab=nb_buf}
C {lab_pin.sym} 400 -80 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 400 80 0 0 {name=l18 lab=vss}
C {dcloop.sym} 400 300 0 0 {name=xloop}
C {lab_pin.sym} 300 280 0 0 {name=l19 lab=outp}
C {lab_pin.sym} 300 300 0 0 {name=l20 lab=outn}
C {lab_pin.sym} 500 280 0 1 {name=l21 lab=ctrl}
C {lab_pin.sym} 300 320 0 0 {name=l22 lab=nb_ota}
C {lab_pin.sym} 400 220 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 400 380 0 0 {name=l24 lab=vss}
C {bias.sym} 0 400 0 0 {name=xbias}
C {lab_pin.sym} -100 360 0 0 {name=l25 lab=iref}
C {lab_pin.sym} 100 360 0 1 {name=l26 lab=vb}
C {lab_pin.sym} 100 380 0 1 {name=l27 lab=sink_ref}
C {lab_pin.sym} 100 400 0 1 {name=l28 lab=nb_ota}
C {lab_pin.sym} 100 420 0 1 {name=l29 lab=nb_pa}
C {lab_pin.sym} 100 440 0 1 {name=l30 lab=nb_buf}
C {lab_pin.sym} 100 460 0 1 {name=l238 lab=rmon}
C {lab_pin.sym} 0 300 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 0 500 0 0 {name=l32 lab=vss}
C {sg13g2_pr/rsil.sym} -300 300 0 0 {name=Rd w=2e-6 l=13.07e-6 model=rsil body=sub! spiceprefix=X b=0 m=4}
C {lab_pin.sym} -300 270 0 0 {name=l33 lab=ref_in}
C {lab_pin.sym} -300 330 0 0 {name=l34 lab=dummy}
T {50 ohm a copy, as the photodiode series r, four as the replica} -380 430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 420 0 0 {name=Cd model=cap_cmim w=10e-6 l=10e-6 m=4 spiceprefix=X}
C {lab_pin.sym} -300 390 0 0 {name=l35 lab=dummy}
C {lab_pin.sym} -300 450 0 0 {name=l36 lab=vss}
T {150 ff a copy, as the photodiode, four as the replica} -380 550 0 0 0.2 0.2 {}
C {capa.sym} 800 300 0 0 {name=Cw0 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 800 270 0 0 {name=l37 lab=outp}
C {lab_pin.sym} 800 330 0 0 {name=l38 lab=vss}
C {capa.sym} 880 300 0 0 {name=Cw1 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 880 270 0 0 {name=l39 lab=outn}
C {lab_pin.sym} 880 330 0 0 {name=l40 lab=vss}
C {capa.sym} 960 300 0 0 {name=Cw2 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 960 270 0 0 {name=l41 lab=ctrl}
C {lab_pin.sym} 960 330 0 0 {name=l42 lab=vss}
C {capa.sym} 1040 300 0 0 {name=Cw3 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 1040 270 0 0 {name=l60 lab=in}
C {lab_pin.sym} 1040 330 0 0 {name=l61 lab=vss}
C {capa.sym} 1120 300 0 0 {name=Cw4 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 1120 270 0 0 {name=l62 lab=pa_p}
C {lab_pin.sym} 1120 330 0 0 {name=l63 lab=vss}
C {capa.sym} 1200 300 0 0 {name=Cw5 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 1200 270 0 0 {name=l64 lab=pa_n}
C {lab_pin.sym} 1200 330 0 0 {name=l65 lab=vss}
T {wire-load estimates} 800 380 0 0 0.2 0.2 {}
C {ipin.sym} -500 -200 0 0 {name=p43 lab=in}
C {ipin.sym} -500 -160 0 0 {name=p44 lab=low_range}
C {ipin.sym} -500 -120 0 0 {name=p45 lab=iref}
C {opin.sym} -350 -200 0 0 {name=p46 lab=outp}
C {opin.sym} -350 -160 0 0 {name=p47 lab=outn}
C {iopin.sym} -350 -80 0 0 {name=p48 lab=vdd}
C {iopin.sym} -350 -40 0 0 {name=p49 lab=vss}
C {ipin.sym} -500 -80 0 0 {name=p50 lab=trim1}
C {ipin.sym} -500 -40 0 0 {name=p51 lab=trim0}
C {opin.sym} -350 -120 0 0 {name=p52 lab=rmon}
