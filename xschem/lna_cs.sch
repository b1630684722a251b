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
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M2 W=1400 L=0.15 nf=140 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=Y}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=G2}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {6.4 mA, gm2 100 mS, gm2 Rs near 5} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 320 0 0 0 {name=RL2A L=6.42 mult=1 model=res_high_po_5p73 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 320 30 0 0 {name=l6 lab=Y}
C {devices/lab_pin.sym} 300 0 0 0 {name=l7 lab=VSS}
T {four in parallel, 107 ohm, 0.28 mA per um} 260 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 640 0 0 0 {name=RL2B L=6.42 mult=1 model=res_high_po_5p73 spiceprefix=X}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l8 lab=VDD}
C {devices/lab_pin.sym} 640 30 0 0 {name=l9 lab=Y}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 960 0 0 0 {name=RL2C L=6.42 mult=1 model=res_high_po_5p73 spiceprefix=X}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 960 30 0 0 {name=l12 lab=Y}
C {devices/lab_pin.sym} 940 0 0 0 {name=l13 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 1280 0 0 0 {name=RL2D L=6.42 mult=1 model=res_high_po_5p73 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l15 lab=Y}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=CIN2 W=30 L=27.5 MF=6 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l17 lab=G2}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l18 lab=RFIN}
T {10 pF, three times the gate capacitance with its Miller part} 1540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 220 0 0 {name=RB2 L=9.73 mult=1 model=res_high_po_0p69 spiceprefix=X}
C {devices/lab_pin.sym} 0 190 0 0 {name=l19 lab=VBCS}
C {devices/lab_pin.sym} 0 250 0 0 {name=l20 lab=G2}
C {devices/lab_pin.sym} -20 220 0 0 {name=l21 lab=VSS}
T {5 kohm, 50 ns with CIN2} -60 270 0 0 0.2 0.2 {}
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
