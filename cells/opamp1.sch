v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p0 lab=inp}
C {devices/ipin.sym} -200 20 0 0 {name=p1 lab=inn}
C {devices/opin.sym} -200 40 0 0 {name=p2 lab=outp}
C {devices/opin.sym} -200 60 0 0 {name=p3 lab=outn}
C {devices/opin.sym} -200 80 0 0 {name=p4 lab=sense}
C {devices/ipin.sym} -200 100 0 0 {name=p5 lab=cmfb}
C {devices/ipin.sym} -200 120 0 0 {name=p6 lab=vcm}
C {devices/iopin.sym} -200 140 0 0 {name=p7 lab=ib}
C {devices/iopin.sym} -200 160 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -200 180 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MB0
W=20
L=2
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {ib diode, 2 units} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 0 0 0 {name=MB1
W=20
L=2
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 300 30 0 1 {name=l5 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 260 0 0 0 {name=l6 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {10 uA into the sink bias} 220 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 0 0 0 {name=MB2
W=13.09
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 580 -30 0 1 {name=l9 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 540 0 0 0 {name=l10 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 580 30 0 1 {name=l11 sig_type=std_logic lab=bs}
C {devices/lab_pin.sym} 580 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {sink bias diode, 10 uA} 500 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 0 0 0 {name=RB2
W=1.41
L=85.64
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 840 -30 0 0 {name=l13 sig_type=std_logic lab=bs}
C {devices/lab_pin.sym} 840 30 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l15 sig_type=std_logic lab=vss}
T {degeneration, scaled from RSF} 780 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 0 0 0 {name=MB3
W=10
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1140 30 0 1 {name=l16 sig_type=std_logic lab=bnc}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l17 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1140 -30 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1140 0 0 1 {name=l19 sig_type=std_logic lab=vdd}
T {5 uA into the cascode bias} 1060 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MB4
W=2
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l20 sig_type=std_logic lab=bnc}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l21 sig_type=std_logic lab=bnc}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l22 sig_type=std_logic lab=bf}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l23 sig_type=std_logic lab=vss}
T {cascode replica at 5 uA} 1340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 0 0 0 {name=RB4
W=0.69
L=156.01
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1680 -30 0 0 {name=l24 sig_type=std_logic lab=bf}
C {devices/lab_pin.sym} 1680 30 0 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l26 sig_type=std_logic lab=vss}
T {puts the fold nodes near 0.37 V} 1620 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1960 0 0 0 {name=MB5
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1980 30 0 1 {name=l27 sig_type=std_logic lab=bpc}
C {devices/lab_pin.sym} 1940 0 0 0 {name=l28 sig_type=std_logic lab=bpc}
C {devices/lab_pin.sym} 1980 -30 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 0 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {weak diode, load Vsd near 0.3 V} 1900 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=MB6
W=6.55
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 1 {name=l31 sig_type=std_logic lab=bpc}
C {devices/lab_pin.sym} -20 240 0 0 {name=l32 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 20 270 0 1 {name=l33 sig_type=std_logic lab=bb}
C {devices/lab_pin.sym} 20 240 0 1 {name=l34 sig_type=std_logic lab=vss}
T {5 uA from the sink bias} -60 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 280 240 0 0 {name=RB6
W=1.41
L=172.48
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 280 210 0 0 {name=l35 sig_type=std_logic lab=bb}
C {devices/lab_pin.sym} 280 270 0 0 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 240 0 0 {name=l37 sig_type=std_logic lab=vss}
T {degeneration, scaled from RSF} 220 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 240 0 0 {name=MT
W=80
L=2
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 580 270 0 1 {name=l38 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 540 240 0 0 {name=l39 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 580 210 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 240 0 1 {name=l41 sig_type=std_logic lab=vdd}
T {fixed tail, 8 units} 500 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 240 0 0 {name=M1
W=120
L=1.5
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 860 270 0 1 {name=l42 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 820 240 0 0 {name=l43 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 860 210 0 1 {name=l44 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 860 240 0 1 {name=l45 sig_type=std_logic lab=tail}
T {lvt pair, 180 um2 for flicker and offset} 780 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 240 0 0 {name=M2
W=120
L=1.5
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1140 270 0 1 {name=l46 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 1100 240 0 0 {name=l47 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1140 210 0 1 {name=l48 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1140 240 0 1 {name=l49 sig_type=std_logic lab=tail}
T {lvt pair, 180 um2 for flicker and offset} 1060 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 240 0 0 {name=MSFP
W=72
L=4
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1420 210 0 1 {name=l50 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 1380 240 0 0 {name=l51 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1420 270 0 1 {name=l52 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1420 240 0 1 {name=l53 sig_type=std_logic lab=vss}
T {fold sink, 288 um2 against flicker} 1340 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 240 0 0 {name=RSFP
W=1.41
L=14.58
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1680 210 0 0 {name=l54 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1680 270 0 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1660 240 0 0 {name=l56 sig_type=std_logic lab=vss}
T {degeneration cuts the sink flicker} 1620 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 240 0 0 {name=MNCP
W=6
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1980 210 0 1 {name=l57 sig_type=std_logic lab=o1p}
C {devices/lab_pin.sym} 1940 240 0 0 {name=l58 sig_type=std_logic lab=bnc}
C {devices/lab_pin.sym} 1980 270 0 1 {name=l59 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 1980 240 0 1 {name=l60 sig_type=std_logic lab=vss}
T {NMOS cascode, 6/1 keeps the fold pole high} 1900 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 480 0 0 {name=MPLP
W=30
L=2
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 510 0 1 {name=l61 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} -20 480 0 0 {name=l62 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 450 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 480 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {load, 3 units} -60 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 480 0 0 {name=MPCP
W=10
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 300 510 0 1 {name=l65 sig_type=std_logic lab=o1p}
C {devices/lab_pin.sym} 260 480 0 0 {name=l66 sig_type=std_logic lab=bpc}
C {devices/lab_pin.sym} 300 450 0 1 {name=l67 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 300 480 0 1 {name=l68 sig_type=std_logic lab=xp}
T {PMOS cascode, short L, jd 1.5 uA/sq} 220 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 480 0 0 {name=MSFN
W=72
L=4
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 580 450 0 1 {name=l69 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 540 480 0 0 {name=l70 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 580 510 0 1 {name=l71 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 580 480 0 1 {name=l72 sig_type=std_logic lab=vss}
T {fold sink, 288 um2 against flicker} 500 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 480 0 0 {name=RSFN
W=1.41
L=14.58
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 840 450 0 0 {name=l73 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 840 510 0 0 {name=l74 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 480 0 0 {name=l75 sig_type=std_logic lab=vss}
T {degeneration cuts the sink flicker} 780 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 480 0 0 {name=MNCN
W=6
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1140 450 0 1 {name=l76 sig_type=std_logic lab=o1n}
C {devices/lab_pin.sym} 1100 480 0 0 {name=l77 sig_type=std_logic lab=bnc}
C {devices/lab_pin.sym} 1140 510 0 1 {name=l78 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 1140 480 0 1 {name=l79 sig_type=std_logic lab=vss}
T {NMOS cascode, 6/1 keeps the fold pole high} 1060 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 480 0 0 {name=MPLN
W=30
L=2
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1420 510 0 1 {name=l80 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1380 480 0 0 {name=l81 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1420 450 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 480 0 1 {name=l83 sig_type=std_logic lab=vdd}
T {load, 3 units} 1340 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 480 0 0 {name=MPCN
W=10
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1700 510 0 1 {name=l84 sig_type=std_logic lab=o1n}
C {devices/lab_pin.sym} 1660 480 0 0 {name=l85 sig_type=std_logic lab=bpc}
C {devices/lab_pin.sym} 1700 450 0 1 {name=l86 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1700 480 0 1 {name=l87 sig_type=std_logic lab=xn}
T {PMOS cascode, short L, jd 1.5 uA/sq} 1620 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 480 0 0 {name=MOP
W=9
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1980 450 0 1 {name=l88 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1940 480 0 0 {name=l89 sig_type=std_logic lab=o1p}
C {devices/lab_pin.sym} 1980 510 0 1 {name=l90 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 480 0 1 {name=l91 sig_type=std_logic lab=vss}
T {second stage, short L for a high output pole} 1900 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 720 0 0 {name=MLP
W=140
L=2
nf=14
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 1 {name=l92 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -20 720 0 0 {name=l93 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 690 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 720 0 1 {name=l95 sig_type=std_logic lab=vdd}
T {second stage load, 14 units} -60 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 720 0 0 {name=CCP
model=cap_mim_m3_1
W=25.3
L=25.3
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 280 690 0 0 {name=l96 sig_type=std_logic lab=o1p}
C {devices/lab_pin.sym} 280 750 0 0 {name=l97 sig_type=std_logic lab=zp}
T {Miller cap, sets GBW} 220 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 720 0 0 {name=RZP
W=1.41
L=16.16
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 690 0 0 {name=l98 sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} 560 750 0 0 {name=l99 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 540 720 0 0 {name=l100 sig_type=std_logic lab=vss}
T {nulling resistor, zero near the output pole} 500 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 720 0 0 {name=MON
W=9
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 860 690 0 1 {name=l101 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 820 720 0 0 {name=l102 sig_type=std_logic lab=o1n}
C {devices/lab_pin.sym} 860 750 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 720 0 1 {name=l104 sig_type=std_logic lab=vss}
T {second stage, short L for a high output pole} 780 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 720 0 0 {name=MLN
W=140
L=2
nf=14
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1140 750 0 1 {name=l105 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1100 720 0 0 {name=l106 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1140 690 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1140 720 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {second stage load, 14 units} 1060 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 720 0 0 {name=CCN
model=cap_mim_m3_1
W=25.3
L=25.3
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 1400 690 0 0 {name=l109 sig_type=std_logic lab=o1n}
C {devices/lab_pin.sym} 1400 750 0 0 {name=l110 sig_type=std_logic lab=zn}
T {Miller cap, sets GBW} 1340 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 720 0 0 {name=RZN
W=1.41
L=16.16
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1680 690 0 0 {name=l111 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 1680 750 0 0 {name=l112 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1660 720 0 0 {name=l113 sig_type=std_logic lab=vss}
T {nulling resistor, zero near the output pole} 1620 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1960 720 0 0 {name=RSP
W=0.69
L=126.28
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1960 690 0 0 {name=l114 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1960 750 0 0 {name=l115 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1940 720 0 0 {name=l116 sig_type=std_logic lab=vss}
T {CM sense, light load beside R2} 1900 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 960 0 0 {name=CSP
model=cap_mim_m3_1
W=8.5
L=8.5
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 0 930 0 0 {name=l117 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 0 990 0 0 {name=l118 sig_type=std_logic lab=sense}
T {sense bypass, cancels the gate-cap pole} -60 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 280 960 0 0 {name=RSN
W=0.69
L=126.28
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 280 930 0 0 {name=l119 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 280 990 0 0 {name=l120 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 260 960 0 0 {name=l121 sig_type=std_logic lab=vss}
T {CM sense, light load beside R2} 220 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 960 0 0 {name=CSN
model=cap_mim_m3_1
W=8.5
L=8.5
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 560 930 0 0 {name=l122 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 560 990 0 0 {name=l123 sig_type=std_logic lab=sense}
T {sense bypass, cancels the gate-cap pole} 500 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 960 0 0 {name=MCT
W=40
L=2
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 860 990 0 1 {name=l124 sig_type=std_logic lab=ctail}
C {devices/lab_pin.sym} 820 960 0 0 {name=l125 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 860 930 0 1 {name=l126 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 960 0 1 {name=l127 sig_type=std_logic lab=vdd}
T {CMFB tail, 4 units} 780 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 960 0 0 {name=MC1
W=10
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1140 990 0 1 {name=l128 sig_type=std_logic lab=cmd}
C {devices/lab_pin.sym} 1100 960 0 0 {name=l129 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 1140 930 0 1 {name=l130 sig_type=std_logic lab=ctail}
C {devices/lab_pin.sym} 1140 960 0 1 {name=l131 sig_type=std_logic lab=ctail}
T {CMFB pair, lvt for 0.5 V gates} 1060 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 960 0 0 {name=MC2
W=10
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1420 990 0 1 {name=l132 sig_type=std_logic lab=cmr}
C {devices/lab_pin.sym} 1380 960 0 0 {name=l133 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1420 930 0 1 {name=l134 sig_type=std_logic lab=ctail}
C {devices/lab_pin.sym} 1420 960 0 1 {name=l135 sig_type=std_logic lab=ctail}
T {CMFB pair reference side} 1340 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 960 0 0 {name=MC3
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1700 930 0 1 {name=l136 sig_type=std_logic lab=cmd}
C {devices/lab_pin.sym} 1660 960 0 0 {name=l137 sig_type=std_logic lab=cmd}
C {devices/lab_pin.sym} 1700 990 0 1 {name=l138 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 960 0 1 {name=l139 sig_type=std_logic lab=vss}
T {matches MC4 drain voltage} 1620 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 960 0 0 {name=MC4
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1980 930 0 1 {name=l140 sig_type=std_logic lab=cmr}
C {devices/lab_pin.sym} 1940 960 0 0 {name=l141 sig_type=std_logic lab=cmr}
C {devices/lab_pin.sym} 1980 990 0 1 {name=l142 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 960 0 1 {name=l143 sig_type=std_logic lab=vss}
T {CMFB current to the tail mirror} 1900 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MC5
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l144 sig_type=std_logic lab=ptd}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l145 sig_type=std_logic lab=cmr}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l146 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l147 sig_type=std_logic lab=vss}
T {1:1 from MC4} -60 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 1200 0 0 {name=MC6
W=10
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 300 1230 0 1 {name=l148 sig_type=std_logic lab=ptd}
C {devices/lab_pin.sym} 260 1200 0 0 {name=l149 sig_type=std_logic lab=ptd}
C {devices/lab_pin.sym} 300 1170 0 1 {name=l150 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 1200 0 1 {name=l151 sig_type=std_logic lab=vdd}
T {diode for the CMFB tail part} 220 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 1200 0 0 {name=MTC
W=40
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 580 1230 0 1 {name=l152 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 540 1200 0 0 {name=l153 sig_type=std_logic lab=ptd}
C {devices/lab_pin.sym} 580 1170 0 1 {name=l154 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 1200 0 1 {name=l155 sig_type=std_logic lab=vdd}
T {CMFB part of the tail} 500 1250 0 0 0.2 0.2 {}
