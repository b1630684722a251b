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
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN0 W=6 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=IREF}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IREF}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {IREF diode, gate line of the tail units, 6.7 uA per um as the tail units} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=MN1 W=6 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l5 lab=DN1}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=IREF}
C {devices/lab_pin.sym} 340 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 lab=VSS}
T {40 uA into the pfet diode} 260 50 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MP2 W=16.5 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l22 lab=VP}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l23 lab=VBCS}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l24 lab=VDD}
T {41 uA, M2 current over 140 after its drain bias} 1540 50 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/res_high_po.sym} 960 220 0 0 {name=RCAS W=0.69 L=19.5 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 960 190 0 0 {name=l37 lab=ICAS}
C {devices/lab_pin.sym} 960 250 0 0 {name=l38 lab=NCAS}
C {devices/lab_pin.sym} 940 220 0 0 {name=l39 lab=VSS}
T {9.5 kohm, VCAS near 1.15 V at every corner} 900 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 220 0 0 {name=MNC W=6 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 190 0 1 {name=l40 lab=NCAS}
C {devices/lab_pin.sym} 1260 220 0 0 {name=l41 lab=NCAS}
C {devices/lab_pin.sym} 1300 250 0 1 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 1300 220 0 1 {name=l43 lab=VSS}
T {as the IREF diode} 1220 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 220 0 0 {name=CCAS W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 190 0 0 {name=l44 lab=ICAS}
C {devices/lab_pin.sym} 1600 250 0 0 {name=l45 lab=VSS}
T {1.8 pF, settles in 20 ns} 1540 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=MPDC W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 1 {name=l46 lab=ICAS}
C {devices/lab_pin.sym} -20 440 0 0 {name=l47 lab=EN_B}
C {devices/lab_pin.sym} 20 470 0 1 {name=l48 lab=VSS}
C {devices/lab_pin.sym} 20 440 0 1 {name=l49 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 440 0 0 {name=MPDN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 410 0 1 {name=l50 lab=IREF}
C {devices/lab_pin.sym} 300 440 0 0 {name=l51 lab=EN_B}
C {devices/lab_pin.sym} 340 470 0 1 {name=l52 lab=VSS}
C {devices/lab_pin.sym} 340 440 0 1 {name=l53 lab=VSS}
T {power-down pull-downs} 260 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 440 0 0 {name=MPDP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 410 0 1 {name=l54 lab=VDD}
C {devices/lab_pin.sym} 620 440 0 0 {name=l55 lab=EN}
C {devices/lab_pin.sym} 660 470 0 1 {name=l56 lab=VP}
C {devices/lab_pin.sym} 660 440 0 1 {name=l57 lab=VDD}
T {power-down pull-up} 580 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 440 0 0 {name=MPDG W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 410 0 1 {name=l58 lab=VBCG}
C {devices/lab_pin.sym} 940 440 0 0 {name=l59 lab=EN_B}
C {devices/lab_pin.sym} 980 470 0 1 {name=l60 lab=VSS}
C {devices/lab_pin.sym} 980 440 0 1 {name=l61 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1280 440 0 0 {name=MPDS W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 410 0 1 {name=l62 lab=VBCS}
C {devices/lab_pin.sym} 1260 440 0 0 {name=l63 lab=EN_B}
C {devices/lab_pin.sym} 1300 470 0 1 {name=l64 lab=VSS}
C {devices/lab_pin.sym} 1300 440 0 1 {name=l65 lab=VSS}
