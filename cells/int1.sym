v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 360 {}
L 4 -120 0 -100 0 {}
T {inp} -95 -6 0 0 0.15 0.15 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=inp dir=in}
L 4 -120 20 -100 20 {}
T {inn} -95 14 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=inn dir=in}
L 4 -120 40 -100 40 {}
T {d1p0} -95 34 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=d1p0 dir=in}
L 4 -120 60 -100 60 {}
T {d1p1} -95 54 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=d1p1 dir=in}
L 4 -120 80 -100 80 {}
T {d1p2} -95 74 0 0 0.15 0.15 {}
B 5 -122.5 77.5 -117.5 82.5 {name=d1p2 dir=in}
L 4 -120 100 -100 100 {}
T {d1p3} -95 94 0 0 0.15 0.15 {}
B 5 -122.5 97.5 -117.5 102.5 {name=d1p3 dir=in}
L 4 -120 120 -100 120 {}
T {d1p4} -95 114 0 0 0.15 0.15 {}
B 5 -122.5 117.5 -117.5 122.5 {name=d1p4 dir=in}
L 4 -120 140 -100 140 {}
T {d1p5} -95 134 0 0 0.15 0.15 {}
B 5 -122.5 137.5 -117.5 142.5 {name=d1p5 dir=in}
L 4 -120 160 -100 160 {}
T {d1p6} -95 154 0 0 0.15 0.15 {}
B 5 -122.5 157.5 -117.5 162.5 {name=d1p6 dir=in}
L 4 -120 180 -100 180 {}
T {d1n0} -95 174 0 0 0.15 0.15 {}
B 5 -122.5 177.5 -117.5 182.5 {name=d1n0 dir=in}
L 4 -120 200 -100 200 {}
T {d1n1} -95 194 0 0 0.15 0.15 {}
B 5 -122.5 197.5 -117.5 202.5 {name=d1n1 dir=in}
L 4 -120 220 -100 220 {}
T {d1n2} -95 214 0 0 0.15 0.15 {}
B 5 -122.5 217.5 -117.5 222.5 {name=d1n2 dir=in}
L 4 -120 240 -100 240 {}
T {d1n3} -95 234 0 0 0.15 0.15 {}
B 5 -122.5 237.5 -117.5 242.5 {name=d1n3 dir=in}
L 4 -120 260 -100 260 {}
T {d1n4} -95 254 0 0 0.15 0.15 {}
B 5 -122.5 257.5 -117.5 262.5 {name=d1n4 dir=in}
L 4 -120 280 -100 280 {}
T {d1n5} -95 274 0 0 0.15 0.15 {}
B 5 -122.5 277.5 -117.5 282.5 {name=d1n5 dir=in}
L 4 -120 300 -100 300 {}
T {d1n6} -95 294 0 0 0.15 0.15 {}
B 5 -122.5 297.5 -117.5 302.5 {name=d1n6 dir=in}
L 4 100 0 120 0 {}
T {outp} 95 -6 0 1 0.15 0.15 {}
B 5 117.5 -2.5 122.5 2.5 {name=outp dir=out}
L 4 100 20 120 20 {}
T {outn} 95 14 0 1 0.15 0.15 {}
B 5 117.5 17.5 122.5 22.5 {name=outn dir=out}
L 4 100 40 120 40 {}
T {fbp} 95 34 0 1 0.15 0.15 {}
B 5 117.5 37.5 122.5 42.5 {name=fbp dir=inout}
L 4 100 60 120 60 {}
T {fbn} 95 54 0 1 0.15 0.15 {}
B 5 117.5 57.5 122.5 62.5 {name=fbn dir=inout}
L 4 100 80 120 80 {}
T {sense} 95 74 0 1 0.15 0.15 {}
B 5 117.5 77.5 122.5 82.5 {name=sense dir=out}
L 4 -120 320 -100 320 {}
T {cmfb} -95 314 0 0 0.15 0.15 {}
B 5 -122.5 317.5 -117.5 322.5 {name=cmfb dir=in}
L 4 -120 340 -100 340 {}
T {vcm} -95 334 0 0 0.15 0.15 {}
B 5 -122.5 337.5 -117.5 342.5 {name=vcm dir=in}
L 4 100 100 120 100 {}
T {ib} 95 94 0 1 0.15 0.15 {}
B 5 117.5 97.5 122.5 102.5 {name=ib dir=inout}
L 4 100 120 120 120 {}
T {vdd} 95 114 0 1 0.15 0.15 {}
B 5 117.5 117.5 122.5 122.5 {name=vdd dir=inout}
L 4 100 140 120 140 {}
T {vss} 95 134 0 1 0.15 0.15 {}
B 5 117.5 137.5 122.5 142.5 {name=vss dir=inout}
T {@symname} -60 370 0 0 0.2 0.2 {}
T {@name} -60 -40 0 0 0.2 0.2 {}
