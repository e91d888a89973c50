v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 120 {}
L 4 -120 0 -100 0 {}
T {inp} -95 -6 0 0 0.15 0.15 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=inp dir=in}
L 4 -120 20 -100 20 {}
T {inn} -95 14 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=inn dir=in}
L 4 100 0 120 0 {}
T {outp} 95 -6 0 1 0.15 0.15 {}
B 5 117.5 -2.5 122.5 2.5 {name=outp dir=out}
L 4 100 20 120 20 {}
T {outn} 95 14 0 1 0.15 0.15 {}
B 5 117.5 17.5 122.5 22.5 {name=outn dir=out}
L 4 100 40 120 40 {}
T {sense} 95 34 0 1 0.15 0.15 {}
B 5 117.5 37.5 122.5 42.5 {name=sense dir=out}
L 4 -120 40 -100 40 {}
T {cmfb} -95 34 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=cmfb dir=in}
L 4 -120 60 -100 60 {}
T {vcm} -95 54 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=vcm dir=in}
L 4 100 60 120 60 {}
T {ib} 95 54 0 1 0.15 0.15 {}
B 5 117.5 57.5 122.5 62.5 {name=ib dir=inout}
L 4 100 80 120 80 {}
T {vdd} 95 74 0 1 0.15 0.15 {}
B 5 117.5 77.5 122.5 82.5 {name=vdd dir=inout}
L 4 100 100 120 100 {}
T {vss} 95 94 0 1 0.15 0.15 {}
B 5 117.5 97.5 122.5 102.5 {name=vss dir=inout}
T {@symname} -60 130 0 0 0.2 0.2 {}
T {@name} -60 -40 0 0 0.2 0.2 {}
