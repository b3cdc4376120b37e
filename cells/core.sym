v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -120 80 120 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=in dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=ref_in dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=outp dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=outn dir=out}
B 5 -102.5 -22.5 -97.5 -17.5 {name=ctrl dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=sink_ref dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=vb dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=nb_pa dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=low_range dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=trim1 dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=trim0 dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=rmon dir=inout}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
L 4 -100 -60 -80 -60 {}
T {in} -75 -67 0 0 0.15 0.15 {}
L 4 -100 -40 -80 -40 {}
T {ref_in} -75 -47 0 0 0.15 0.15 {}
L 4 -100 -20 -80 -20 {}
T {ctrl} -75 -27 0 0 0.15 0.15 {}
L 4 -100 0 -80 0 {}
T {sink_ref} -75 -7 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
T {vb} -75 13 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
T {nb_pa} -75 33 0 0 0.15 0.15 {}
L 4 -100 60 -80 60 {}
T {low_range} -75 53 0 0 0.15 0.15 {}
L 4 -100 80 -80 80 {}
T {trim1} -75 73 0 0 0.15 0.15 {}
L 4 -100 100 -80 100 {}
T {trim0} -75 93 0 0 0.15 0.15 {}
L 4 100 -60 80 -60 {}
T {outp} 75 -67 0 1 0.15 0.15 {}
L 4 100 -40 80 -40 {}
T {outn} 75 -47 0 1 0.15 0.15 {}
L 4 100 -20 80 -20 {}
T {rmon} 75 -27 0 1 0.15 0.15 {}
L 4 0 -140 0 -120 {}
T {vdd} 5 -115 0 0 0.15 0.15 {}
L 4 0 140 0 120 {}
T {vss} 5 105 0 0 0.15 0.15 {}
T {@symname} 0 -100 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -165 0 0 0.2 0.2 {hcenter=true}
