v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -380 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -200 -360 0 0 {name=p3 lab=RFIN}
C {devices/opin.sym} -200 -340 0 0 {name=p4 lab=X}
C {devices/ipin.sym} -200 -320 0 0 {name=p5 lab=VBCG}
C {devices/ipin.sym} -200 -300 0 0 {name=p6 lab=VCAS}
C {devices/ipin.sym} -200 -280 0 0 {name=p7 lab=EN_B}
C {devices/ipin.sym} -200 -260 0 0 {name=p8 lab=FC}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=140 L=0.15 nf=80 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=D1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=G1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=RFIN}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {CG device, 80 fingers of 1.75 um: Rg 2.3 ohm, gm*Rg 0.048 (about 0.06 at ff_cold)} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=MC1 W=70 L=0.15 nf=7 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l5 lab=X}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=VCAS}
C {devices/lab_pin.sym} 340 30 0 1 {name=l7 lab=D1}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 lab=VSS}
T {cascode, holds the M1 drain off the supply} 260 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 640 0 0 0 {name=RL1 L=8.09 mult=1 model=res_high_po_5p73 spiceprefix=X}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 640 30 0 0 {name=l10 lab=X}
C {devices/lab_pin.sym} 620 0 0 0 {name=l11 lab=VSS}
T {520 ohm, the same drop at M1's higher current, GX for cancellation with RS4} 580 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 960 0 0 0 {name=RF1 L=9.73 mult=1 model=res_high_po_0p69 spiceprefix=X}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l12 lab=VBCG}
C {devices/lab_pin.sym} 960 30 0 0 {name=l13 lab=G1}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 lab=VSS}
T {5 kohm gate filter, 50 ns with CG1} 900 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 0 0 0 {name=CG1 W=30 L=27.5 MF=6 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l15 lab=G1}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l16 lab=VSS}
T {10 pF, 25 ohm at 0.65 GHz, gate AC ground} 1220 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MPD1 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l17 lab=G1}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=EN_B}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l20 lab=VSS}
T {power-down pull-down} 1540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MFC1 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 1 {name=l21 lab=VBCG}
C {devices/lab_pin.sym} -20 220 0 0 {name=l22 lab=FC}
C {devices/lab_pin.sym} 20 250 0 1 {name=l23 lab=G1}
C {devices/lab_pin.sym} 20 220 0 1 {name=l24 lab=VSS}
T {fast charge, shorts RF1} -60 270 0 0 0.2 0.2 {}
