v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -140 100 140 {}
L 4 -120 -100 -100 -100 {}
T {inp} -95 -106 0 0 0.2 0.2 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=inp dir=in}
L 4 -120 -60 -100 -60 {}
T {inn} -95 -66 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=inn dir=in}
L 4 100 -100 120 -100 {}
T {outp} 95 -106 0 1 0.2 0.2 {}
B 5 117.5 -102.5 122.5 -97.5 {name=outp dir=out}
L 4 100 -60 120 -60 {}
T {outn} 95 -66 0 1 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=outn dir=out}
L 4 -120 -20 -100 -20 {}
T {vcm} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=vcm dir=in}
L 4 -120 20 -100 20 {}
T {ibias} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=ibias dir=inout}
L 4 100 -20 120 -20 {}
T {cmo} 95 -26 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=cmo dir=out}
L 4 -120 60 -100 60 {}
T {cmi} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=cmi dir=in}
L 4 -120 100 -100 100 {}
T {en} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=en dir=in}
L 4 -20 -160 -20 -140 {}
T {vdd} -30 -152 0 0 0.2 0.2 {}
B 5 -22.5 -162.5 -17.5 -157.5 {name=vdd dir=inout}
L 4 20 160 20 140 {}
T {vss} 10 140 0 0 0.2 0.2 {}
B 5 17.5 157.5 22.5 162.5 {name=vss dir=inout}
T {@symname} -60 -10 0 0 0.3 0.3 {}
T {@name} -60 -160 0 0 0.2 0.2 {}
