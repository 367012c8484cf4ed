v {xschem version=3.4.7 file_version=1.2 written by ronotasizer schematic from the sg13g2 sizing dictionary}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 60 -100 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -100 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
L 4 0 -140 0 -100 {}
T {vdd} 5 -95 0 0 0.2 0.2 {}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
L 4 0 140 0 100 {}
T {vss} 5 83 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=inp dir=in}
L 4 -100 -60 -60 -60 {}
T {inp} -55 -66 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inn dir=in}
L 4 -100 -20 -60 -20 {}
T {inn} -55 -26 0 0 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=outp dir=out}
L 4 100 -20 60 -20 {}
T {outp} 55 -26 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=outn dir=out}
L 4 100 20 60 20 {}
T {outn} 55 14 0 1 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vcm dir=in}
L 4 -100 20 -60 20 {}
T {vcm} -55 14 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=ibias dir=in}
L 4 -100 60 -60 60 {}
T {ibias} -55 54 0 0 0.2 0.2 {}
T {@symname} -60 -120 0 0 0.2 0.2 {}
T {@name} -60 105 0 0 0.2 0.2 {}
