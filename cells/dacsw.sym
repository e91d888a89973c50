v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -80 60 80 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=sel dir=in}
L 4 -80 -60 -60 -60 {}
T {sel} -55 -66 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=ckd dir=in}
L 4 -80 -40 -60 -40 {}
T {ckd} -55 -46 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=ckm dir=in}
L 4 -80 -20 -60 -20 {}
T {ckm} -55 -26 0 0 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=op dir=out}
L 4 60 -20 80 -20 {}
T {op} 55 -26 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=on dir=out}
L 4 60 20 80 20 {}
T {on} 55 14 0 1 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vrefp dir=inout}
L 4 -80 20 -60 20 {}
T {vrefp} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vrefn dir=inout}
L 4 -80 60 -60 60 {}
T {vrefn} -55 54 0 0 0.2 0.2 {}
B 5 -22.5 97.5 -17.5 102.5 {name=vdd dir=inout}
L 4 -20 80 -20 100 {}
T {vdd} -26 75 3 0 0.2 0.2 {}
B 5 17.5 97.5 22.5 102.5 {name=vss dir=inout}
L 4 20 80 20 100 {}
T {vss} 14 75 3 0 0.2 0.2 {}
T {@symname} -55 -75 0 0 0.25 0.25 {}
T {@name} 0 -100 0 0 0.2 0.2 {}
