v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -380 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -200 -360 0 0 {name=p3 lab=RFIN}
C {devices/opin.sym} -200 -340 0 0 {name=p4 lab=Y}
C {devices/ipin.sym} -200 -320 0 0 {name=p5 lab=VBCS}
C {devices/ipin.sym} -200 -300 0 0 {name=p6 lab=EN_B}
C {devices/ipin.sym} -200 -280 0 0 {name=p7 lab=FC}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M2 W=900 L=0.15 nf=450 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=Y}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=G2}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {nfet half, 6.1 mA at tt, 450 fingers of MR2's 2 um: Rg 0.47 ohm, gm*Rg 0.043 (0.056 at ff_cold)} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 320 0 0 0 {name=RL2 L=7.75 mult=1 model=res_high_po_5p73 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 320 30 0 0 {name=l6 lab=Y}
C {devices/lab_pin.sym} 300 0 0 0 {name=l7 lab=VSS}
T {520 ohm, carries I(M2) - I(M2P) and sets Y} 260 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=CIN2 W=30 L=27.5 MF=10 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l17 lab=G2}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l18 lab=RFIN}
T {16 pF, G2 sees 0.9 of RFIN} 1540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 220 0 0 {name=RB2 L=9.73 mult=1 model=res_high_po_0p69 spiceprefix=X}
C {devices/lab_pin.sym} 0 190 0 0 {name=l19 lab=VBCS}
C {devices/lab_pin.sym} 0 250 0 0 {name=l20 lab=G2}
C {devices/lab_pin.sym} -20 220 0 0 {name=l21 lab=VSS}
T {5 kohm, 85 ns with CIN2} -60 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 220 0 0 {name=MPD2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 190 0 1 {name=l22 lab=G2}
C {devices/lab_pin.sym} 300 220 0 0 {name=l23 lab=EN_B}
C {devices/lab_pin.sym} 340 250 0 1 {name=l24 lab=VSS}
C {devices/lab_pin.sym} 340 220 0 1 {name=l25 lab=VSS}
T {power-down pull-down} 260 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 220 0 0 {name=MFC2 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 190 0 1 {name=l26 lab=VBCS}
C {devices/lab_pin.sym} 620 220 0 0 {name=l27 lab=FC}
C {devices/lab_pin.sym} 660 250 0 1 {name=l28 lab=G2}
C {devices/lab_pin.sym} 660 220 0 1 {name=l29 lab=VSS}
T {fast charge, shorts RB2} 580 270 0 0 0.2 0.2 {}
C {devices/ipin.sym} -200 -260 0 0 {name=p8 lab=VBCP}
C {devices/ipin.sym} -200 -240 0 0 {name=p9 lab=EN}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=M2P W=700 L=0.15 nf=280 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 1 {name=l30 lab=VDD}
C {devices/lab_pin.sym} -20 440 0 0 {name=l31 lab=G2P}
C {devices/lab_pin.sym} 20 470 0 1 {name=l32 lab=Y}
C {devices/lab_pin.sym} 20 440 0 1 {name=l33 lab=VDD}
T {pfet half, 4.8 mA of M2 reused, 280 fingers of 2.5 um: Rg 0.95 ohm, gm*Rg 0.041} -60 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 440 0 0 {name=CIN2P W=30 L=27.5 MF=6 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 320 410 0 0 {name=l34 lab=G2P}
C {devices/lab_pin.sym} 320 470 0 0 {name=l35 lab=RFIN}
T {10 pF, bottom plate on RFIN} 260 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 640 440 0 0 {name=RBP L=9.73 mult=1 model=res_high_po_0p69 spiceprefix=X}
C {devices/lab_pin.sym} 640 410 0 0 {name=l36 lab=VBCP}
C {devices/lab_pin.sym} 640 470 0 0 {name=l37 lab=G2P}
C {devices/lab_pin.sym} 620 440 0 0 {name=l38 lab=VSS}
T {5 kohm, as RB2} 580 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 440 0 0 {name=MPU2P W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 410 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 940 440 0 0 {name=l40 lab=EN}
C {devices/lab_pin.sym} 980 470 0 1 {name=l41 lab=G2P}
C {devices/lab_pin.sym} 980 440 0 1 {name=l42 lab=VDD}
T {power-down pull-up} 900 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 440 0 0 {name=MFC2P W=8 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 410 0 1 {name=l47 lab=VBCP}
C {devices/lab_pin.sym} 1260 440 0 0 {name=l48 lab=FCB}
C {devices/lab_pin.sym} 1300 470 0 1 {name=l49 lab=G2P}
C {devices/lab_pin.sym} 1300 440 0 1 {name=l50 lab=VDD}
T {fast charge across RBP, pfet half} 1220 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 440 0 0 {name=MFC2PN W=8 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 410 0 1 {name=l51 lab=VBCP}
C {devices/lab_pin.sym} 1580 440 0 0 {name=l52 lab=FC}
C {devices/lab_pin.sym} 1620 470 0 1 {name=l53 lab=G2P}
C {devices/lab_pin.sym} 1620 440 0 1 {name=l54 lab=VSS}
T {nfet half: VBCP sits near mid-supply at every corner} 1540 490 0 0 0.2 0.2 {}
C {devices/ipin.sym} -200 -220 0 0 {name=p10 lab=FCB}
