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
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN0 W=32 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=IREF}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IREF}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {IREF diode, two fingers of 16 um as every tail sink} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=MN1 W=32 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l5 lab=DN1}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=IREF}
C {devices/lab_pin.sym} 340 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 lab=VSS}
T {40 uA into the pfet diode, as MN0} 260 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=MN1C W=6 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l9 lab=VP}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 lab=VCN}
C {devices/lab_pin.sym} 660 30 0 1 {name=l11 lab=DN1}
C {devices/lab_pin.sym} 660 0 0 1 {name=l12 lab=VSS}
T {cascode on VCN, L 0.5 as MNC so its VGS tracks NCAS} 580 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=MP0 W=29.6 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 lab=VP}
C {devices/lab_pin.sym} 980 30 0 1 {name=l15 lab=VP}
C {devices/lab_pin.sym} 980 0 0 1 {name=l16 lab=VDD}
T {pfet diode, wide for a low VSG, so VP leaves MN1C and MN1 room at 1.62 V;
7.4 um fingers, since MN1's low VDS gives it 8% less than MN0} 900 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=MP1 W=83.125 L=1 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l18 lab=VP}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l19 lab=VBCG}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l20 lab=VDD}
T {104 uA, M1 current over 16, for an input conductance near 22 mS} 1220 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MP2 W=56 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l22 lab=VP}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l23 lab=DR2}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l24 lab=VDD}
T {70 uA into the sense replica MR2, 6.3 mA in M2} 1540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MCR1 W=5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 1 {name=l25 lab=VBCG}
C {devices/lab_pin.sym} -20 220 0 0 {name=l26 lab=ICAS}
C {devices/lab_pin.sym} 20 250 0 1 {name=l27 lab=DR1}
C {devices/lab_pin.sym} 20 220 0 1 {name=l28 lab=VSS}
T {replica cascode} -60 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 220 0 0 {name=MR1 W=8.75 L=0.15 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 190 0 1 {name=l29 lab=DR1}
C {devices/lab_pin.sym} 300 220 0 0 {name=l30 lab=VBCG}
C {devices/lab_pin.sym} 340 250 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 340 220 0 1 {name=l32 lab=VSS}
T {five fingers of M1 at its drain bias} 260 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 220 0 0 {name=MR2 W=10 L=0.15 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 190 0 1 {name=l33 lab=DR2}
C {devices/lab_pin.sym} 620 220 0 0 {name=l34 lab=VBCS}
C {devices/lab_pin.sym} 660 250 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 660 220 0 1 {name=l36 lab=VSS}
T {sense replica, five fingers of M2, held at VDS = V(Y) by the loop} 580 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 220 0 0 {name=MR2F W=50 L=0.15 nf=25 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 190 0 1 {name=l45 lab=VBCS}
C {devices/lab_pin.sym} 1580 220 0 0 {name=l46 lab=VBCS}
C {devices/lab_pin.sym} 1620 250 0 1 {name=l47 lab=NR2}
C {devices/lab_pin.sym} 1620 220 0 1 {name=l48 lab=VSS}
T {five times MRD, so VBCS holds its level} 1540 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 320 440 0 0 {name=RCAS L=9.16 mult=1 model=res_high_po_0p69 spiceprefix=X}
C {devices/lab_pin.sym} 320 410 0 0 {name=l53 lab=ICAS}
C {devices/lab_pin.sym} 320 470 0 0 {name=l54 lab=VCN}
C {devices/lab_pin.sym} 300 440 0 0 {name=l55 lab=VSS}
T {9.5 kohm with RCASB, VCAS near 1.15 V at every corner} 260 490 0 0 0.2 0.2 {}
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
T {power-down pull-down of VCAS} 1220 490 0 0 0.2 0.2 {}
T {power-down pull-down} 260 710 0 0 0.2 0.2 {}
T {power-down pull-down} 580 710 0 0 0.2 0.2 {}
C {devices/opin.sym} -200 -220 0 0 {name=p10 lab=VBCP}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=MNP W=64 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 850 0 1 {name=l82 lab=VBCP}
C {devices/lab_pin.sym} -20 880 0 0 {name=l83 lab=IREF}
C {devices/lab_pin.sym} 20 910 0 1 {name=l84 lab=VSS}
C {devices/lab_pin.sym} 20 880 0 1 {name=l85 lab=VSS}
T {two IREF into the pfet replica, fingers as MN0} -60 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 880 0 0 {name=MRP W=10 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 850 0 1 {name=l86 lab=VDD}
C {devices/lab_pin.sym} 300 880 0 0 {name=l87 lab=VBCP}
C {devices/lab_pin.sym} 340 910 0 1 {name=l88 lab=VBCP}
C {devices/lab_pin.sym} 340 880 0 1 {name=l89 lab=VDD}
T {four fingers of M2P} 260 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 880 0 0 {name=MNPF W=320 L=0.5 nf=20 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 850 0 1 {name=l90 lab=VBCP}
C {devices/lab_pin.sym} 620 880 0 0 {name=l91 lab=IREF}
C {devices/lab_pin.sym} 660 910 0 1 {name=l92 lab=NFP}
C {devices/lab_pin.sym} 660 880 0 1 {name=l93 lab=VSS}
T {five times MNP while FC is high} 580 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 880 0 0 {name=MRPF W=50 L=0.15 nf=20 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 850 0 1 {name=l98 lab=NRP}
C {devices/lab_pin.sym} 1260 880 0 0 {name=l99 lab=VBCP}
C {devices/lab_pin.sym} 1300 910 0 1 {name=l100 lab=VBCP}
C {devices/lab_pin.sym} 1300 880 0 1 {name=l101 lab=VDD}
T {five times MRP, so VBCP holds its level} 1220 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=MPUP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l106 lab=VDD}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l107 lab=EN}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l108 lab=VBCP}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l109 lab=VDD}
T {power-down pull-up} -60 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 220 0 0 {name=MP2F W=280 L=1 nf=20 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 190 0 1 {name=l110 lab=SF2}
C {devices/lab_pin.sym} 940 220 0 0 {name=l111 lab=VP}
C {devices/lab_pin.sym} 980 250 0 1 {name=l112 lab=VBCS}
C {devices/lab_pin.sym} 980 220 0 1 {name=l113 lab=VDD}
T {five times MP2 while FC is high} 900 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 220 0 0 {name=MSF2 W=8 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 190 0 1 {name=l114 lab=VDD}
C {devices/lab_pin.sym} 1260 220 0 0 {name=l115 lab=FCB}
C {devices/lab_pin.sym} 1300 250 0 1 {name=l116 lab=SF2}
C {devices/lab_pin.sym} 1300 220 0 1 {name=l117 lab=VDD}
T {source switch, full VSG at every corner} 1220 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=MSR2 W=8 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 1 {name=l118 lab=NR2}
C {devices/lab_pin.sym} -20 440 0 0 {name=l119 lab=FC}
C {devices/lab_pin.sym} 20 470 0 1 {name=l120 lab=VSS}
C {devices/lab_pin.sym} 20 440 0 1 {name=l121 lab=VSS}
T {source switch of MR2F} -60 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 880 0 0 {name=MSNP W=8 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 850 0 1 {name=l122 lab=NFP}
C {devices/lab_pin.sym} 940 880 0 0 {name=l123 lab=FC}
C {devices/lab_pin.sym} 980 910 0 1 {name=l124 lab=VSS}
C {devices/lab_pin.sym} 980 880 0 1 {name=l125 lab=VSS}
T {source switch of MNPF} 900 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 880 0 0 {name=MSRP W=8 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 850 0 1 {name=l126 lab=VDD}
C {devices/lab_pin.sym} 1580 880 0 0 {name=l127 lab=FCB}
C {devices/lab_pin.sym} 1620 910 0 1 {name=l128 lab=NRP}
C {devices/lab_pin.sym} 1620 880 0 1 {name=l129 lab=VDD}
T {source switch of MRPF} 1540 930 0 0 0.2 0.2 {}
T {REPLICA LOOP} -200 1230 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1320 0 0 {name=MRD W=10 L=0.15 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1290 0 1 {name=l130 lab=VBCS}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l131 lab=VBCS}
C {devices/lab_pin.sym} 20 1350 0 1 {name=l132 lab=VSS}
C {devices/lab_pin.sym} 20 1320 0 1 {name=l133 lab=VSS}
T {VBCS diode, as MR2} -60 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 1320 0 0 {name=MPB W=12.6 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 1290 0 1 {name=l134 lab=VDD}
C {devices/lab_pin.sym} 300 1320 0 0 {name=l135 lab=VP}
C {devices/lab_pin.sym} 340 1350 0 1 {name=l136 lab=VBCS}
C {devices/lab_pin.sym} 340 1320 0 1 {name=l137 lab=VDD}
T {baseline, a quarter of MP2, keeps M2 on with the loop off} 260 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 1320 0 0 {name=MPC W=50 L=0.5 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 1290 0 1 {name=l138 lab=VDD}
C {devices/lab_pin.sym} 620 1320 0 0 {name=l139 lab=VO}
C {devices/lab_pin.sym} 660 1350 0 1 {name=l140 lab=VBCS}
C {devices/lab_pin.sym} 660 1320 0 1 {name=l141 lab=VDD}
T {loop control, L 0.5 so VO stays above the OTA floor at ss_cold} 580 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1320 0 0 {name=MA W=8 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1290 0 1 {name=l142 lab=NA}
C {devices/lab_pin.sym} 940 1320 0 0 {name=l143 lab=YS}
C {devices/lab_pin.sym} 980 1350 0 1 {name=l144 lab=SA}
C {devices/lab_pin.sym} 980 1320 0 1 {name=l145 lab=VSS}
T {OTA input from Y} 900 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1320 0 0 {name=MB W=8 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1290 0 1 {name=l146 lab=VO}
C {devices/lab_pin.sym} 1260 1320 0 0 {name=l147 lab=DR2}
C {devices/lab_pin.sym} 1300 1350 0 1 {name=l148 lab=SB}
C {devices/lab_pin.sym} 1300 1320 0 1 {name=l149 lab=VSS}
T {OTA input from DR2, a rise lowers VO} 1220 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1600 1320 0 0 {name=RSA L=9.75 mult=1 model=res_high_po_0p69 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1290 0 0 {name=l150 lab=SA}
C {devices/lab_pin.sym} 1600 1350 0 0 {name=l151 lab=NT}
C {devices/lab_pin.sym} 1580 1320 0 0 {name=l152 lab=VSS}
T {5 kohm, cuts the OTA's gm to 115 uS} 1540 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 1540 0 0 {name=RSB L=9.75 mult=1 model=res_high_po_0p69 spiceprefix=X}
C {devices/lab_pin.sym} 0 1510 0 0 {name=l153 lab=SB}
C {devices/lab_pin.sym} 0 1570 0 0 {name=l154 lab=NT}
C {devices/lab_pin.sym} -20 1540 0 0 {name=l155 lab=VSS}
T {as RSA} -60 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 1540 0 0 {name=MLA W=16 L=0.5 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 1510 0 1 {name=l156 lab=VDD}
C {devices/lab_pin.sym} 300 1540 0 0 {name=l157 lab=NA}
C {devices/lab_pin.sym} 340 1570 0 1 {name=l158 lab=NA}
C {devices/lab_pin.sym} 340 1540 0 1 {name=l159 lab=VDD}
T {mirror load, wide for a low VSG} 260 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 1540 0 0 {name=MLB W=16 L=0.5 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 1510 0 1 {name=l160 lab=VDD}
C {devices/lab_pin.sym} 620 1540 0 0 {name=l161 lab=NA}
C {devices/lab_pin.sym} 660 1570 0 1 {name=l162 lab=VO}
C {devices/lab_pin.sym} 660 1540 0 1 {name=l163 lab=VDD}
T {as MLA} 580 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1540 0 0 {name=MTO W=16 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1510 0 1 {name=l164 lab=NT}
C {devices/lab_pin.sym} 940 1540 0 0 {name=l165 lab=IREF}
C {devices/lab_pin.sym} 980 1570 0 1 {name=l166 lab=VSS}
C {devices/lab_pin.sym} 980 1540 0 1 {name=l167 lab=VSS}
T {OTA tail, one 20 uA unit} 900 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 1540 0 0 {name=CCO W=30 L=30 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1510 0 0 {name=l168 lab=VZ}
C {devices/lab_pin.sym} 1280 1570 0 0 {name=l169 lab=VDD}
T {3.6 pF, with RZ a zero near 22 MHz} 1220 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1600 1540 0 0 {name=RY L=40 mult=1 model=res_high_po_0p69 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1510 0 0 {name=l170 lab=Y}
C {devices/lab_pin.sym} 1600 1570 0 0 {name=l171 lab=YS}
C {devices/lab_pin.sym} 1580 1540 0 0 {name=l172 lab=VSS}
T {19 kohm, keeps RF out of the OTA} 1540 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1760 0 0 {name=CY W=15 L=15 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1730 0 0 {name=l173 lab=YS}
C {devices/lab_pin.sym} 0 1790 0 0 {name=l174 lab=VSS}
T {0.45 pF, 18 MHz with RY} -60 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 1760 0 0 {name=MPUO W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 1730 0 1 {name=l175 lab=VDD}
C {devices/lab_pin.sym} 300 1760 0 0 {name=l176 lab=EN}
C {devices/lab_pin.sym} 340 1790 0 1 {name=l177 lab=VO}
C {devices/lab_pin.sym} 340 1760 0 1 {name=l178 lab=VDD}
T {power-down pull-up, MPC off} 260 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1760 0 0 {name=MIFN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 1730 0 1 {name=l179 lab=FCB}
C {devices/lab_pin.sym} 620 1760 0 0 {name=l180 lab=FC}
C {devices/lab_pin.sym} 660 1790 0 1 {name=l181 lab=VSS}
C {devices/lab_pin.sym} 660 1760 0 1 {name=l182 lab=VSS}
T {FC inverter for the pfet switches} 580 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1760 0 0 {name=MIFP W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1730 0 1 {name=l183 lab=VDD}
C {devices/lab_pin.sym} 940 1760 0 0 {name=l184 lab=FC}
C {devices/lab_pin.sym} 980 1790 0 1 {name=l185 lab=FCB}
C {devices/lab_pin.sym} 980 1760 0 1 {name=l186 lab=VDD}
T {as MIFN} 900 1810 0 0 0.2 0.2 {}
C {devices/ipin.sym} -200 -200 0 0 {name=p11 lab=Y}
C {devices/opin.sym} -200 -180 0 0 {name=p12 lab=FCB}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1760 0 0 {name=MPCD W=25 L=0.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1730 0 1 {name=l187 lab=VDD}
C {devices/lab_pin.sym} 1260 1760 0 0 {name=l188 lab=VO}
C {devices/lab_pin.sym} 1300 1790 0 1 {name=l189 lab=NPC}
C {devices/lab_pin.sym} 1300 1760 0 1 {name=l190 lab=VDD}
T {half of MPC, a diode while FC is high, so VO starts at MPC's expected level} 1220 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1760 0 0 {name=MTPN W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1730 0 1 {name=l191 lab=NPC}
C {devices/lab_pin.sym} 1580 1760 0 0 {name=l192 lab=FC}
C {devices/lab_pin.sym} 1620 1790 0 1 {name=l193 lab=VO}
C {devices/lab_pin.sym} 1620 1760 0 1 {name=l194 lab=VSS}
T {closes MPCD's diode while FC is high} 1540 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1980 0 0 {name=MTPP W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1950 0 1 {name=l195 lab=NPC}
C {devices/lab_pin.sym} -20 1980 0 0 {name=l196 lab=FCB}
C {devices/lab_pin.sym} 20 2010 0 1 {name=l197 lab=VO}
C {devices/lab_pin.sym} 20 1980 0 1 {name=l198 lab=VDD}
T {as MTPN} -60 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1980 0 0 {name=MUPC W=16 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 1950 0 1 {name=l199 lab=NPC}
C {devices/lab_pin.sym} 300 1980 0 0 {name=l200 lab=IREF}
C {devices/lab_pin.sym} 340 2010 0 1 {name=l201 lab=NSPC}
C {devices/lab_pin.sym} 340 1980 0 1 {name=l202 lab=VSS}
T {one 20 uA unit into MPCD} 260 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1980 0 0 {name=MSPC W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 1950 0 1 {name=l203 lab=NSPC}
C {devices/lab_pin.sym} 620 1980 0 0 {name=l204 lab=FC}
C {devices/lab_pin.sym} 660 2010 0 1 {name=l205 lab=VSS}
C {devices/lab_pin.sym} 660 1980 0 1 {name=l206 lab=VSS}
T {source switch of MUPC} 580 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 960 1980 0 0 {name=RZ L=3.2 mult=1 model=res_high_po_0p69 spiceprefix=X}
C {devices/lab_pin.sym} 960 1950 0 0 {name=l210 lab=VO}
C {devices/lab_pin.sym} 960 2010 0 0 {name=l211 lab=VZ}
C {devices/lab_pin.sym} 940 1980 0 0 {name=l212 lab=VSS}
T {2 kohm, zero of CCO against the pole of DR2's track} 900 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 960 660 0 0 {name=RCASB L=9.2 mult=1 model=res_high_po_0p69 spiceprefix=X}
C {devices/lab_pin.sym} 960 630 0 0 {name=l207 lab=VCN}
C {devices/lab_pin.sym} 960 690 0 0 {name=l208 lab=NCAS}
C {devices/lab_pin.sym} 940 660 0 0 {name=l209 lab=VSS}
T {4.7 kohm, VCN leaves MN1 0.15 to 0.21 V} 920 710 0 0 0.2 0.2 {}
