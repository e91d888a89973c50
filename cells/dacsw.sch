v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=sel}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=ckd}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=ckm}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=op}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=on}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vrefp}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vrefn}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=vss}
T {LOCAL CLOCKS} -60 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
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
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=ckdb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ckd}
C {devices/lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=vss}
T {inverse of ckd for the transmission gates} 90 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 120 0 0 {name=M2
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
C {devices/lab_pin.sym} 20 90 2 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 120 0 0 {name=l6 sig_type=std_logic lab=ckd}
C {devices/lab_pin.sym} 20 150 2 0 {name=l7 sig_type=std_logic lab=ckdb}
C {devices/lab_pin.sym} 20 120 2 0 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=M3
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
C {devices/lab_pin.sym} 20 210 2 0 {name=l9 sig_type=std_logic lab=ckmb}
C {devices/lab_pin.sym} -20 240 0 0 {name=l10 sig_type=std_logic lab=ckm}
C {devices/lab_pin.sym} 20 270 2 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 240 2 0 {name=l12 sig_type=std_logic lab=vss}
T {inverse of ckm, shared by both NORs, so its skew moves both sides alike} 90 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 360 0 0 {name=M4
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
C {devices/lab_pin.sym} 20 330 2 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 360 0 0 {name=l14 sig_type=std_logic lab=ckm}
C {devices/lab_pin.sym} 20 390 2 0 {name=l15 sig_type=std_logic lab=ckmb}
C {devices/lab_pin.sym} 20 360 2 0 {name=l16 sig_type=std_logic lab=vdd}
T {MASTER LATCH, OPEN WHILE CKD IS HIGH} 640 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M5
W=0.42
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
C {devices/lab_pin.sym} 720 -30 2 0 {name=l17 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 680 0 0 0 {name=l18 sig_type=std_logic lab=ckd}
C {devices/lab_pin.sym} 720 30 2 0 {name=l19 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 720 0 2 0 {name=l20 sig_type=std_logic lab=vss}
T {sel needs only to settle before ckd falls} 790 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 120 0 0 {name=M6
W=0.42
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
C {devices/lab_pin.sym} 720 90 2 0 {name=l21 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 680 120 0 0 {name=l22 sig_type=std_logic lab=ckdb}
C {devices/lab_pin.sym} 720 150 2 0 {name=l23 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 720 120 2 0 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 240 0 0 {name=M7
W=0.42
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
C {devices/lab_pin.sym} 720 210 2 0 {name=l25 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 680 240 0 0 {name=l26 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 720 270 2 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 240 2 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 360 0 0 {name=M8
W=0.84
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
C {devices/lab_pin.sym} 720 330 2 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 360 0 0 {name=l30 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 720 390 2 0 {name=l31 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 720 360 2 0 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 480 0 0 {name=M9
W=0.42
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
C {devices/lab_pin.sym} 720 450 2 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 480 0 0 {name=l34 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 720 510 2 0 {name=l35 sig_type=std_logic lab=mk1}
C {devices/lab_pin.sym} 720 480 2 0 {name=l36 sig_type=std_logic lab=vdd}
T {keeper, on while ckd is low} 790 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 600 0 0 {name=M10
W=0.42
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
C {devices/lab_pin.sym} 720 570 2 0 {name=l37 sig_type=std_logic lab=mk1}
C {devices/lab_pin.sym} 680 600 0 0 {name=l38 sig_type=std_logic lab=ckd}
C {devices/lab_pin.sym} 720 630 2 0 {name=l39 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 720 600 2 0 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 720 0 0 {name=M11
W=0.42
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
C {devices/lab_pin.sym} 720 690 2 0 {name=l41 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 680 720 0 0 {name=l42 sig_type=std_logic lab=ckdb}
C {devices/lab_pin.sym} 720 750 2 0 {name=l43 sig_type=std_logic lab=mk2}
C {devices/lab_pin.sym} 720 720 2 0 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 840 0 0 {name=M12
W=0.42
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
C {devices/lab_pin.sym} 720 810 2 0 {name=l45 sig_type=std_logic lab=mk2}
C {devices/lab_pin.sym} 680 840 0 0 {name=l46 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 720 870 2 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 840 2 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 960 0 0 {name=M13
W=1.5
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
C {devices/lab_pin.sym} 720 930 2 0 {name=l49 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 680 960 0 0 {name=l50 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 720 990 2 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 960 2 0 {name=l52 sig_type=std_logic lab=vss}
T {buffers keep the slave's load off the master's loop} 790 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1080 0 0 {name=M14
W=3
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
C {devices/lab_pin.sym} 720 1050 2 0 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 1080 0 0 {name=l54 sig_type=std_logic lab=ab}
C {devices/lab_pin.sym} 720 1110 2 0 {name=l55 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 720 1080 2 0 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 1200 0 0 {name=M15
W=1.5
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
C {devices/lab_pin.sym} 720 1170 2 0 {name=l57 sig_type=std_logic lab=ab2}
C {devices/lab_pin.sym} 680 1200 0 0 {name=l58 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 720 1230 2 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 1200 2 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 1320 0 0 {name=M16
W=3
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
C {devices/lab_pin.sym} 720 1290 2 0 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 1320 0 0 {name=l62 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 720 1350 2 0 {name=l63 sig_type=std_logic lab=ab2}
C {devices/lab_pin.sym} 720 1320 2 0 {name=l64 sig_type=std_logic lab=vdd}
T {SLAVE LATCH, OPEN WHILE CKD IS LOW} 1340 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M17
W=1.5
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
C {devices/lab_pin.sym} 1420 -30 2 0 {name=l65 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l66 sig_type=std_logic lab=ckdb}
C {devices/lab_pin.sym} 1420 30 2 0 {name=l67 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1420 0 2 0 {name=l68 sig_type=std_logic lab=vss}
T {q and qb written and held by the same devices} 1490 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 120 0 0 {name=M18
W=3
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
C {devices/lab_pin.sym} 1420 90 2 0 {name=l69 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1380 120 0 0 {name=l70 sig_type=std_logic lab=ckd}
C {devices/lab_pin.sym} 1420 150 2 0 {name=l71 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1420 120 2 0 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 240 0 0 {name=M19
W=1.5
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
C {devices/lab_pin.sym} 1420 210 2 0 {name=l73 sig_type=std_logic lab=ab2}
C {devices/lab_pin.sym} 1380 240 0 0 {name=l74 sig_type=std_logic lab=ckdb}
C {devices/lab_pin.sym} 1420 270 2 0 {name=l75 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1420 240 2 0 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 360 0 0 {name=M20
W=3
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
C {devices/lab_pin.sym} 1420 330 2 0 {name=l77 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1380 360 0 0 {name=l78 sig_type=std_logic lab=ckd}
C {devices/lab_pin.sym} 1420 390 2 0 {name=l79 sig_type=std_logic lab=ab2}
C {devices/lab_pin.sym} 1420 360 2 0 {name=l80 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 480 0 0 {name=M21
W=0.42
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
C {devices/lab_pin.sym} 1420 450 2 0 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 480 0 0 {name=l82 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1420 510 2 0 {name=l83 sig_type=std_logic lab=sk1}
C {devices/lab_pin.sym} 1420 480 2 0 {name=l84 sig_type=std_logic lab=vdd}
T {keepers, on while ckd is high} 1490 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 600 0 0 {name=M22
W=0.42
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
C {devices/lab_pin.sym} 1420 570 2 0 {name=l85 sig_type=std_logic lab=sk1}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l86 sig_type=std_logic lab=ckdb}
C {devices/lab_pin.sym} 1420 630 2 0 {name=l87 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1420 600 2 0 {name=l88 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 720 0 0 {name=M23
W=0.42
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
C {devices/lab_pin.sym} 1420 690 2 0 {name=l89 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1380 720 0 0 {name=l90 sig_type=std_logic lab=ckd}
C {devices/lab_pin.sym} 1420 750 2 0 {name=l91 sig_type=std_logic lab=sk2}
C {devices/lab_pin.sym} 1420 720 2 0 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 840 0 0 {name=M24
W=0.42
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
C {devices/lab_pin.sym} 1420 810 2 0 {name=l93 sig_type=std_logic lab=sk2}
C {devices/lab_pin.sym} 1380 840 0 0 {name=l94 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1420 870 2 0 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 840 2 0 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 960 0 0 {name=M25
W=0.42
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
C {devices/lab_pin.sym} 1420 930 2 0 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 960 0 0 {name=l98 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1420 990 2 0 {name=l99 sig_type=std_logic lab=sk3}
C {devices/lab_pin.sym} 1420 960 2 0 {name=l100 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1080 0 0 {name=M26
W=0.42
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
C {devices/lab_pin.sym} 1420 1050 2 0 {name=l101 sig_type=std_logic lab=sk3}
C {devices/lab_pin.sym} 1380 1080 0 0 {name=l102 sig_type=std_logic lab=ckdb}
C {devices/lab_pin.sym} 1420 1110 2 0 {name=l103 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1420 1080 2 0 {name=l104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1200 0 0 {name=M27
W=0.42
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
C {devices/lab_pin.sym} 1420 1170 2 0 {name=l105 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l106 sig_type=std_logic lab=ckd}
C {devices/lab_pin.sym} 1420 1230 2 0 {name=l107 sig_type=std_logic lab=sk4}
C {devices/lab_pin.sym} 1420 1200 2 0 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1320 0 0 {name=M28
W=0.42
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
C {devices/lab_pin.sym} 1420 1290 2 0 {name=l109 sig_type=std_logic lab=sk4}
C {devices/lab_pin.sym} 1380 1320 0 0 {name=l110 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1420 1350 2 0 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 1320 2 0 {name=l112 sig_type=std_logic lab=vss}
T {OP DRIVES FROM Q} 2040 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M29
W=8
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
C {devices/lab_pin.sym} 2120 -30 2 0 {name=l113 sig_type=std_logic lab=pg_op}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l114 sig_type=std_logic lab=ckm}
C {devices/lab_pin.sym} 2120 30 2 0 {name=l115 sig_type=std_logic lab=op_pd}
C {devices/lab_pin.sym} 2120 0 2 0 {name=l116 sig_type=std_logic lab=vss}
T {make edge from ckm; twice the width of a first cut halves the edge charge's spread} 2190 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 120 0 0 {name=M30
W=8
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
C {devices/lab_pin.sym} 2120 90 2 0 {name=l117 sig_type=std_logic lab=op_pd}
C {devices/lab_pin.sym} 2080 120 0 0 {name=l118 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2120 150 2 0 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 120 2 0 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 240 0 0 {name=M31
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
C {devices/lab_pin.sym} 2120 210 2 0 {name=l121 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2080 240 0 0 {name=l122 sig_type=std_logic lab=ckm}
C {devices/lab_pin.sym} 2120 270 2 0 {name=l123 sig_type=std_logic lab=pg_op}
C {devices/lab_pin.sym} 2120 240 2 0 {name=l124 sig_type=std_logic lab=vdd}
T {break: switch off while ckm is low} 2190 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 360 0 0 {name=M32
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
C {devices/lab_pin.sym} 2120 330 2 0 {name=l125 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2080 360 0 0 {name=l126 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2120 390 2 0 {name=l127 sig_type=std_logic lab=pg_op}
C {devices/lab_pin.sym} 2120 360 2 0 {name=l128 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 480 0 0 {name=M33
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
C {devices/lab_pin.sym} 2120 450 2 0 {name=l129 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2080 480 0 0 {name=l130 sig_type=std_logic lab=ckmb}
C {devices/lab_pin.sym} 2120 510 2 0 {name=l131 sig_type=std_logic lab=op_pu}
C {devices/lab_pin.sym} 2120 480 2 0 {name=l132 sig_type=std_logic lab=vdd}
T {make edge from ckmb, sized like the NAND} 2190 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 600 0 0 {name=M34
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
C {devices/lab_pin.sym} 2120 570 2 0 {name=l133 sig_type=std_logic lab=op_pu}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l134 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2120 630 2 0 {name=l135 sig_type=std_logic lab=ng_op}
C {devices/lab_pin.sym} 2120 600 2 0 {name=l136 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 720 0 0 {name=M35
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
C {devices/lab_pin.sym} 2120 690 2 0 {name=l137 sig_type=std_logic lab=ng_op}
C {devices/lab_pin.sym} 2080 720 0 0 {name=l138 sig_type=std_logic lab=ckmb}
C {devices/lab_pin.sym} 2120 750 2 0 {name=l139 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 720 2 0 {name=l140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 840 0 0 {name=M36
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
C {devices/lab_pin.sym} 2120 810 2 0 {name=l141 sig_type=std_logic lab=ng_op}
C {devices/lab_pin.sym} 2080 840 0 0 {name=l142 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2120 870 2 0 {name=l143 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 840 2 0 {name=l144 sig_type=std_logic lab=vss}
T {ON DRIVES FROM QB} 2740 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=M37
W=8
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
C {devices/lab_pin.sym} 2820 -30 2 0 {name=l145 sig_type=std_logic lab=pg_on}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l146 sig_type=std_logic lab=ckm}
C {devices/lab_pin.sym} 2820 30 2 0 {name=l147 sig_type=std_logic lab=on_pd}
C {devices/lab_pin.sym} 2820 0 2 0 {name=l148 sig_type=std_logic lab=vss}
T {as the op side} 2890 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 120 0 0 {name=M38
W=8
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
C {devices/lab_pin.sym} 2820 90 2 0 {name=l149 sig_type=std_logic lab=on_pd}
C {devices/lab_pin.sym} 2780 120 0 0 {name=l150 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2820 150 2 0 {name=l151 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 120 2 0 {name=l152 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 240 0 0 {name=M39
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
C {devices/lab_pin.sym} 2820 210 2 0 {name=l153 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2780 240 0 0 {name=l154 sig_type=std_logic lab=ckm}
C {devices/lab_pin.sym} 2820 270 2 0 {name=l155 sig_type=std_logic lab=pg_on}
C {devices/lab_pin.sym} 2820 240 2 0 {name=l156 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2800 360 0 0 {name=M40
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
C {devices/lab_pin.sym} 2820 330 2 0 {name=l157 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2780 360 0 0 {name=l158 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2820 390 2 0 {name=l159 sig_type=std_logic lab=pg_on}
C {devices/lab_pin.sym} 2820 360 2 0 {name=l160 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2800 480 0 0 {name=M41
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
C {devices/lab_pin.sym} 2820 450 2 0 {name=l161 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2780 480 0 0 {name=l162 sig_type=std_logic lab=ckmb}
C {devices/lab_pin.sym} 2820 510 2 0 {name=l163 sig_type=std_logic lab=on_pu}
C {devices/lab_pin.sym} 2820 480 2 0 {name=l164 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2800 600 0 0 {name=M42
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
C {devices/lab_pin.sym} 2820 570 2 0 {name=l165 sig_type=std_logic lab=on_pu}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l166 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2820 630 2 0 {name=l167 sig_type=std_logic lab=ng_on}
C {devices/lab_pin.sym} 2820 600 2 0 {name=l168 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 720 0 0 {name=M43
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
C {devices/lab_pin.sym} 2820 690 2 0 {name=l169 sig_type=std_logic lab=ng_on}
C {devices/lab_pin.sym} 2780 720 0 0 {name=l170 sig_type=std_logic lab=ckmb}
C {devices/lab_pin.sym} 2820 750 2 0 {name=l171 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 720 2 0 {name=l172 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 840 0 0 {name=M44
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
C {devices/lab_pin.sym} 2820 810 2 0 {name=l173 sig_type=std_logic lab=ng_on}
C {devices/lab_pin.sym} 2780 840 0 0 {name=l174 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2820 870 2 0 {name=l175 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 840 2 0 {name=l176 sig_type=std_logic lab=vss}
T {SWITCHES} 3440 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 0 0 0 {name=M45
W=60
L=0.35
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3520 -30 2 0 {name=l177 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 3480 0 0 0 {name=l178 sig_type=std_logic lab=pg_op}
C {devices/lab_pin.sym} 3520 30 2 0 {name=l179 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 3520 0 2 0 {name=l180 sig_type=std_logic lab=vrefp}
T {lvt in a well at vrefp, Ron 191 ohm at ss and -40 C (under 0.1 % of Ru1)} 3590 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 120 0 0 {name=M46
W=7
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
C {devices/lab_pin.sym} 3520 90 2 0 {name=l181 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 3480 120 0 0 {name=l182 sig_type=std_logic lab=ng_op}
C {devices/lab_pin.sym} 3520 150 2 0 {name=l183 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 3520 120 2 0 {name=l184 sig_type=std_logic lab=vss}
T {W for Ron under 0.1 % of Ru1 at ff, 1.62 V and 85 C, the weakest gate drive} 3590 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 240 0 0 {name=M47
W=60
L=0.35
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 3520 210 2 0 {name=l185 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 3480 240 0 0 {name=l186 sig_type=std_logic lab=pg_on}
C {devices/lab_pin.sym} 3520 270 2 0 {name=l187 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 3520 240 2 0 {name=l188 sig_type=std_logic lab=vrefp}
T {as the op side} 3590 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 360 0 0 {name=M48
W=7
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
C {devices/lab_pin.sym} 3520 330 2 0 {name=l189 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 3480 360 0 0 {name=l190 sig_type=std_logic lab=ng_on}
C {devices/lab_pin.sym} 3520 390 2 0 {name=l191 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 3520 360 2 0 {name=l192 sig_type=std_logic lab=vss}
T {as the op side} 3590 350 0 0 0.2 0.2 {}
T {WIRE LOADS} 4140 -110 0 0 0.4 0.4 {}
C {devices/capa.sym} 4200 0 0 0 {name=C49
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 4200 -30 2 0 {name=l193 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 4200 30 2 0 {name=l194 sig_type=std_logic lab=vss}
T {estimate, op run to the unit resistor} 4230 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 4200 120 0 0 {name=C50
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 4200 90 2 0 {name=l195 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 4200 150 2 0 {name=l196 sig_type=std_logic lab=vss}
T {estimate, on run to the unit resistor} 4230 110 0 0 0.2 0.2 {}
