v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -20 60 -20 60 140 -60 140 -60 -20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vrefp dir=inout}
L 4 -80 0 -60 0 {}
T {vrefp} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vrefn dir=inout}
L 4 -80 20 -60 20 {}
T {vrefn} -55 14 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=t0 dir=out}
L 4 60 0 80 0 {}
T {t0} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=t1 dir=out}
L 4 60 20 80 20 {}
T {t1} 55 14 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=t2 dir=out}
L 4 60 40 80 40 {}
T {t2} 55 34 0 1 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=t3 dir=out}
L 4 60 60 80 60 {}
T {t3} 55 54 0 1 0.2 0.2 {}
B 5 77.5 77.5 82.5 82.5 {name=t4 dir=out}
L 4 60 80 80 80 {}
T {t4} 55 74 0 1 0.2 0.2 {}
B 5 77.5 97.5 82.5 102.5 {name=t5 dir=out}
L 4 60 100 80 100 {}
T {t5} 55 94 0 1 0.2 0.2 {}
B 5 77.5 117.5 82.5 122.5 {name=t6 dir=out}
L 4 60 120 80 120 {}
T {t6} 55 114 0 1 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=vss dir=inout}
L 4 -80 120 -60 120 {}
T {vss} -55 114 0 0 0.2 0.2 {}
T {@symname} 0 145 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -40 0 0 0.25 0.25 {hcenter=true}
