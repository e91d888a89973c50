v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=clk}
C {opin.sym} -400 40 0 0 {name=p2 lab=ckc}
C {opin.sym} -400 80 0 0 {name=p3 lab=ckl}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
T {INPUT STAGE} -60 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
L=0.15
W=0.84
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=ckb}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {light load on the bench source} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=M2
L=0.15
W=1.68
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 440 30 0 0 {name=l5 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 400 0 0 1 {name=l6 sig_type=std_logic lab=clk}
C {lab_pin.sym} 440 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {2x nmos} 360 60 0 0 0.2 0.2 {}
T {COMPARATOR CLOCK} -60 190 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M3
L=0.15
W=2
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l9 sig_type=std_logic lab=ckc}
C {lab_pin.sym} -20 300 0 1 {name=l10 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 20 330 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l12 sig_type=std_logic lab=vss}
T {drives 7 comparator clock pins} -60 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 300 0 0 {name=M4
L=0.15
W=4
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 440 330 0 0 {name=l13 sig_type=std_logic lab=ckc}
C {lab_pin.sym} 400 300 0 1 {name=l14 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 440 270 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 300 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {2x nmos} 360 360 0 0 0.2 0.2 {}
T {LOGIC CLOCK} -60 490 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M5
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l17 sig_type=std_logic lab=ckl}
C {lab_pin.sym} -20 600 0 1 {name=l18 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 20 630 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l20 sig_type=std_logic lab=vss}
T {bridge input only} -60 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 600 0 0 {name=M6
L=0.15
W=0.84
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 440 630 0 0 {name=l21 sig_type=std_logic lab=ckl}
C {lab_pin.sym} 400 600 0 1 {name=l22 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 440 570 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 600 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {2x nmos} 360 660 0 0 0.2 0.2 {}
T {WIRE LOADS} -60 790 0 0 0.4 0.4 {}
C {capa.sym} 0 900 0 0 {name=C1
m=1
value=3e-14
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 0 870 0 0 {name=l25 sig_type=std_logic lab=ckc}
C {lab_pin.sym} 0 930 0 0 {name=l26 sig_type=std_logic lab=vss}
T {wire-load estimate, 7 comparators} -60 960 0 0 0.2 0.2 {}
C {capa.sym} 420 900 0 0 {name=C2
m=1
value=1e-14
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 420 870 0 0 {name=l27 sig_type=std_logic lab=ckl}
C {lab_pin.sym} 420 930 0 0 {name=l28 sig_type=std_logic lab=vss}
T {wire-load estimate} 360 960 0 0 0.2 0.2 {}
