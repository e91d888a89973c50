v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p0 lab=ib1}
C {devices/iopin.sym} -200 20 0 0 {name=p1 lab=ib2}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} -200 60 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1
W=20
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {gm reference diode} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 0 0 0 {name=MN2
W=80
L=4
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l5 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 260 0 0 0 {name=l6 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 300 30 0 1 {name=l7 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 300 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {K = 4 times MN1} 220 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 0 0 0 {name=RB
W=1.41
L=27.89
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 -30 0 0 {name=l9 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 560 30 0 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 0 0 0 {name=l11 sig_type=std_logic lab=vss}
T {sets gm = const / R} 500 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 0 0 0 {name=MP3
W=20
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 860 30 0 1 {name=l12 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 820 0 0 0 {name=l13 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 0 0 1 {name=l15 sig_type=std_logic lab=vdd}
T {lvt, so the stack fits at ss and 1.62 V} 780 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 0 0 0 {name=MP4
W=20
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1140 30 0 1 {name=l16 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l17 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1140 -30 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1140 0 0 1 {name=l19 sig_type=std_logic lab=vdd}
T {lvt diode, same size as MP3} 1060 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MO1
W=20
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l20 sig_type=std_logic lab=ib1}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l21 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l23 sig_type=std_logic lab=vss}
T {10 uA sink for op-amp 1} 1340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=MO2
W=20
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l24 sig_type=std_logic lab=ib2}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l25 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l27 sig_type=std_logic lab=vss}
T {10 uA sink for op-amp 2} 1620 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1960 0 0 0 {name=MS1
W=0.42
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1980 30 0 1 {name=l28 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 1940 0 0 0 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 -30 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 0 0 1 {name=l31 sig_type=std_logic lab=vdd}
T {weak pull-up, under 1 uA} 1900 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=MS2
W=2
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 1 {name=l32 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} -20 240 0 0 {name=l33 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 20 270 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 240 0 1 {name=l35 sig_type=std_logic lab=vss}
T {turns the kick off once n1 is up} -60 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 240 0 0 {name=MS3
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 300 210 0 1 {name=l36 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 260 240 0 0 {name=l37 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 300 270 0 1 {name=l38 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 300 240 0 1 {name=l39 sig_type=std_logic lab=vss}
T {kick from p1 into n1} 220 290 0 0 0.2 0.2 {}
C {devices/capa.sym} 560 240 0 0 {name=CW_n1
m=1
value=10f}
C {devices/lab_pin.sym} 560 210 0 0 {name=l40 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 560 270 0 0 {name=l41 sig_type=std_logic lab=vss}
T {wire-load estimate} 500 290 0 0 0.2 0.2 {}
