v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 4 0 -80 0 -100 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
T {vdd} 3 -78 0 0 0.2 0.2 {}
L 4 0 80 0 100 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {vss} 3 66 0 0 0.2 0.2 {}
L 4 -60 -80 -60 -100 {}
B 5 -62.5 -102.5 -57.5 -97.5 {name=ibias dir=in}
T {ibias} -57 -78 0 0 0.2 0.2 {}
L 4 -100 -40 -120 -40 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=inp dir=in}
T {inp} -95 -46 0 0 0.2 0.2 {}
L 4 -100 -20 -120 -20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=inn dir=in}
T {inn} -95 -26 0 0 0.2 0.2 {}
L 4 100 -40 120 -40 {}
B 5 117.5 -42.5 122.5 -37.5 {name=outp dir=out}
T {outp} 95 -46 0 1 0.2 0.2 {}
L 4 100 -20 120 -20 {}
B 5 117.5 -22.5 122.5 -17.5 {name=outn dir=out}
T {outn} 95 -26 0 1 0.2 0.2 {}
L 4 100 20 120 20 {}
B 5 117.5 17.5 122.5 22.5 {name=cmsp dir=in}
T {cmsp} 95 14 0 1 0.2 0.2 {}
L 4 100 40 120 40 {}
B 5 117.5 37.5 122.5 42.5 {name=cmsn dir=in}
T {cmsn} 95 34 0 1 0.2 0.2 {}
L 4 -100 40 -120 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=vcmref dir=in}
T {vcmref} -95 34 0 0 0.2 0.2 {}
T {@symname} -60 -10 0 0 0.3 0.3 {}
T {@name} 105 -100 0 0 0.2 0.2 {}
T {tie cmsp to outp, cmsn to outn} -90 50 0 0 0.15 0.15 {}
