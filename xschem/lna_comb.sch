v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -380 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -360 0 0 {name=p3 lab=X}
C {devices/ipin.sym} -200 -340 0 0 {name=p4 lab=Y}
C {devices/opin.sym} -200 -320 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} -200 -300 0 0 {name=p6 lab=OUTN}
C {devices/iopin.sym} -200 -280 0 0 {name=p7 lab=T3}
C {devices/iopin.sym} -200 -260 0 0 {name=p8 lab=T4}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M3 W=300 L=0.15 nf=200 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=OUTN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=G3}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=S3}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {200 fingers of 1.5 um: Rg 0.8 ohm, gm*Rg 0.027 (0.037 at ff_cold)} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=M4 W=16 L=0.15 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l5 lab=OUTP}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=G4}
C {devices/lab_pin.sym} 340 30 0 1 {name=l7 lab=S4}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 lab=VSS}
T {16 fingers of 1 um: Rg 6.7 ohm, gm*Rg 0.021} 260 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 0 0 0 {name=CC3 W=30 L=25 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l9 lab=G3}
C {devices/lab_pin.sym} 640 30 0 0 {name=l10 lab=X}
T {3 pF gate coupling, gate biased apart} 580 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 0 0 0 {name=CC4 W=30 L=25 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l11 lab=G4}
C {devices/lab_pin.sym} 960 30 0 0 {name=l12 lab=Y}
T {3 pF gate coupling} 900 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1280 0 0 0 {name=RG3 L=20.6 mult=1 model=res_high_po_0p69 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l14 lab=G3}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l15 lab=VSS}
T {10 kohm, gate at VDD for tail headroom} 1220 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1600 0 0 0 {name=RG4 L=20.6 mult=1 model=res_high_po_0p69 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l16 lab=VDD}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l17 lab=G4}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=VSS}
T {10 kohm} 1540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 220 0 0 {name=RS3A L=4.11 mult=1 model=res_high_po_5p73 spiceprefix=X}
C {devices/lab_pin.sym} 0 190 0 0 {name=l19 lab=S3}
C {devices/lab_pin.sym} 0 250 0 0 {name=l20 lab=T3}
C {devices/lab_pin.sym} -20 220 0 0 {name=l21 lab=VSS}
T {two in parallel, RS3 150 ohm} -60 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 320 220 0 0 {name=RS3B L=4.11 mult=1 model=res_high_po_5p73 spiceprefix=X}
C {devices/lab_pin.sym} 320 190 0 0 {name=l22 lab=S3}
C {devices/lab_pin.sym} 320 250 0 0 {name=l23 lab=T3}
C {devices/lab_pin.sym} 300 220 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 640 220 0 0 {name=RS4 L=14.36 mult=1 model=res_high_po_5p73 spiceprefix=X}
C {devices/lab_pin.sym} 640 190 0 0 {name=l25 lab=S4}
C {devices/lab_pin.sym} 640 250 0 0 {name=l26 lab=T4}
C {devices/lab_pin.sym} 620 220 0 0 {name=l27 lab=VSS}
T {RS4 870 ohm, with RL1 520 ohm GX' as before, GY' near 5.7 GX' with the output conductance at Y} 580 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 220 0 0 {name=CX2 W=30 L=30 MF=22 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 960 190 0 0 {name=l28 lab=S3}
C {devices/lab_pin.sym} 960 250 0 0 {name=l29 lab=Y}
T {40 pF, 13 ohm at 0.3 GHz, well under 1/gm3} 900 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 220 0 0 {name=CX1 W=30 L=33 MF=3 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 190 0 0 {name=l30 lab=S4}
C {devices/lab_pin.sym} 1280 250 0 0 {name=l31 lab=X}
T {6 pF, 88 ohm at 0.3 GHz, under RS4/5} 1220 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 220 0 0 {name=CT3 W=30 L=30 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 190 0 0 {name=l32 lab=T3}
C {devices/lab_pin.sym} 1600 250 0 0 {name=l33 lab=VSS}
T {14.5 pF tail bypass} 1540 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 440 0 0 {name=CT4 W=30 L=33 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 410 0 0 {name=l34 lab=T4}
C {devices/lab_pin.sym} 0 470 0 0 {name=l35 lab=VSS}
T {4 pF tail bypass} -60 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 320 440 0 0 {name=RD3A L=1.49 mult=1 model=res_high_po_5p73 spiceprefix=X}
C {devices/lab_pin.sym} 320 410 0 0 {name=l36 lab=VDD}
C {devices/lab_pin.sym} 320 470 0 0 {name=l37 lab=OUTN}
C {devices/lab_pin.sym} 300 440 0 0 {name=l38 lab=VSS}
T {four 1.49 um strips in parallel, RD 39 ohm, heads 38% of it} 260 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 640 440 0 0 {name=RD3B L=1.49 mult=1 model=res_high_po_5p73 spiceprefix=X}
C {devices/lab_pin.sym} 640 410 0 0 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 640 470 0 0 {name=l40 lab=OUTN}
C {devices/lab_pin.sym} 620 440 0 0 {name=l41 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 960 440 0 0 {name=RD3C L=1.49 mult=1 model=res_high_po_5p73 spiceprefix=X}
C {devices/lab_pin.sym} 960 410 0 0 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 960 470 0 0 {name=l43 lab=OUTN}
C {devices/lab_pin.sym} 940 440 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 1280 440 0 0 {name=RD4A L=1.49 mult=1 model=res_high_po_5p73 spiceprefix=X}
C {devices/lab_pin.sym} 1280 410 0 0 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 1280 470 0 0 {name=l46 lab=OUTP}
C {devices/lab_pin.sym} 1260 440 0 0 {name=l47 lab=VSS}
T {four 1.49 um strips in parallel, RD 39 ohm, heads 38% of it} 1220 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1600 440 0 0 {name=RD4B L=1.49 mult=1 model=res_high_po_5p73 spiceprefix=X}
C {devices/lab_pin.sym} 1600 410 0 0 {name=l48 lab=VDD}
C {devices/lab_pin.sym} 1600 470 0 0 {name=l49 lab=OUTP}
C {devices/lab_pin.sym} 1580 440 0 0 {name=l50 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 660 0 0 {name=RD4C L=1.49 mult=1 model=res_high_po_5p73 spiceprefix=X}
C {devices/lab_pin.sym} 0 630 0 0 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 0 690 0 0 {name=l52 lab=OUTP}
C {devices/lab_pin.sym} -20 660 0 0 {name=l53 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 320 660 0 0 {name=RD3D L=1.49 mult=1 model=res_high_po_5p73 spiceprefix=X}
C {devices/lab_pin.sym} 320 630 0 0 {name=l54 lab=VDD}
C {devices/lab_pin.sym} 320 690 0 0 {name=l55 lab=OUTN}
C {devices/lab_pin.sym} 300 660 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 640 660 0 0 {name=RD4D L=1.49 mult=1 model=res_high_po_5p73 spiceprefix=X}
C {devices/lab_pin.sym} 640 630 0 0 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 640 690 0 0 {name=l58 lab=OUTP}
C {devices/lab_pin.sym} 620 660 0 0 {name=l59 lab=VSS}
