v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -80 80 80 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=iref dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=vb dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=sink_ref dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=nb_ota dir=out}
B 5 97.5 17.5 102.5 22.5 {name=nb_pa dir=out}
B 5 97.5 37.5 102.5 42.5 {name=nb_buf dir=out}
B 5 97.5 57.5 102.5 62.5 {name=rmon dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 4 -100 -40 -80 -40 {}
T {iref} -75 -47 0 0 0.15 0.15 {}
L 4 100 -40 80 -40 {}
T {vb} 75 -47 0 1 0.15 0.15 {}
L 4 100 -20 80 -20 {}
T {sink_ref} 75 -27 0 1 0.15 0.15 {}
L 4 100 0 80 0 {}
T {nb_ota} 75 -7 0 1 0.15 0.15 {}
L 4 100 20 80 20 {}
T {nb_pa} 75 13 0 1 0.15 0.15 {}
L 4 100 40 80 40 {}
T {nb_buf} 75 33 0 1 0.15 0.15 {}
L 4 100 60 80 60 {}
T {rmon} 75 53 0 1 0.15 0.15 {}
L 4 0 -100 0 -80 {}
T {vdd} 5 -75 0 0 0.15 0.15 {}
L 4 0 100 0 80 {}
T {vss} 5 65 0 0 0.15 0.15 {}
T {@symname} 0 55 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -125 0 0 0.2 0.2 {hcenter=true}
