v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 100 -20 80 -20 {}
L 4 100 20 80 20 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 0 -120 0 -100 {}
L 4 0 120 0 100 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=inp dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inm dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=outp dir=out}
B 5 97.5 17.5 102.5 22.5 {name=outm dir=out}
B 5 -102.5 17.5 -97.5 22.5 {name=vcm dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=ibias dir=in}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {inp} -75 -67.5 0 0 0.2 0.2 {}
T {inm} -75 -27.5 0 0 0.2 0.2 {}
T {vcm} -75 12.5 0 0 0.2 0.2 {}
T {ibias} -75 52.5 0 0 0.2 0.2 {}
T {outp} 75 -27.5 0 1 0.2 0.2 {}
T {outm} 75 12.5 0 1 0.2 0.2 {}
T {vdd} -10 -95 0 0 0.2 0.2 {}
T {vss} -10 80 0 0 0.2 0.2 {}
T {@symname} -20 -10 0 0 0.3 0.3 {}
T {@name} 85 -117.5 0 0 0.2 0.2 {}
