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
B 5 -102.5 -22.5 -97.5 -17.5 {name=in dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=outp dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=outn dir=out}
B 5 -102.5 -2.5 -97.5 2.5 {name=low_range dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=trim1 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=trim0 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=iref dir=in}
B 5 97.5 17.5 102.5 22.5 {name=rmon dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 4 -100 -20 -80 -20 {}
T {in} -75 -27 0 0 0.15 0.15 {}
L 4 -100 0 -80 0 {}
T {low_range} -75 -7 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
T {trim1} -75 13 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
T {trim0} -75 33 0 0 0.15 0.15 {}
L 4 -100 60 -80 60 {}
T {iref} -75 53 0 0 0.15 0.15 {}
L 4 100 -20 80 -20 {}
T {outp} 75 -27 0 1 0.15 0.15 {}
L 4 100 0 80 0 {}
T {outn} 75 -7 0 1 0.15 0.15 {}
L 4 100 20 80 20 {}
T {rmon} 75 13 0 1 0.15 0.15 {}
L 4 0 -100 0 -80 {}
T {vdd} 5 -75 0 0 0.15 0.15 {}
L 4 0 100 0 80 {}
T {vss} 5 65 0 0 0.15 0.15 {}
T {@symname} 0 -20 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -125 0 0 0.2 0.2 {hcenter=true}
