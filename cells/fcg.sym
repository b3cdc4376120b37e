v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname m=@m"
template="name=x1 m=1"
}
V {}
S {}
E {}
B 4 -80 -90 80 90 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=in dir=in}
B 5 97.5 -32.5 102.5 -27.5 {name=out dir=out}
B 5 -102.5 -12.5 -97.5 -7.5 {name=sink dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=vb dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=low_range dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=trim1 dir=in}
B 5 -102.5 67.5 -97.5 72.5 {name=trim0 dir=in}
B 5 -2.5 -112.5 2.5 -107.5 {name=vdd dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=vss dir=inout}
L 4 -100 -30 -80 -30 {}
T {in} -75 -37 0 0 0.15 0.15 {}
L 4 -100 -10 -80 -10 {}
T {sink} -75 -17 0 0 0.15 0.15 {}
L 4 -100 10 -80 10 {}
T {vb} -75 3 0 0 0.15 0.15 {}
L 4 -100 30 -80 30 {}
T {low_range} -75 23 0 0 0.15 0.15 {}
L 4 -100 50 -80 50 {}
T {trim1} -75 43 0 0 0.15 0.15 {}
L 4 -100 70 -80 70 {}
T {trim0} -75 63 0 0 0.15 0.15 {}
L 4 100 -30 80 -30 {}
T {out} 75 -37 0 1 0.15 0.15 {}
L 4 0 -110 0 -90 {}
T {vdd} 5 -85 0 0 0.15 0.15 {}
L 4 0 110 0 90 {}
T {vss} 5 75 0 0 0.15 0.15 {}
T {@symname} 0 -20 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -135 0 0 0.2 0.2 {hcenter=true}
