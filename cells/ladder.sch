v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vrefp}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vrefn}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vss}
C {opin.sym} -400 80 0 0 {name=p3 lab=t0}
C {opin.sym} -400 120 0 0 {name=p4 lab=t1}
C {opin.sym} -400 160 0 0 {name=p5 lab=t2}
C {opin.sym} -400 200 0 0 {name=p6 lab=t3}
C {opin.sym} -400 240 0 0 {name=p7 lab=t4}
C {opin.sym} -400 280 0 0 {name=p8 lab=t5}
C {opin.sym} -400 320 0 0 {name=p9 lab=t6}
T {STRING  28 units, vrefn to vrefp} -60 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 0 0 0 {name=R1
L=5
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=a1}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} -20 0 0 1 {name=l3 sig_type=std_logic lab=vss}
T {1.4 kOhm unit, 0.8 % sigma} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 420 0 0 0 {name=R2
L=5
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 420 -30 0 0 {name=l4 sig_type=std_logic lab=a2}
C {lab_pin.sym} 420 30 0 0 {name=l5 sig_type=std_logic lab=a1}
C {lab_pin.sym} 400 0 0 1 {name=l6 sig_type=std_logic lab=vss}
T {same unit as R1} 360 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 840 0 0 0 {name=R3
L=5
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 840 -30 0 0 {name=l7 sig_type=std_logic lab=a3}
C {lab_pin.sym} 840 30 0 0 {name=l8 sig_type=std_logic lab=a2}
C {lab_pin.sym} 820 0 0 1 {name=l9 sig_type=std_logic lab=vss}
T {same unit as R1} 780 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1260 0 0 0 {name=R4
L=5
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1260 -30 0 0 {name=l10 sig_type=std_logic lab=a4}
C {lab_pin.sym} 1260 30 0 0 {name=l11 sig_type=std_logic lab=a3}
C {lab_pin.sym} 1240 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {same unit as R1} 1200 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 300 0 0 {name=R5
L=5
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 270 0 0 {name=l13 sig_type=std_logic lab=a5}
C {lab_pin.sym} 0 330 0 0 {name=l14 sig_type=std_logic lab=a4}
C {lab_pin.sym} -20 300 0 1 {name=l15 sig_type=std_logic lab=vss}
T {same unit as R1} -60 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 420 300 0 0 {name=R6
L=5
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 420 270 0 0 {name=l16 sig_type=std_logic lab=a6}
C {lab_pin.sym} 420 330 0 0 {name=l17 sig_type=std_logic lab=a5}
C {lab_pin.sym} 400 300 0 1 {name=l18 sig_type=std_logic lab=vss}
T {same unit as R1} 360 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 840 300 0 0 {name=R7
L=5
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 840 270 0 0 {name=l19 sig_type=std_logic lab=a7}
C {lab_pin.sym} 840 330 0 0 {name=l20 sig_type=std_logic lab=a6}
C {lab_pin.sym} 820 300 0 1 {name=l21 sig_type=std_logic lab=vss}
T {same unit as R1} 780 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1260 300 0 0 {name=R8
L=5
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1260 270 0 0 {name=l22 sig_type=std_logic lab=a8}
C {lab_pin.sym} 1260 330 0 0 {name=l23 sig_type=std_logic lab=a7}
C {lab_pin.sym} 1240 300 0 1 {name=l24 sig_type=std_logic lab=vss}
T {same unit as R1} 1200 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 600 0 0 {name=R9
L=5
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 570 0 0 {name=l25 sig_type=std_logic lab=a9}
C {lab_pin.sym} 0 630 0 0 {name=l26 sig_type=std_logic lab=a8}
C {lab_pin.sym} -20 600 0 1 {name=l27 sig_type=std_logic lab=vss}
T {same unit as R1} -60 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 420 600 0 0 {name=R10
L=5
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 420 570 0 0 {name=l28 sig_type=std_logic lab=a10}
C {lab_pin.sym} 420 630 0 0 {name=l29 sig_type=std_logic lab=a9}
C {lab_pin.sym} 400 600 0 1 {name=l30 sig_type=std_logic lab=vss}
T {same unit as R1} 360 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 840 600 0 0 {name=R11
L=5
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 840 570 0 0 {name=l31 sig_type=std_logic lab=t0}
C {lab_pin.sym} 840 630 0 0 {name=l32 sig_type=std_logic lab=a10}
C {lab_pin.sym} 820 600 0 1 {name=l33 sig_type=std_logic lab=vss}
T {same unit as R1} 780 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1260 600 0 0 {name=R12
L=5
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1260 570 0 0 {name=l34 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1260 630 0 0 {name=l35 sig_type=std_logic lab=t0}
C {lab_pin.sym} 1240 600 0 1 {name=l36 sig_type=std_logic lab=vss}
T {same unit as R1} 1200 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 900 0 0 {name=R13
L=5
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 870 0 0 {name=l37 sig_type=std_logic lab=t2}
C {lab_pin.sym} 0 930 0 0 {name=l38 sig_type=std_logic lab=t1}
C {lab_pin.sym} -20 900 0 1 {name=l39 sig_type=std_logic lab=vss}
T {same unit as R1} -60 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 420 900 0 0 {name=R14
L=5
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 420 870 0 0 {name=l40 sig_type=std_logic lab=t3}
C {lab_pin.sym} 420 930 0 0 {name=l41 sig_type=std_logic lab=t2}
C {lab_pin.sym} 400 900 0 1 {name=l42 sig_type=std_logic lab=vss}
T {same unit as R1} 360 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 840 900 0 0 {name=R15
L=5
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 840 870 0 0 {name=l43 sig_type=std_logic lab=t4}
C {lab_pin.sym} 840 930 0 0 {name=l44 sig_type=std_logic lab=t3}
C {lab_pin.sym} 820 900 0 1 {name=l45 sig_type=std_logic lab=vss}
T {same unit as R1} 780 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1260 900 0 0 {name=R16
L=5
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1260 870 0 0 {name=l46 sig_type=std_logic lab=t5}
C {lab_pin.sym} 1260 930 0 0 {name=l47 sig_type=std_logic lab=t4}
C {lab_pin.sym} 1240 900 0 1 {name=l48 sig_type=std_logic lab=vss}
T {same unit as R1} 1200 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 1200 0 0 {name=R17
L=5
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 1170 0 0 {name=l49 sig_type=std_logic lab=t6}
C {lab_pin.sym} 0 1230 0 0 {name=l50 sig_type=std_logic lab=t5}
C {lab_pin.sym} -20 1200 0 1 {name=l51 sig_type=std_logic lab=vss}
T {same unit as R1} -60 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 420 1200 0 0 {name=R18
L=5
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 420 1170 0 0 {name=l52 sig_type=std_logic lab=b1}
C {lab_pin.sym} 420 1230 0 0 {name=l53 sig_type=std_logic lab=t6}
C {lab_pin.sym} 400 1200 0 1 {name=l54 sig_type=std_logic lab=vss}
T {same unit as R1} 360 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 840 1200 0 0 {name=R19
L=5
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 840 1170 0 0 {name=l55 sig_type=std_logic lab=b2}
C {lab_pin.sym} 840 1230 0 0 {name=l56 sig_type=std_logic lab=b1}
C {lab_pin.sym} 820 1200 0 1 {name=l57 sig_type=std_logic lab=vss}
T {same unit as R1} 780 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1260 1200 0 0 {name=R20
L=5
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1260 1170 0 0 {name=l58 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1260 1230 0 0 {name=l59 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1240 1200 0 1 {name=l60 sig_type=std_logic lab=vss}
T {same unit as R1} 1200 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 1500 0 0 {name=R21
L=5
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 1470 0 0 {name=l61 sig_type=std_logic lab=b4}
C {lab_pin.sym} 0 1530 0 0 {name=l62 sig_type=std_logic lab=b3}
C {lab_pin.sym} -20 1500 0 1 {name=l63 sig_type=std_logic lab=vss}
T {same unit as R1} -60 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 420 1500 0 0 {name=R22
L=5
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 420 1470 0 0 {name=l64 sig_type=std_logic lab=b5}
C {lab_pin.sym} 420 1530 0 0 {name=l65 sig_type=std_logic lab=b4}
C {lab_pin.sym} 400 1500 0 1 {name=l66 sig_type=std_logic lab=vss}
T {same unit as R1} 360 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 840 1500 0 0 {name=R23
L=5
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 840 1470 0 0 {name=l67 sig_type=std_logic lab=b6}
C {lab_pin.sym} 840 1530 0 0 {name=l68 sig_type=std_logic lab=b5}
C {lab_pin.sym} 820 1500 0 1 {name=l69 sig_type=std_logic lab=vss}
T {same unit as R1} 780 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1260 1500 0 0 {name=R24
L=5
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1260 1470 0 0 {name=l70 sig_type=std_logic lab=b7}
C {lab_pin.sym} 1260 1530 0 0 {name=l71 sig_type=std_logic lab=b6}
C {lab_pin.sym} 1240 1500 0 1 {name=l72 sig_type=std_logic lab=vss}
T {same unit as R1} 1200 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 1800 0 0 {name=R25
L=5
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 1770 0 0 {name=l73 sig_type=std_logic lab=b8}
C {lab_pin.sym} 0 1830 0 0 {name=l74 sig_type=std_logic lab=b7}
C {lab_pin.sym} -20 1800 0 1 {name=l75 sig_type=std_logic lab=vss}
T {same unit as R1} -60 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 420 1800 0 0 {name=R26
L=5
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 420 1770 0 0 {name=l76 sig_type=std_logic lab=b9}
C {lab_pin.sym} 420 1830 0 0 {name=l77 sig_type=std_logic lab=b8}
C {lab_pin.sym} 400 1800 0 1 {name=l78 sig_type=std_logic lab=vss}
T {same unit as R1} 360 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 840 1800 0 0 {name=R27
L=5
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 840 1770 0 0 {name=l79 sig_type=std_logic lab=b10}
C {lab_pin.sym} 840 1830 0 0 {name=l80 sig_type=std_logic lab=b9}
C {lab_pin.sym} 820 1800 0 1 {name=l81 sig_type=std_logic lab=vss}
T {same unit as R1} 780 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1260 1800 0 0 {name=R28
L=5
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1260 1770 0 0 {name=l82 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1260 1830 0 0 {name=l83 sig_type=std_logic lab=b10}
C {lab_pin.sym} 1240 1800 0 1 {name=l84 sig_type=std_logic lab=vss}
T {same unit as R1} 1200 1860 0 0 0.2 0.2 {}
T {TAP DECOUPLING} -60 1990 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2100 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2070 0 0 {name=l85 sig_type=std_logic lab=t0}
C {lab_pin.sym} 0 2130 0 0 {name=l86 sig_type=std_logic lab=vrefn}
T {0.8 pF, settles the reset kick before the next decision} -60 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 2100 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 2070 0 0 {name=l87 sig_type=std_logic lab=t1}
C {lab_pin.sym} 420 2130 0 0 {name=l88 sig_type=std_logic lab=vrefn}
T {same as C1} 360 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 2100 0 0 {name=C3 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 2070 0 0 {name=l89 sig_type=std_logic lab=t2}
C {lab_pin.sym} 840 2130 0 0 {name=l90 sig_type=std_logic lab=vrefn}
T {same as C1} 780 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 2100 0 0 {name=C4 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 2070 0 0 {name=l91 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1260 2130 0 0 {name=l92 sig_type=std_logic lab=vrefn}
T {same as C1} 1200 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2400 0 0 {name=C5 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2370 0 0 {name=l93 sig_type=std_logic lab=t4}
C {lab_pin.sym} 0 2430 0 0 {name=l94 sig_type=std_logic lab=vrefn}
T {same as C1} -60 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 2400 0 0 {name=C6 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 2370 0 0 {name=l95 sig_type=std_logic lab=t5}
C {lab_pin.sym} 420 2430 0 0 {name=l96 sig_type=std_logic lab=vrefn}
T {same as C1} 360 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 2400 0 0 {name=C7 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 2370 0 0 {name=l97 sig_type=std_logic lab=t6}
C {lab_pin.sym} 840 2430 0 0 {name=l98 sig_type=std_logic lab=vrefn}
T {same as C1} 780 2460 0 0 0.2 0.2 {}
T {WIRE LOADS} -60 2590 0 0 0.4 0.4 {}
C {capa.sym} 0 2700 0 0 {name=C8
m=1
value=5e-15
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 0 2670 0 0 {name=l99 sig_type=std_logic lab=t0}
C {lab_pin.sym} 0 2730 0 0 {name=l100 sig_type=std_logic lab=vss}
T {wire-load estimate, route to two comparators} -60 2760 0 0 0.2 0.2 {}
C {capa.sym} 420 2700 0 0 {name=C9
m=1
value=5e-15
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 420 2670 0 0 {name=l101 sig_type=std_logic lab=t1}
C {lab_pin.sym} 420 2730 0 0 {name=l102 sig_type=std_logic lab=vss}
T {wire-load estimate, route to two comparators} 360 2760 0 0 0.2 0.2 {}
C {capa.sym} 840 2700 0 0 {name=C10
m=1
value=5e-15
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 840 2670 0 0 {name=l103 sig_type=std_logic lab=t2}
C {lab_pin.sym} 840 2730 0 0 {name=l104 sig_type=std_logic lab=vss}
T {wire-load estimate, route to two comparators} 780 2760 0 0 0.2 0.2 {}
C {capa.sym} 1260 2700 0 0 {name=C11
m=1
value=5e-15
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1260 2670 0 0 {name=l105 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1260 2730 0 0 {name=l106 sig_type=std_logic lab=vss}
T {wire-load estimate, route to two comparators} 1200 2760 0 0 0.2 0.2 {}
C {capa.sym} 0 3000 0 0 {name=C12
m=1
value=5e-15
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 0 2970 0 0 {name=l107 sig_type=std_logic lab=t4}
C {lab_pin.sym} 0 3030 0 0 {name=l108 sig_type=std_logic lab=vss}
T {wire-load estimate, route to two comparators} -60 3060 0 0 0.2 0.2 {}
C {capa.sym} 420 3000 0 0 {name=C13
m=1
value=5e-15
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 420 2970 0 0 {name=l109 sig_type=std_logic lab=t5}
C {lab_pin.sym} 420 3030 0 0 {name=l110 sig_type=std_logic lab=vss}
T {wire-load estimate, route to two comparators} 360 3060 0 0 0.2 0.2 {}
C {capa.sym} 840 3000 0 0 {name=C14
m=1
value=5e-15
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 840 2970 0 0 {name=l111 sig_type=std_logic lab=t6}
C {lab_pin.sym} 840 3030 0 0 {name=l112 sig_type=std_logic lab=vss}
T {wire-load estimate, route to two comparators} 780 3060 0 0 0.2 0.2 {}
