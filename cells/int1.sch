v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p0 lab=inp}
C {devices/ipin.sym} -200 20 0 0 {name=p1 lab=inn}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=d1p0}
C {devices/ipin.sym} -200 60 0 0 {name=p3 lab=d1p1}
C {devices/ipin.sym} -200 80 0 0 {name=p4 lab=d1p2}
C {devices/ipin.sym} -200 100 0 0 {name=p5 lab=d1p3}
C {devices/ipin.sym} -200 120 0 0 {name=p6 lab=d1p4}
C {devices/ipin.sym} -200 140 0 0 {name=p7 lab=d1p5}
C {devices/ipin.sym} -200 160 0 0 {name=p8 lab=d1p6}
C {devices/ipin.sym} -200 180 0 0 {name=p9 lab=d1n0}
C {devices/ipin.sym} -200 200 0 0 {name=p10 lab=d1n1}
C {devices/ipin.sym} -200 220 0 0 {name=p11 lab=d1n2}
C {devices/ipin.sym} -200 240 0 0 {name=p12 lab=d1n3}
C {devices/ipin.sym} -200 260 0 0 {name=p13 lab=d1n4}
C {devices/ipin.sym} -200 280 0 0 {name=p14 lab=d1n5}
C {devices/ipin.sym} -200 300 0 0 {name=p15 lab=d1n6}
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
C {opamp1.sym} 0 0 0 0 {name=X1}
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
C {sky130_fd_pr/res_high_po.sym} 280 0 0 0 {name=RIP[1:0]
W=1.41
L=76.95
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l_RIP_p sig_type=std_logic lab=rip[1],inp}
C {devices/lab_pin.sym} 280 30 0 0 {name=l_RIP_m sig_type=std_logic lab=vgp,rip[1]}
C {devices/lab_pin.sym} 260 0 0 0 {name=l_RIP_b sig_type=std_logic lab=vss}
T {Rin = 36 kOhm, 2 segments of 76.95 um, for k1 = T / (Rin C1)} 220 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 0 0 0 {name=RIN[1:0]
W=1.41
L=76.95
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 -30 0 0 {name=l_RIN_p sig_type=std_logic lab=rin[1],inn}
C {devices/lab_pin.sym} 560 30 0 0 {name=l_RIN_m sig_type=std_logic lab=vgn,rin[1]}
C {devices/lab_pin.sym} 540 0 0 0 {name=l_RIN_b sig_type=std_logic lab=vss}
T {Rin = 36 kOhm, 2 segments of 76.95 um, for k1 = T / (Rin C1)} 500 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 0 0 0 {name=CP
model=cap_mim_m3_1
W=30.67
L=30.67
MF=4
spiceprefix=X}
C {devices/lab_pin.sym} 840 -30 0 0 {name=l17 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 840 30 0 0 {name=l18 sig_type=std_logic lab=fbn}
T {C1 = 7.6 pF, 4 units of 30.67 um for k1, top plate on the virtual ground} 780 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 0 0 0 {name=CN
model=cap_mim_m3_1
W=30.67
L=30.67
MF=4
spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l19 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l20 sig_type=std_logic lab=fbp}
T {C1 = 7.6 pF, 4 units of 30.67 um for k1, top plate on the virtual ground} 1060 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 0 0 0 {name=RDP0[13:0]
W=1.41
L=76.95
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l_RDP0_p sig_type=std_logic lab=rdp0[13:1],d1p0}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l_RDP0_m sig_type=std_logic lab=vgn,rdp0[13:1]}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l_RDP0_b sig_type=std_logic lab=vss}
T {Ru1 = 7 Rin, 14 segments equal to Rin's, 1.41 um wide for 0.05 % sigma} 1340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 0 0 0 {name=RDN0[13:0]
W=1.41
L=76.95
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1680 -30 0 0 {name=l_RDN0_p sig_type=std_logic lab=rdn0[13:1],d1n0}
C {devices/lab_pin.sym} 1680 30 0 0 {name=l_RDN0_m sig_type=std_logic lab=vgp,rdn0[13:1]}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l_RDN0_b sig_type=std_logic lab=vss}
T {Ru1 = 7 Rin, 14 segments equal to Rin's, 1.41 um wide for 0.05 % sigma} 1620 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1960 0 0 0 {name=RDP1[13:0]
W=1.41
L=76.95
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1960 -30 0 0 {name=l_RDP1_p sig_type=std_logic lab=rdp1[13:1],d1p1}
C {devices/lab_pin.sym} 1960 30 0 0 {name=l_RDP1_m sig_type=std_logic lab=vgn,rdp1[13:1]}
C {devices/lab_pin.sym} 1940 0 0 0 {name=l_RDP1_b sig_type=std_logic lab=vss}
T {Ru1 = 7 Rin, 14 segments equal to Rin's, 1.41 um wide for 0.05 % sigma} 1900 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 240 0 0 {name=RDN1[13:0]
W=1.41
L=76.95
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 210 0 0 {name=l_RDN1_p sig_type=std_logic lab=rdn1[13:1],d1n1}
C {devices/lab_pin.sym} 0 270 0 0 {name=l_RDN1_m sig_type=std_logic lab=vgp,rdn1[13:1]}
C {devices/lab_pin.sym} -20 240 0 0 {name=l_RDN1_b sig_type=std_logic lab=vss}
T {Ru1 = 7 Rin, 14 segments equal to Rin's, 1.41 um wide for 0.05 % sigma} -60 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 280 240 0 0 {name=RDP2[13:0]
W=1.41
L=76.95
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 280 210 0 0 {name=l_RDP2_p sig_type=std_logic lab=rdp2[13:1],d1p2}
C {devices/lab_pin.sym} 280 270 0 0 {name=l_RDP2_m sig_type=std_logic lab=vgn,rdp2[13:1]}
C {devices/lab_pin.sym} 260 240 0 0 {name=l_RDP2_b sig_type=std_logic lab=vss}
T {Ru1 = 7 Rin, 14 segments equal to Rin's, 1.41 um wide for 0.05 % sigma} 220 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 240 0 0 {name=RDN2[13:0]
W=1.41
L=76.95
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 210 0 0 {name=l_RDN2_p sig_type=std_logic lab=rdn2[13:1],d1n2}
C {devices/lab_pin.sym} 560 270 0 0 {name=l_RDN2_m sig_type=std_logic lab=vgp,rdn2[13:1]}
C {devices/lab_pin.sym} 540 240 0 0 {name=l_RDN2_b sig_type=std_logic lab=vss}
T {Ru1 = 7 Rin, 14 segments equal to Rin's, 1.41 um wide for 0.05 % sigma} 500 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 240 0 0 {name=RDP3[13:0]
W=1.41
L=76.95
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 840 210 0 0 {name=l_RDP3_p sig_type=std_logic lab=rdp3[13:1],d1p3}
C {devices/lab_pin.sym} 840 270 0 0 {name=l_RDP3_m sig_type=std_logic lab=vgn,rdp3[13:1]}
C {devices/lab_pin.sym} 820 240 0 0 {name=l_RDP3_b sig_type=std_logic lab=vss}
T {Ru1 = 7 Rin, 14 segments equal to Rin's, 1.41 um wide for 0.05 % sigma} 780 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1120 240 0 0 {name=RDN3[13:0]
W=1.41
L=76.95
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1120 210 0 0 {name=l_RDN3_p sig_type=std_logic lab=rdn3[13:1],d1n3}
C {devices/lab_pin.sym} 1120 270 0 0 {name=l_RDN3_m sig_type=std_logic lab=vgp,rdn3[13:1]}
C {devices/lab_pin.sym} 1100 240 0 0 {name=l_RDN3_b sig_type=std_logic lab=vss}
T {Ru1 = 7 Rin, 14 segments equal to Rin's, 1.41 um wide for 0.05 % sigma} 1060 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 240 0 0 {name=RDP4[13:0]
W=1.41
L=76.95
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 210 0 0 {name=l_RDP4_p sig_type=std_logic lab=rdp4[13:1],d1p4}
C {devices/lab_pin.sym} 1400 270 0 0 {name=l_RDP4_m sig_type=std_logic lab=vgn,rdp4[13:1]}
C {devices/lab_pin.sym} 1380 240 0 0 {name=l_RDP4_b sig_type=std_logic lab=vss}
T {Ru1 = 7 Rin, 14 segments equal to Rin's, 1.41 um wide for 0.05 % sigma} 1340 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 240 0 0 {name=RDN4[13:0]
W=1.41
L=76.95
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1680 210 0 0 {name=l_RDN4_p sig_type=std_logic lab=rdn4[13:1],d1n4}
C {devices/lab_pin.sym} 1680 270 0 0 {name=l_RDN4_m sig_type=std_logic lab=vgp,rdn4[13:1]}
C {devices/lab_pin.sym} 1660 240 0 0 {name=l_RDN4_b sig_type=std_logic lab=vss}
T {Ru1 = 7 Rin, 14 segments equal to Rin's, 1.41 um wide for 0.05 % sigma} 1620 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1960 240 0 0 {name=RDP5[13:0]
W=1.41
L=76.95
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1960 210 0 0 {name=l_RDP5_p sig_type=std_logic lab=rdp5[13:1],d1p5}
C {devices/lab_pin.sym} 1960 270 0 0 {name=l_RDP5_m sig_type=std_logic lab=vgn,rdp5[13:1]}
C {devices/lab_pin.sym} 1940 240 0 0 {name=l_RDP5_b sig_type=std_logic lab=vss}
T {Ru1 = 7 Rin, 14 segments equal to Rin's, 1.41 um wide for 0.05 % sigma} 1900 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 480 0 0 {name=RDN5[13:0]
W=1.41
L=76.95
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 450 0 0 {name=l_RDN5_p sig_type=std_logic lab=rdn5[13:1],d1n5}
C {devices/lab_pin.sym} 0 510 0 0 {name=l_RDN5_m sig_type=std_logic lab=vgp,rdn5[13:1]}
C {devices/lab_pin.sym} -20 480 0 0 {name=l_RDN5_b sig_type=std_logic lab=vss}
T {Ru1 = 7 Rin, 14 segments equal to Rin's, 1.41 um wide for 0.05 % sigma} -60 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 280 480 0 0 {name=RDP6[13:0]
W=1.41
L=76.95
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 280 450 0 0 {name=l_RDP6_p sig_type=std_logic lab=rdp6[13:1],d1p6}
C {devices/lab_pin.sym} 280 510 0 0 {name=l_RDP6_m sig_type=std_logic lab=vgn,rdp6[13:1]}
C {devices/lab_pin.sym} 260 480 0 0 {name=l_RDP6_b sig_type=std_logic lab=vss}
T {Ru1 = 7 Rin, 14 segments equal to Rin's, 1.41 um wide for 0.05 % sigma} 220 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 480 0 0 {name=RDN6[13:0]
W=1.41
L=76.95
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 450 0 0 {name=l_RDN6_p sig_type=std_logic lab=rdn6[13:1],d1n6}
C {devices/lab_pin.sym} 560 510 0 0 {name=l_RDN6_m sig_type=std_logic lab=vgp,rdn6[13:1]}
C {devices/lab_pin.sym} 540 480 0 0 {name=l_RDN6_b sig_type=std_logic lab=vss}
T {Ru1 = 7 Rin, 14 segments equal to Rin's, 1.41 um wide for 0.05 % sigma} 500 530 0 0 0.2 0.2 {}
