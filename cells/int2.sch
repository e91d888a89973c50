v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p0 lab=inp}
C {devices/ipin.sym} -200 20 0 0 {name=p1 lab=inn}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=d2p0}
C {devices/ipin.sym} -200 60 0 0 {name=p3 lab=d2p1}
C {devices/ipin.sym} -200 80 0 0 {name=p4 lab=d2p2}
C {devices/ipin.sym} -200 100 0 0 {name=p5 lab=d2p3}
C {devices/ipin.sym} -200 120 0 0 {name=p6 lab=d2p4}
C {devices/ipin.sym} -200 140 0 0 {name=p7 lab=d2p5}
C {devices/ipin.sym} -200 160 0 0 {name=p8 lab=d2p6}
C {devices/ipin.sym} -200 180 0 0 {name=p9 lab=d2n0}
C {devices/ipin.sym} -200 200 0 0 {name=p10 lab=d2n1}
C {devices/ipin.sym} -200 220 0 0 {name=p11 lab=d2n2}
C {devices/ipin.sym} -200 240 0 0 {name=p12 lab=d2n3}
C {devices/ipin.sym} -200 260 0 0 {name=p13 lab=d2n4}
C {devices/ipin.sym} -200 280 0 0 {name=p14 lab=d2n5}
C {devices/ipin.sym} -200 300 0 0 {name=p15 lab=d2n6}
C {devices/opin.sym} -200 320 0 0 {name=p16 lab=outp}
C {devices/opin.sym} -200 340 0 0 {name=p17 lab=outn}
C {devices/iopin.sym} -200 360 0 0 {name=p18 lab=fbp}
C {devices/iopin.sym} -200 380 0 0 {name=p19 lab=fbn}
C {devices/opin.sym} -200 400 0 0 {name=p20 lab=sense}
C {devices/ipin.sym} -200 420 0 0 {name=p21 lab=cmfb}
C {devices/ipin.sym} -200 440 0 0 {name=p22 lab=vcm}
C {devices/iopin.sym} -200 460 0 0 {name=p23 lab=ib}
C {devices/iopin.sym} -200 480 0 0 {name=p24 lab=vdd}
C {devices/iopin.sym} -200 500 0 0 {name=p25 lab=vss}
C {opamp2.sym} 0 0 0 0 {name=X1}
C {devices/lab_pin.sym} -120 0 0 0 {name=l1 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} -120 20 0 0 {name=l2 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 120 0 0 1 {name=l3 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 120 20 0 1 {name=l4 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 120 40 0 1 {name=l5 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} -120 40 0 0 {name=l6 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} -120 60 0 0 {name=l7 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 120 60 0 1 {name=l8 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 120 80 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 100 0 1 {name=l10 sig_type=std_logic lab=vss}
T {op-amp, 0.32 mA} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 280 0 0 0 {name=RIP
W=1.41
L=73.48
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l11 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 280 30 0 0 {name=l12 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 260 0 0 0 {name=l13 sig_type=std_logic lab=vss}
T {R2, g12 = 4T / (R2 C2)} 220 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 0 0 0 {name=RIN
W=1.41
L=73.48
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 -30 0 0 {name=l14 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 560 30 0 0 {name=l15 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 540 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {R2, g12 = 4T / (R2 C2)} 500 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 0 0 0 {name=CP
model=cap_mim_m3_1
W=22.21
L=22.21
MF=4
spiceprefix=X}
C {devices/lab_pin.sym} 840 -30 0 0 {name=l17 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 840 30 0 0 {name=l18 sig_type=std_logic lab=zn}
T {C2, 4 units of 1 pF} 780 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 0 0 0 {name=CN
model=cap_mim_m3_1
W=22.21
L=22.21
MF=4
spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l19 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l20 sig_type=std_logic lab=zp}
T {C2, 4 units of 1 pF} 1060 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 0 0 0 {name=RZP
W=1.41
L=49.47
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l21 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l22 sig_type=std_logic lab=fbn}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l23 sig_type=std_logic lab=vss}
T {proportional path, c = Rz C2 / T for T/2 + 1 ns of loop delay} 1340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 0 0 0 {name=RZN
W=1.41
L=49.47
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1680 -30 0 0 {name=l24 sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} 1680 30 0 0 {name=l25 sig_type=std_logic lab=fbp}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l26 sig_type=std_logic lab=vss}
T {proportional path, c = Rz C2 / T} 1620 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1960 0 0 0 {name=RDP0
W=0.69
L=762.70
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1960 -30 0 0 {name=l27 sig_type=std_logic lab=d2p0}
C {devices/lab_pin.sym} 1960 30 0 0 {name=l28 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 1940 0 0 0 {name=l29 sig_type=std_logic lab=vss}
T {Ru2, g2 = 4T / (Rd2 C2)} 1900 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 240 0 0 {name=RDN0
W=0.69
L=762.70
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 210 0 0 {name=l30 sig_type=std_logic lab=d2n0}
C {devices/lab_pin.sym} 0 270 0 0 {name=l31 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} -20 240 0 0 {name=l32 sig_type=std_logic lab=vss}
T {Ru2, g2 = 4T / (Rd2 C2)} -60 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 280 240 0 0 {name=RDP1
W=0.69
L=762.70
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 280 210 0 0 {name=l33 sig_type=std_logic lab=d2p1}
C {devices/lab_pin.sym} 280 270 0 0 {name=l34 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 260 240 0 0 {name=l35 sig_type=std_logic lab=vss}
T {Ru2, g2 = 4T / (Rd2 C2)} 220 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 240 0 0 {name=RDN1
W=0.69
L=762.70
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 210 0 0 {name=l36 sig_type=std_logic lab=d2n1}
C {devices/lab_pin.sym} 560 270 0 0 {name=l37 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 540 240 0 0 {name=l38 sig_type=std_logic lab=vss}
T {Ru2, g2 = 4T / (Rd2 C2)} 500 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 240 0 0 {name=RDP2
W=0.69
L=762.70
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 840 210 0 0 {name=l39 sig_type=std_logic lab=d2p2}
C {devices/lab_pin.sym} 840 270 0 0 {name=l40 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 820 240 0 0 {name=l41 sig_type=std_logic lab=vss}
T {Ru2, g2 = 4T / (Rd2 C2)} 780 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1120 240 0 0 {name=RDN2
W=0.69
L=762.70
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1120 210 0 0 {name=l42 sig_type=std_logic lab=d2n2}
C {devices/lab_pin.sym} 1120 270 0 0 {name=l43 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 1100 240 0 0 {name=l44 sig_type=std_logic lab=vss}
T {Ru2, g2 = 4T / (Rd2 C2)} 1060 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 240 0 0 {name=RDP3
W=0.69
L=762.70
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 210 0 0 {name=l45 sig_type=std_logic lab=d2p3}
C {devices/lab_pin.sym} 1400 270 0 0 {name=l46 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 1380 240 0 0 {name=l47 sig_type=std_logic lab=vss}
T {Ru2, g2 = 4T / (Rd2 C2)} 1340 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 240 0 0 {name=RDN3
W=0.69
L=762.70
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1680 210 0 0 {name=l48 sig_type=std_logic lab=d2n3}
C {devices/lab_pin.sym} 1680 270 0 0 {name=l49 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 1660 240 0 0 {name=l50 sig_type=std_logic lab=vss}
T {Ru2, g2 = 4T / (Rd2 C2)} 1620 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1960 240 0 0 {name=RDP4
W=0.69
L=762.70
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1960 210 0 0 {name=l51 sig_type=std_logic lab=d2p4}
C {devices/lab_pin.sym} 1960 270 0 0 {name=l52 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 1940 240 0 0 {name=l53 sig_type=std_logic lab=vss}
T {Ru2, g2 = 4T / (Rd2 C2)} 1900 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 480 0 0 {name=RDN4
W=0.69
L=762.70
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 450 0 0 {name=l54 sig_type=std_logic lab=d2n4}
C {devices/lab_pin.sym} 0 510 0 0 {name=l55 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} -20 480 0 0 {name=l56 sig_type=std_logic lab=vss}
T {Ru2, g2 = 4T / (Rd2 C2)} -60 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 280 480 0 0 {name=RDP5
W=0.69
L=762.70
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 280 450 0 0 {name=l57 sig_type=std_logic lab=d2p5}
C {devices/lab_pin.sym} 280 510 0 0 {name=l58 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 260 480 0 0 {name=l59 sig_type=std_logic lab=vss}
T {Ru2, g2 = 4T / (Rd2 C2)} 220 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 480 0 0 {name=RDN5
W=0.69
L=762.70
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 450 0 0 {name=l60 sig_type=std_logic lab=d2n5}
C {devices/lab_pin.sym} 560 510 0 0 {name=l61 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 540 480 0 0 {name=l62 sig_type=std_logic lab=vss}
T {Ru2, g2 = 4T / (Rd2 C2)} 500 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 480 0 0 {name=RDP6
W=0.69
L=762.70
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 840 450 0 0 {name=l63 sig_type=std_logic lab=d2p6}
C {devices/lab_pin.sym} 840 510 0 0 {name=l64 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 820 480 0 0 {name=l65 sig_type=std_logic lab=vss}
T {Ru2, g2 = 4T / (Rd2 C2)} 780 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1120 480 0 0 {name=RDN6
W=0.69
L=762.70
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1120 450 0 0 {name=l66 sig_type=std_logic lab=d2n6}
C {devices/lab_pin.sym} 1120 510 0 0 {name=l67 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 1100 480 0 0 {name=l68 sig_type=std_logic lab=vss}
T {Ru2, g2 = 4T / (Rd2 C2)} 1060 530 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 480 0 0 {name=CW_vgp
m=1
value=30f}
C {devices/lab_pin.sym} 1400 450 0 0 {name=l69 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 1400 510 0 0 {name=l70 sig_type=std_logic lab=vss}
T {wire-load estimate} 1340 530 0 0 0.2 0.2 {}
C {devices/capa.sym} 1680 480 0 0 {name=CW_vgn
m=1
value=30f}
C {devices/lab_pin.sym} 1680 450 0 0 {name=l71 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 1680 510 0 0 {name=l72 sig_type=std_logic lab=vss}
T {wire-load estimate} 1620 530 0 0 0.2 0.2 {}
C {devices/capa.sym} 1960 480 0 0 {name=CW_fbp
m=1
value=15f}
C {devices/lab_pin.sym} 1960 450 0 0 {name=l73 sig_type=std_logic lab=fbp}
C {devices/lab_pin.sym} 1960 510 0 0 {name=l74 sig_type=std_logic lab=vss}
T {wire-load estimate} 1900 530 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 720 0 0 {name=CW_fbn
m=1
value=15f}
C {devices/lab_pin.sym} 0 690 0 0 {name=l75 sig_type=std_logic lab=fbn}
C {devices/lab_pin.sym} 0 750 0 0 {name=l76 sig_type=std_logic lab=vss}
T {wire-load estimate} -60 770 0 0 0.2 0.2 {}
