v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 80 {}
L 4 100 0 120 0 {}
T {ib1} 95 -6 0 1 0.15 0.15 {}
B 5 117.5 -2.5 122.5 2.5 {name=ib1 dir=inout}
L 4 100 20 120 20 {}
T {ib2} 95 14 0 1 0.15 0.15 {}
B 5 117.5 17.5 122.5 22.5 {name=ib2 dir=inout}
L 4 100 40 120 40 {}
T {vdd} 95 34 0 1 0.15 0.15 {}
B 5 117.5 37.5 122.5 42.5 {name=vdd dir=inout}
L 4 100 60 120 60 {}
T {vss} 95 54 0 1 0.15 0.15 {}
B 5 117.5 57.5 122.5 62.5 {name=vss dir=inout}
T {@symname} -60 90 0 0 0.2 0.2 {}
T {@name} -60 -40 0 0 0.2 0.2 {}
