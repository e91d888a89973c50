v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 80 0 0 {name=p3 lab=refp}
C {ipin.sym} -400 120 0 0 {name=p4 lab=refn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=clk}
C {opin.sym} -400 200 0 0 {name=p6 lab=q}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vss}
T {CLOCK} -60 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
L=0.15
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {drives four resets and the tail gate} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=M2
L=0.15
W=2
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 440 30 0 0 {name=l5 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 400 0 0 1 {name=l6 sig_type=std_logic lab=clk}
C {lab_pin.sym} 440 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {2x nmos} 360 60 0 0 0.2 0.2 {}
T {TAIL GATE  tg = not(clkb or (na and nb))} -60 190 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M3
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
C {lab_pin.sym} 20 330 0 0 {name=l9 sig_type=std_logic lab=tg}
C {lab_pin.sym} -20 300 0 1 {name=l10 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 20 270 0 0 {name=l11 sig_type=std_logic lab=sg1}
C {lab_pin.sym} 20 300 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {in series with the na, nb pair} -60 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 300 0 0 {name=M4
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
C {lab_pin.sym} 440 330 0 0 {name=l13 sig_type=std_logic lab=sg1}
C {lab_pin.sym} 400 300 0 1 {name=l14 sig_type=std_logic lab=na}
C {lab_pin.sym} 440 270 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 300 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {tails off once one side has decided} 360 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 300 0 0 {name=M5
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
C {lab_pin.sym} 860 330 0 0 {name=l17 sig_type=std_logic lab=sg1}
C {lab_pin.sym} 820 300 0 1 {name=l18 sig_type=std_logic lab=nb}
C {lab_pin.sym} 860 270 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 300 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {same as the na device} 780 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 300 0 0 {name=M6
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
C {lab_pin.sym} 1280 270 0 0 {name=l21 sig_type=std_logic lab=tg}
C {lab_pin.sym} 1240 300 0 1 {name=l22 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1280 330 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 300 0 0 {name=l24 sig_type=std_logic lab=vss}
T {tails on through the reset phase} 1200 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M7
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
C {lab_pin.sym} 20 570 0 0 {name=l25 sig_type=std_logic lab=tg}
C {lab_pin.sym} -20 600 0 1 {name=l26 sig_type=std_logic lab=na}
C {lab_pin.sym} 20 630 0 0 {name=l27 sig_type=std_logic lab=sg2}
C {lab_pin.sym} 20 600 0 0 {name=l28 sig_type=std_logic lab=vss}
T {series pair, 2x} -60 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 600 0 0 {name=M8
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
C {lab_pin.sym} 440 570 0 0 {name=l29 sig_type=std_logic lab=sg2}
C {lab_pin.sym} 400 600 0 1 {name=l30 sig_type=std_logic lab=nb}
C {lab_pin.sym} 440 630 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 600 0 0 {name=l32 sig_type=std_logic lab=vss}
T {series pair, 2x} 360 660 0 0 0.2 0.2 {}
T {INPUT PAIRS  (inp, refp) and (refn, inn), one tail each} -60 790 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=M9
L=1.5
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l33 sig_type=std_logic lab=tla}
C {lab_pin.sym} -20 900 0 1 {name=l34 sig_type=std_logic lab=tg}
C {lab_pin.sym} 20 870 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 900 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {weak, sets the static current} -60 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 900 0 0 {name=M10
L=1.5
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 440 930 0 0 {name=l37 sig_type=std_logic lab=tlb}
C {lab_pin.sym} 400 900 0 1 {name=l38 sig_type=std_logic lab=tg}
C {lab_pin.sym} 440 870 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 900 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {same as the other tail} 360 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 900 0 0 {name=M11
L=1.25
W=32
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 860 930 0 0 {name=l41 sig_type=std_logic lab=xa}
C {lab_pin.sym} 820 900 0 1 {name=l42 sig_type=std_logic lab=inp}
C {lab_pin.sym} 860 870 0 0 {name=l43 sig_type=std_logic lab=tla}
C {lab_pin.sym} 860 900 0 0 {name=l44 sig_type=std_logic lab=tla}
T {lvt for 0.5 V gates, 40 um2 for offset} 780 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 900 0 0 {name=M12
L=1.25
W=32
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1280 930 0 0 {name=l45 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1240 900 0 1 {name=l46 sig_type=std_logic lab=refp}
C {lab_pin.sym} 1280 870 0 0 {name=l47 sig_type=std_logic lab=tla}
C {lab_pin.sym} 1280 900 0 0 {name=l48 sig_type=std_logic lab=tla}
T {same as the inp device} 1200 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=M13
L=1.25
W=32
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l49 sig_type=std_logic lab=xa}
C {lab_pin.sym} -20 1200 0 1 {name=l50 sig_type=std_logic lab=refn}
C {lab_pin.sym} 20 1170 0 0 {name=l51 sig_type=std_logic lab=tlb}
C {lab_pin.sym} 20 1200 0 0 {name=l52 sig_type=std_logic lab=tlb}
T {same as the inp device} -60 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 1200 0 0 {name=M14
L=1.25
W=32
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 440 1230 0 0 {name=l53 sig_type=std_logic lab=xb}
C {lab_pin.sym} 400 1200 0 1 {name=l54 sig_type=std_logic lab=inn}
C {lab_pin.sym} 440 1170 0 0 {name=l55 sig_type=std_logic lab=tlb}
C {lab_pin.sym} 440 1200 0 0 {name=l56 sig_type=std_logic lab=tlb}
T {same as the inp device} 360 1260 0 0 0.2 0.2 {}
T {LATCH} -60 1390 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1500 0 0 {name=M15
L=0.7
W=20
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l57 sig_type=std_logic lab=oa}
C {lab_pin.sym} -20 1500 0 1 {name=l58 sig_type=std_logic lab=ob}
C {lab_pin.sym} 20 1470 0 0 {name=l59 sig_type=std_logic lab=xa}
C {lab_pin.sym} 20 1500 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {well at vdd keeps it off until xa nears 0.6 V} -60 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 1500 0 0 {name=M16
L=0.7
W=20
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 440 1530 0 0 {name=l61 sig_type=std_logic lab=ob}
C {lab_pin.sym} 400 1500 0 1 {name=l62 sig_type=std_logic lab=oa}
C {lab_pin.sym} 440 1470 0 0 {name=l63 sig_type=std_logic lab=xb}
C {lab_pin.sym} 440 1500 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {20 x 0.7 um, as M15: at 85 C this pair led the offset} 360 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1500 0 0 {name=M17
L=0.3
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 860 1470 0 0 {name=l65 sig_type=std_logic lab=oa}
C {lab_pin.sym} 820 1500 0 1 {name=l66 sig_type=std_logic lab=ob}
C {lab_pin.sym} 860 1530 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1500 0 0 {name=l68 sig_type=std_logic lab=vss}
T {turns on late, adds little offset} 780 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1500 0 0 {name=M18
L=0.3
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1280 1470 0 0 {name=l69 sig_type=std_logic lab=ob}
C {lab_pin.sym} 1240 1500 0 1 {name=l70 sig_type=std_logic lab=oa}
C {lab_pin.sym} 1280 1530 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1500 0 0 {name=l72 sig_type=std_logic lab=vss}
T {same as the oa device} 1200 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=M19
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
C {lab_pin.sym} 20 1770 0 0 {name=l73 sig_type=std_logic lab=xa}
C {lab_pin.sym} -20 1800 0 1 {name=l74 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 20 1830 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1800 0 0 {name=l76 sig_type=std_logic lab=vss}
T {reset, minimum size} -60 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1800 0 0 {name=M20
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
C {lab_pin.sym} 440 1770 0 0 {name=l77 sig_type=std_logic lab=xb}
C {lab_pin.sym} 400 1800 0 1 {name=l78 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 440 1830 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1800 0 0 {name=l80 sig_type=std_logic lab=vss}
T {reset, minimum size} 360 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1800 0 0 {name=M21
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
C {lab_pin.sym} 860 1770 0 0 {name=l81 sig_type=std_logic lab=oa}
C {lab_pin.sym} 820 1800 0 1 {name=l82 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 860 1830 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1800 0 0 {name=l84 sig_type=std_logic lab=vss}
T {reset, minimum size} 780 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1800 0 0 {name=M22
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
C {lab_pin.sym} 1280 1770 0 0 {name=l85 sig_type=std_logic lab=ob}
C {lab_pin.sym} 1240 1800 0 1 {name=l86 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1280 1830 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1800 0 0 {name=l88 sig_type=std_logic lab=vss}
T {reset, minimum size} 1200 1860 0 0 0.2 0.2 {}
T {SET-RESET LATCH  qp = nand(nb, qn), qn = nand(na, qp)} -60 1990 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=M23
L=0.15
W=1.0
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=l89 sig_type=std_logic lab=na}
C {lab_pin.sym} -20 2100 0 1 {name=l90 sig_type=std_logic lab=oa}
C {lab_pin.sym} 20 2130 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2100 0 0 {name=l92 sig_type=std_logic lab=vss}
T {strong: trips at 0.6 to 0.9 V, under oa's 1.1 V top at 1.98 V} -60 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 2100 0 0 {name=M24
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 440 2130 0 0 {name=l93 sig_type=std_logic lab=na}
C {lab_pin.sym} 400 2100 0 1 {name=l94 sig_type=std_logic lab=oa}
C {lab_pin.sym} 440 2070 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 2100 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {weak, skews the trip point low} 360 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2100 0 0 {name=M25
L=0.15
W=1.0
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 860 2070 0 0 {name=l97 sig_type=std_logic lab=nb}
C {lab_pin.sym} 820 2100 0 1 {name=l98 sig_type=std_logic lab=ob}
C {lab_pin.sym} 860 2130 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 2100 0 0 {name=l100 sig_type=std_logic lab=vss}
T {same as M23} 780 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 2100 0 0 {name=M26
L=0.15
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1280 2130 0 0 {name=l101 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1240 2100 0 1 {name=l102 sig_type=std_logic lab=ob}
C {lab_pin.sym} 1280 2070 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 2100 0 0 {name=l104 sig_type=std_logic lab=vdd}
T {same as M24} 1200 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=M27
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
C {lab_pin.sym} 20 2370 0 0 {name=l105 sig_type=std_logic lab=qp}
C {lab_pin.sym} -20 2400 0 1 {name=l106 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 2430 0 0 {name=l107 sig_type=std_logic lab=sqp}
C {lab_pin.sym} 20 2400 0 0 {name=l108 sig_type=std_logic lab=vss}
T {series pair, 2x} -60 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2400 0 0 {name=M28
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
C {lab_pin.sym} 440 2370 0 0 {name=l109 sig_type=std_logic lab=sqp}
C {lab_pin.sym} 400 2400 0 1 {name=l110 sig_type=std_logic lab=qn}
C {lab_pin.sym} 440 2430 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 2400 0 0 {name=l112 sig_type=std_logic lab=vss}
T {series pair, 2x} 360 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 2400 0 0 {name=M29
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
C {lab_pin.sym} 860 2430 0 0 {name=l113 sig_type=std_logic lab=qp}
C {lab_pin.sym} 820 2400 0 1 {name=l114 sig_type=std_logic lab=nb}
C {lab_pin.sym} 860 2370 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 2400 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {minimum logic} 780 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 2400 0 0 {name=M30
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
C {lab_pin.sym} 1280 2430 0 0 {name=l117 sig_type=std_logic lab=qp}
C {lab_pin.sym} 1240 2400 0 1 {name=l118 sig_type=std_logic lab=qn}
C {lab_pin.sym} 1280 2370 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 2400 0 0 {name=l120 sig_type=std_logic lab=vdd}
T {minimum logic} 1200 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2700 0 0 {name=M31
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
C {lab_pin.sym} 20 2670 0 0 {name=l121 sig_type=std_logic lab=qn}
C {lab_pin.sym} -20 2700 0 1 {name=l122 sig_type=std_logic lab=na}
C {lab_pin.sym} 20 2730 0 0 {name=l123 sig_type=std_logic lab=sqn}
C {lab_pin.sym} 20 2700 0 0 {name=l124 sig_type=std_logic lab=vss}
T {series pair, 2x} -60 2760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2700 0 0 {name=M32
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
C {lab_pin.sym} 440 2670 0 0 {name=l125 sig_type=std_logic lab=sqn}
C {lab_pin.sym} 400 2700 0 1 {name=l126 sig_type=std_logic lab=qp}
C {lab_pin.sym} 440 2730 0 0 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 2700 0 0 {name=l128 sig_type=std_logic lab=vss}
T {series pair, 2x} 360 2760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 2700 0 0 {name=M33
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
C {lab_pin.sym} 860 2730 0 0 {name=l129 sig_type=std_logic lab=qn}
C {lab_pin.sym} 820 2700 0 1 {name=l130 sig_type=std_logic lab=na}
C {lab_pin.sym} 860 2670 0 0 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 2700 0 0 {name=l132 sig_type=std_logic lab=vdd}
T {minimum logic} 780 2760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 2700 0 0 {name=M34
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
C {lab_pin.sym} 1280 2730 0 0 {name=l133 sig_type=std_logic lab=qn}
C {lab_pin.sym} 1240 2700 0 1 {name=l134 sig_type=std_logic lab=qp}
C {lab_pin.sym} 1280 2670 0 0 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 2700 0 0 {name=l136 sig_type=std_logic lab=vdd}
T {minimum logic} 1200 2760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3000 0 0 {name=M35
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
C {lab_pin.sym} 20 2970 0 0 {name=l137 sig_type=std_logic lab=q}
C {lab_pin.sym} -20 3000 0 1 {name=l138 sig_type=std_logic lab=qn}
C {lab_pin.sym} 20 3030 0 0 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3000 0 0 {name=l140 sig_type=std_logic lab=vss}
T {drives the route to the logic} -60 3060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 3000 0 0 {name=M36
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
C {lab_pin.sym} 440 3030 0 0 {name=l141 sig_type=std_logic lab=q}
C {lab_pin.sym} 400 3000 0 1 {name=l142 sig_type=std_logic lab=qn}
C {lab_pin.sym} 440 2970 0 0 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 3000 0 0 {name=l144 sig_type=std_logic lab=vdd}
T {drives the route to the logic} 360 3060 0 0 0.2 0.2 {}
T {WIRE LOADS} -60 3190 0 0 0.4 0.4 {}
C {capa.sym} 0 3300 0 0 {name=C1
m=1
value=5e-15
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 0 3270 0 0 {name=l145 sig_type=std_logic lab=tg}
C {lab_pin.sym} 0 3330 0 0 {name=l146 sig_type=std_logic lab=vss}
T {wire-load estimate} -60 3360 0 0 0.2 0.2 {}
C {capa.sym} 420 3300 0 0 {name=C2
m=1
value=1e-14
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 420 3270 0 0 {name=l147 sig_type=std_logic lab=q}
C {lab_pin.sym} 420 3330 0 0 {name=l148 sig_type=std_logic lab=vss}
T {wire-load estimate, route to the logic} 360 3360 0 0 0.2 0.2 {}
