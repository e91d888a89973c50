v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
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
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=sel_n}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=vss}
T {input inverter, small load on the logic bridge} 90 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -120 0 0 {name=M2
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
C {devices/lab_pin.sym} 20 -90 2 0 {name=l5 sig_type=std_logic lab=sel_n}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l6 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 20 -150 2 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -120 2 0 {name=l8 sig_type=std_logic lab=vdd}
T {2x nfet width for equal edges} 90 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=M3
W=0.55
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
C {devices/lab_pin.sym} 20 230 2 0 {name=l9 sig_type=std_logic lab=sel_buf}
C {devices/lab_pin.sym} -20 260 0 0 {name=l10 sig_type=std_logic lab=sel_n}
C {devices/lab_pin.sym} 20 290 2 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 260 2 0 {name=l12 sig_type=std_logic lab=vss}
T {weak, so the skew of sel_buf cancels twice that of sel_n and both edges of op - on carry equal charge} 90 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 140 0 0 {name=M4
W=0.9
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
C {devices/lab_pin.sym} 20 170 2 0 {name=l13 sig_type=std_logic lab=sel_buf}
C {devices/lab_pin.sym} -20 140 0 0 {name=l14 sig_type=std_logic lab=sel_n}
C {devices/lab_pin.sym} 20 110 2 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 140 2 0 {name=l16 sig_type=std_logic lab=vdd}
T {as M3, rising edge of sel_buf} 90 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 -120 0 0 {name=M5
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
C {devices/lab_pin.sym} 500 -90 2 0 {name=l17 sig_type=std_logic lab=op_pgate}
C {devices/lab_pin.sym} 460 -120 0 0 {name=l18 sig_type=std_logic lab=sel_buf}
C {devices/lab_pin.sym} 500 -150 2 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 -120 2 0 {name=l20 sig_type=std_logic lab=vdd}
T {strong pull-up turns M13 off quickly} 570 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=M6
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
C {devices/lab_pin.sym} 500 -30 2 0 {name=l21 sig_type=std_logic lab=op_pgate}
C {devices/lab_pin.sym} 460 0 0 0 {name=l22 sig_type=std_logic lab=sel_buf}
C {devices/lab_pin.sym} 500 30 2 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 0 2 0 {name=l24 sig_type=std_logic lab=vss}
T {weaker pull-down turns M13 on after M14 is off} 570 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 140 0 0 {name=M7
W=0.42
L=0.7
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 500 170 2 0 {name=l25 sig_type=std_logic lab=op_ngate}
C {devices/lab_pin.sym} 460 140 0 0 {name=l26 sig_type=std_logic lab=sel_buf}
C {devices/lab_pin.sym} 500 110 2 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 140 2 0 {name=l28 sig_type=std_logic lab=vdd}
T {long, weak pull-up turns M14 on after M13 is off} 570 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 260 0 0 {name=M8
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
C {devices/lab_pin.sym} 500 230 2 0 {name=l29 sig_type=std_logic lab=op_ngate}
C {devices/lab_pin.sym} 460 260 0 0 {name=l30 sig_type=std_logic lab=sel_buf}
C {devices/lab_pin.sym} 500 290 2 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 260 2 0 {name=l32 sig_type=std_logic lab=vss}
T {fast pull-down turns M14 off first} 570 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 -120 0 0 {name=M9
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
C {devices/lab_pin.sym} 980 -90 2 0 {name=l33 sig_type=std_logic lab=on_pgate}
C {devices/lab_pin.sym} 940 -120 0 0 {name=l34 sig_type=std_logic lab=sel_n}
C {devices/lab_pin.sym} 980 -150 2 0 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 -120 2 0 {name=l36 sig_type=std_logic lab=vdd}
T {as M5, on side} 1050 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=M10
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
C {devices/lab_pin.sym} 980 -30 2 0 {name=l37 sig_type=std_logic lab=on_pgate}
C {devices/lab_pin.sym} 940 0 0 0 {name=l38 sig_type=std_logic lab=sel_n}
C {devices/lab_pin.sym} 980 30 2 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 0 2 0 {name=l40 sig_type=std_logic lab=vss}
T {as M6, on side} 1050 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 140 0 0 {name=M11
W=0.42
L=0.7
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 170 2 0 {name=l41 sig_type=std_logic lab=on_ngate}
C {devices/lab_pin.sym} 940 140 0 0 {name=l42 sig_type=std_logic lab=sel_n}
C {devices/lab_pin.sym} 980 110 2 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 140 2 0 {name=l44 sig_type=std_logic lab=vdd}
T {as M7, on side} 1050 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 260 0 0 {name=M12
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
C {devices/lab_pin.sym} 980 230 2 0 {name=l45 sig_type=std_logic lab=on_ngate}
C {devices/lab_pin.sym} 940 260 0 0 {name=l46 sig_type=std_logic lab=sel_n}
C {devices/lab_pin.sym} 980 290 2 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 260 2 0 {name=l48 sig_type=std_logic lab=vss}
T {as M8, on side} 1050 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 -120 0 0 {name=M13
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
C {devices/lab_pin.sym} 1460 -150 2 0 {name=l49 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 1420 -120 0 0 {name=l50 sig_type=std_logic lab=op_pgate}
C {devices/lab_pin.sym} 1460 -90 2 0 {name=l51 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 1460 -120 2 0 {name=l52 sig_type=std_logic lab=vrefp}
T {lvt in a well at vrefp, Ron 191 ohm at ss and -40 C (under 0.1 % of Ru1)} 1530 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=M14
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
C {devices/lab_pin.sym} 1460 -30 2 0 {name=l53 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l54 sig_type=std_logic lab=op_ngate}
C {devices/lab_pin.sym} 1460 30 2 0 {name=l55 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 1460 0 2 0 {name=l56 sig_type=std_logic lab=vss}
T {W for Ron under 0.1 % of Ru1 at ff, 1.62 V and 85 C, the weakest gate drive} 1530 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 140 0 0 {name=M15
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
C {devices/lab_pin.sym} 1460 110 2 0 {name=l57 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 1420 140 0 0 {name=l58 sig_type=std_logic lab=on_pgate}
C {devices/lab_pin.sym} 1460 170 2 0 {name=l59 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 1460 140 2 0 {name=l60 sig_type=std_logic lab=vrefp}
T {as M13, on side} 1530 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 260 0 0 {name=M16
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
C {devices/lab_pin.sym} 1460 230 2 0 {name=l61 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 1420 260 0 0 {name=l62 sig_type=std_logic lab=on_ngate}
C {devices/lab_pin.sym} 1460 290 2 0 {name=l63 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 1460 260 2 0 {name=l64 sig_type=std_logic lab=vss}
T {as M14, on side} 1530 250 0 0 0.2 0.2 {}
C {devices/capa.sym} 1920 -120 0 0 {name=C1
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1920 -150 2 0 {name=l65 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 1920 -90 2 0 {name=l66 sig_type=std_logic lab=vss}
T {wire-load estimate, op run to the unit resistor} 1950 -130 0 0 0.2 0.2 {}
C {devices/capa.sym} 1920 140 0 0 {name=C2
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1920 110 2 0 {name=l67 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 1920 170 2 0 {name=l68 sig_type=std_logic lab=vss}
T {wire-load estimate, on run to the unit resistor} 1950 130 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -120 0 0 {name=p1 lab=sel}
C {devices/opin.sym} -400 -80 0 0 {name=p2 lab=op}
C {devices/opin.sym} -400 -40 0 0 {name=p3 lab=on}
C {devices/iopin.sym} -400 0 0 0 {name=p4 lab=vrefp}
C {devices/iopin.sym} -400 40 0 0 {name=p5 lab=vrefn}
C {devices/iopin.sym} -400 80 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 120 0 0 {name=p7 lab=vss}
