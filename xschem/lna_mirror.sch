v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -380 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -200 -360 0 0 {name=p3 lab=IREF}
C {devices/iopin.sym} -200 -340 0 0 {name=p4 lab=ICAS}
C {devices/opin.sym} -200 -320 0 0 {name=p5 lab=VBCG}
C {devices/opin.sym} -200 -300 0 0 {name=p6 lab=VBCS}
C {devices/ipin.sym} -200 -280 0 0 {name=p7 lab=EN}
C {devices/ipin.sym} -200 -260 0 0 {name=p8 lab=EN_B}
C {devices/ipin.sym} -200 -240 0 0 {name=p9 lab=FC}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN0 W=4 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=IREF}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IREF}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {IREF diode, two fingers of 2 um as every tail sink} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=MN1 W=4 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l5 lab=DN1}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=IREF}
C {devices/lab_pin.sym} 340 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 lab=VSS}
T {40 uA into the pfet diode, as MN0} 260 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=MN1C W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l9 lab=VP}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 lab=ICAS}
C {devices/lab_pin.sym} 660 30 0 1 {name=l11 lab=DN1}
C {devices/lab_pin.sym} 660 0 0 1 {name=l12 lab=VSS}
T {cascode, the pfet diode follows VDD} 580 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=MP0 W=16 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 lab=VP}
C {devices/lab_pin.sym} 980 30 0 1 {name=l15 lab=VP}
C {devices/lab_pin.sym} 980 0 0 1 {name=l16 lab=VDD}
T {pfet diode} 900 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=MP1 W=38 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l18 lab=VP}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l19 lab=VBCG}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l20 lab=VDD}
T {95 uA, M1 current over 14} 1220 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MP2 W=19.4 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l22 lab=VP}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l23 lab=VBCS}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l24 lab=VDD}
T {47 uA into MR2} 1540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MCR1 W=5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 1 {name=l25 lab=VBCG}
C {devices/lab_pin.sym} -20 220 0 0 {name=l26 lab=ICAS}
C {devices/lab_pin.sym} 20 250 0 1 {name=l27 lab=DR1}
C {devices/lab_pin.sym} 20 220 0 1 {name=l28 lab=VSS}
T {replica cascode} -60 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 220 0 0 {name=MR1 W=10 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 190 0 1 {name=l29 lab=DR1}
C {devices/lab_pin.sym} 300 220 0 0 {name=l30 lab=VBCG}
C {devices/lab_pin.sym} 340 250 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 340 220 0 1 {name=l32 lab=VSS}
T {one finger of M1 at its drain bias} 260 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 220 0 0 {name=MR2 W=10 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 190 0 1 {name=l33 lab=VBCS}
C {devices/lab_pin.sym} 620 220 0 0 {name=l34 lab=VBCS}
C {devices/lab_pin.sym} 660 250 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 660 220 0 1 {name=l36 lab=VSS}
T {one finger of M2} 580 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 220 0 0 {name=MP2F W=97 L=1 nf=10 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 190 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 940 220 0 0 {name=l38 lab=VP}
C {devices/lab_pin.sym} 980 250 0 1 {name=l39 lab=NF2}
C {devices/lab_pin.sym} 980 220 0 1 {name=l40 lab=VDD}
T {five times MP2 while FC is high} 900 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 220 0 0 {name=MSF2 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 190 0 1 {name=l41 lab=NF2}
C {devices/lab_pin.sym} 1260 220 0 0 {name=l42 lab=FC}
C {devices/lab_pin.sym} 1300 250 0 1 {name=l43 lab=VBCS}
C {devices/lab_pin.sym} 1300 220 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 220 0 0 {name=MR2F W=50 L=0.15 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 190 0 1 {name=l45 lab=NR2}
C {devices/lab_pin.sym} 1580 220 0 0 {name=l46 lab=VBCS}
C {devices/lab_pin.sym} 1620 250 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1620 220 0 1 {name=l48 lab=VSS}
T {five times MR2, so VBCS holds its level} 1540 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=MSR2 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 1 {name=l49 lab=VBCS}
C {devices/lab_pin.sym} -20 440 0 0 {name=l50 lab=FC}
C {devices/lab_pin.sym} 20 470 0 1 {name=l51 lab=NR2}
C {devices/lab_pin.sym} 20 440 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 320 440 0 0 {name=RCAS L=19.5 mult=1 model=res_high_po_0p69 spiceprefix=X}
C {devices/lab_pin.sym} 320 410 0 0 {name=l53 lab=ICAS}
C {devices/lab_pin.sym} 320 470 0 0 {name=l54 lab=NCAS}
C {devices/lab_pin.sym} 300 440 0 0 {name=l55 lab=VSS}
T {9.5 kohm, VCAS near 1.15 V at every corner} 260 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 440 0 0 {name=MNC W=6 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 410 0 1 {name=l56 lab=NCAS}
C {devices/lab_pin.sym} 620 440 0 0 {name=l57 lab=NCAS}
C {devices/lab_pin.sym} 660 470 0 1 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 660 440 0 1 {name=l59 lab=VSS}
T {diode under RCAS} 580 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 440 0 0 {name=CCAS W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 960 410 0 0 {name=l60 lab=ICAS}
C {devices/lab_pin.sym} 960 470 0 0 {name=l61 lab=VSS}
T {1.8 pF, settles in 20 ns} 900 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 440 0 0 {name=MPDC W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 410 0 1 {name=l62 lab=ICAS}
C {devices/lab_pin.sym} 1260 440 0 0 {name=l63 lab=EN_B}
C {devices/lab_pin.sym} 1300 470 0 1 {name=l64 lab=VSS}
C {devices/lab_pin.sym} 1300 440 0 1 {name=l65 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 440 0 0 {name=MPDN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 410 0 1 {name=l66 lab=IREF}
C {devices/lab_pin.sym} 1580 440 0 0 {name=l67 lab=EN_B}
C {devices/lab_pin.sym} 1620 470 0 1 {name=l68 lab=VSS}
C {devices/lab_pin.sym} 1620 440 0 1 {name=l69 lab=VSS}
T {power-down pull-downs} 1540 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=MPDP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l70 lab=VDD}
C {devices/lab_pin.sym} -20 660 0 0 {name=l71 lab=EN}
C {devices/lab_pin.sym} 20 690 0 1 {name=l72 lab=VP}
C {devices/lab_pin.sym} 20 660 0 1 {name=l73 lab=VDD}
T {power-down pull-up} -60 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 660 0 0 {name=MPDG W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 630 0 1 {name=l74 lab=VBCG}
C {devices/lab_pin.sym} 300 660 0 0 {name=l75 lab=EN_B}
C {devices/lab_pin.sym} 340 690 0 1 {name=l76 lab=VSS}
C {devices/lab_pin.sym} 340 660 0 1 {name=l77 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 660 0 0 {name=MPDS W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 630 0 1 {name=l78 lab=VBCS}
C {devices/lab_pin.sym} 620 660 0 0 {name=l79 lab=EN_B}
C {devices/lab_pin.sym} 660 690 0 1 {name=l80 lab=VSS}
C {devices/lab_pin.sym} 660 660 0 1 {name=l81 lab=VSS}
T {switches MP2F in while FC is high} 1220 270 0 0 0.2 0.2 {}
T {switches MR2F in while FC is high} -60 490 0 0 0.2 0.2 {}
T {power-down pull-down of VCAS} 1220 490 0 0 0.2 0.2 {}
T {power-down pull-down} 260 710 0 0 0.2 0.2 {}
T {power-down pull-down} 580 710 0 0 0.2 0.2 {}
C {devices/opin.sym} -200 -220 0 0 {name=p10 lab=VBCP}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=MNP W=8 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 850 0 1 {name=l82 lab=VBCP}
C {devices/lab_pin.sym} -20 880 0 0 {name=l83 lab=IREF}
C {devices/lab_pin.sym} 20 910 0 1 {name=l84 lab=VSS}
C {devices/lab_pin.sym} 20 880 0 1 {name=l85 lab=VSS}
T {two IREF into the pfet replica, fingers as MN0} -60 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 880 0 0 {name=MRP W=10 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 850 0 1 {name=l86 lab=VDD}
C {devices/lab_pin.sym} 300 880 0 0 {name=l87 lab=VBCP}
C {devices/lab_pin.sym} 340 910 0 1 {name=l88 lab=VBCP}
C {devices/lab_pin.sym} 340 880 0 1 {name=l89 lab=VDD}
T {one finger of M2P} 260 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 880 0 0 {name=MNPF W=40 L=0.5 nf=20 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 850 0 1 {name=l90 lab=NFP}
C {devices/lab_pin.sym} 620 880 0 0 {name=l91 lab=IREF}
C {devices/lab_pin.sym} 660 910 0 1 {name=l92 lab=VSS}
C {devices/lab_pin.sym} 660 880 0 1 {name=l93 lab=VSS}
T {five times MNP while FC is high} 580 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 880 0 0 {name=MSNP W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 850 0 1 {name=l94 lab=VBCP}
C {devices/lab_pin.sym} 940 880 0 0 {name=l95 lab=FC}
C {devices/lab_pin.sym} 980 910 0 1 {name=l96 lab=NFP}
C {devices/lab_pin.sym} 980 880 0 1 {name=l97 lab=VSS}
T {switches MNPF in while FC is high} 900 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 880 0 0 {name=MRPF W=50 L=0.15 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 850 0 1 {name=l98 lab=VDD}
C {devices/lab_pin.sym} 1260 880 0 0 {name=l99 lab=NRP}
C {devices/lab_pin.sym} 1300 910 0 1 {name=l100 lab=NRP}
C {devices/lab_pin.sym} 1300 880 0 1 {name=l101 lab=VDD}
T {five times MRP, so VBCP holds its level} 1220 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 880 0 0 {name=MSRP W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 850 0 1 {name=l102 lab=NRP}
C {devices/lab_pin.sym} 1580 880 0 0 {name=l103 lab=FC}
C {devices/lab_pin.sym} 1620 910 0 1 {name=l104 lab=VBCP}
C {devices/lab_pin.sym} 1620 880 0 1 {name=l105 lab=VSS}
T {switches MRPF in while FC is high} 1540 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=MPUP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l106 lab=VDD}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l107 lab=EN}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l108 lab=VBCP}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l109 lab=VDD}
T {power-down pull-up} -60 1150 0 0 0.2 0.2 {}
