v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=clk}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=ckc}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=ckd}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=ckm}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vss}
T {INPUT STAGE} -60 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
W=1.68
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=vss}
T {drives the three clock paths} 90 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 120 0 0 {name=M2
W=3.36
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 90 2 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 120 0 0 {name=l6 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 150 2 0 {name=l7 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 20 120 2 0 {name=l8 sig_type=std_logic lab=vdd}
T {COMPARATOR CLOCK} -60 190 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M3
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 270 2 0 {name=l9 sig_type=std_logic lab=ckc}
C {devices/lab_pin.sym} -20 300 0 0 {name=l10 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 20 330 2 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 300 2 0 {name=l12 sig_type=std_logic lab=vss}
T {drives 7 comparator clock pins} 90 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 420 0 0 {name=M4
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 390 2 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 420 0 0 {name=l14 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 20 450 2 0 {name=l15 sig_type=std_logic lab=ckc}
C {devices/lab_pin.sym} 20 420 2 0 {name=l16 sig_type=std_logic lab=vdd}
C {devices/capa.sym} 0 540 0 0 {name=C5
m=1
value=30f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 510 2 0 {name=l17 sig_type=std_logic lab=ckc}
C {devices/lab_pin.sym} 0 570 2 0 {name=l18 sig_type=std_logic lab=vss}
T {wire-load estimate, ckc run to the comparators} 30 530 0 0 0.2 0.2 {}
T {DAC CLOCK} 640 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M6
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -30 2 0 {name=l19 sig_type=std_logic lab=cd1}
C {devices/lab_pin.sym} 680 0 0 0 {name=l20 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 720 30 2 0 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 0 2 0 {name=l22 sig_type=std_logic lab=vss}
T {five stages, so ckd falls after ckm} 790 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 120 0 0 {name=M7
W=1.68
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 90 2 0 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 120 0 0 {name=l24 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 720 150 2 0 {name=l25 sig_type=std_logic lab=cd1}
C {devices/lab_pin.sym} 720 120 2 0 {name=l26 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 240 0 0 {name=M8
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 210 2 0 {name=l27 sig_type=std_logic lab=cd2}
C {devices/lab_pin.sym} 680 240 0 0 {name=l28 sig_type=std_logic lab=cd1}
C {devices/lab_pin.sym} 720 270 2 0 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 240 2 0 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 360 0 0 {name=M9
W=1.68
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 330 2 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 360 0 0 {name=l32 sig_type=std_logic lab=cd1}
C {devices/lab_pin.sym} 720 390 2 0 {name=l33 sig_type=std_logic lab=cd2}
C {devices/lab_pin.sym} 720 360 2 0 {name=l34 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 480 0 0 {name=M10
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 450 2 0 {name=l35 sig_type=std_logic lab=cd3}
C {devices/lab_pin.sym} 680 480 0 0 {name=l36 sig_type=std_logic lab=cd2}
C {devices/lab_pin.sym} 720 510 2 0 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 480 2 0 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 600 0 0 {name=M11
W=1.68
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 570 2 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 600 0 0 {name=l40 sig_type=std_logic lab=cd2}
C {devices/lab_pin.sym} 720 630 2 0 {name=l41 sig_type=std_logic lab=cd3}
C {devices/lab_pin.sym} 720 600 2 0 {name=l42 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 720 0 0 {name=M12
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 690 2 0 {name=l43 sig_type=std_logic lab=cd4}
C {devices/lab_pin.sym} 680 720 0 0 {name=l44 sig_type=std_logic lab=cd3}
C {devices/lab_pin.sym} 720 750 2 0 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 720 2 0 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 840 0 0 {name=M13
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 810 2 0 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 840 0 0 {name=l48 sig_type=std_logic lab=cd3}
C {devices/lab_pin.sym} 720 870 2 0 {name=l49 sig_type=std_logic lab=cd4}
C {devices/lab_pin.sym} 720 840 2 0 {name=l50 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 960 0 0 {name=M14
W=3
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 930 2 0 {name=l51 sig_type=std_logic lab=ckd}
C {devices/lab_pin.sym} 680 960 0 0 {name=l52 sig_type=std_logic lab=cd4}
C {devices/lab_pin.sym} 720 990 2 0 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 960 2 0 {name=l54 sig_type=std_logic lab=vss}
T {drives 14 unit latches and the logic} 790 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1080 0 0 {name=M15
W=6
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 1050 2 0 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 1080 0 0 {name=l56 sig_type=std_logic lab=cd4}
C {devices/lab_pin.sym} 720 1110 2 0 {name=l57 sig_type=std_logic lab=ckd}
C {devices/lab_pin.sym} 720 1080 2 0 {name=l58 sig_type=std_logic lab=vdd}
T {MAKE ENABLE} 1340 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M16
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -30 2 0 {name=l59 sig_type=std_logic lab=mk0}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l60 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 1420 30 2 0 {name=l61 sig_type=std_logic lab=mk_pd}
C {devices/lab_pin.sym} 1420 0 2 0 {name=l62 sig_type=std_logic lab=vss}
T {low from clk falling until ckd has fallen, the break} 1490 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 120 0 0 {name=M17
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 90 2 0 {name=l63 sig_type=std_logic lab=mk_pd}
C {devices/lab_pin.sym} 1380 120 0 0 {name=l64 sig_type=std_logic lab=ckd}
C {devices/lab_pin.sym} 1420 150 2 0 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 120 2 0 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 240 0 0 {name=M18
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 210 2 0 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 240 0 0 {name=l68 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 1420 270 2 0 {name=l69 sig_type=std_logic lab=mk0}
C {devices/lab_pin.sym} 1420 240 2 0 {name=l70 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 360 0 0 {name=M19
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 330 2 0 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 360 0 0 {name=l72 sig_type=std_logic lab=ckd}
C {devices/lab_pin.sym} 1420 390 2 0 {name=l73 sig_type=std_logic lab=mk0}
C {devices/lab_pin.sym} 1420 360 2 0 {name=l74 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 480 0 0 {name=M20
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 450 2 0 {name=l75 sig_type=std_logic lab=mk1}
C {devices/lab_pin.sym} 1380 480 0 0 {name=l76 sig_type=std_logic lab=mk0}
C {devices/lab_pin.sym} 1420 510 2 0 {name=l77 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 480 2 0 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 600 0 0 {name=M21
W=8
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 570 2 0 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l80 sig_type=std_logic lab=mk0}
C {devices/lab_pin.sym} 1420 630 2 0 {name=l81 sig_type=std_logic lab=mk1}
C {devices/lab_pin.sym} 1420 600 2 0 {name=l82 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 720 0 0 {name=M22
W=12
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 690 2 0 {name=l83 sig_type=std_logic lab=ckm}
C {devices/lab_pin.sym} 1380 720 0 0 {name=l84 sig_type=std_logic lab=mk1}
C {devices/lab_pin.sym} 1420 750 2 0 {name=l85 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 720 2 0 {name=l86 sig_type=std_logic lab=vss}
T {strong, since the make edge's slope scales the units' mismatch} 1490 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 840 0 0 {name=M23
W=24
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 810 2 0 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 840 0 0 {name=l88 sig_type=std_logic lab=mk1}
C {devices/lab_pin.sym} 1420 870 2 0 {name=l89 sig_type=std_logic lab=ckm}
C {devices/lab_pin.sym} 1420 840 2 0 {name=l90 sig_type=std_logic lab=vdd}
