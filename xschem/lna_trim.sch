v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -380 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -200 -360 0 0 {name=p3 lab=T3}
C {devices/iopin.sym} -200 -340 0 0 {name=p4 lab=T4}
C {devices/ipin.sym} -200 -320 0 0 {name=p5 lab=VNT}
C {devices/ipin.sym} -200 -300 0 0 {name=p6 lab=EN}
C {devices/ipin.sym} -200 -280 0 0 {name=p7 lab=TR0}
C {devices/ipin.sym} -200 -260 0 0 {name=p8 lab=TR1}
C {devices/ipin.sym} -200 -240 0 0 {name=p9 lab=TR2}
C {devices/ipin.sym} -200 -220 0 0 {name=p10 lab=TR3}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MS3B W=259.2 L=0.15 nf=54 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=T3}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=D3B}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {switch, a 4.8 um finger a unit} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=MU3B W=864 L=0.5 nf=54 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l5 lab=D3B}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=VNT}
C {devices/lab_pin.sym} 340 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 lab=VSS}
T {T3 base, 54 fingers of 16/0.5 as the IREF diode} 260 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=MS30 W=28.8 L=0.15 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l9 lab=T3}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 lab=TR0}
C {devices/lab_pin.sym} 660 30 0 1 {name=l11 lab=D30}
C {devices/lab_pin.sym} 660 0 0 1 {name=l12 lab=VSS}
T {bit 0 switch} 580 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=MU30 W=96 L=0.5 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l13 lab=D30}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 lab=VNT}
C {devices/lab_pin.sym} 980 30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 980 0 0 1 {name=l16 lab=VSS}
T {bit 0, 6 fingers} 900 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=MS31 W=57.6 L=0.15 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l17 lab=T3}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l18 lab=TR1}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l19 lab=D31}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l20 lab=VSS}
T {bit 1 switch} 1220 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MU31 W=192 L=0.5 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l21 lab=D31}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l22 lab=VNT}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l24 lab=VSS}
T {bit 1, 12 fingers} 1540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MS32 W=115.2 L=0.15 nf=24 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 1 {name=l25 lab=T3}
C {devices/lab_pin.sym} -20 220 0 0 {name=l26 lab=TR2}
C {devices/lab_pin.sym} 20 250 0 1 {name=l27 lab=D32}
C {devices/lab_pin.sym} 20 220 0 1 {name=l28 lab=VSS}
T {bit 2 switch} -60 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 220 0 0 {name=MU32 W=384 L=0.5 nf=24 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 190 0 1 {name=l29 lab=D32}
C {devices/lab_pin.sym} 300 220 0 0 {name=l30 lab=VNT}
C {devices/lab_pin.sym} 340 250 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 340 220 0 1 {name=l32 lab=VSS}
T {bit 2, 24 fingers} 260 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 220 0 0 {name=MS33 W=230.4 L=0.15 nf=48 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 190 0 1 {name=l33 lab=T3}
C {devices/lab_pin.sym} 620 220 0 0 {name=l34 lab=TR3}
C {devices/lab_pin.sym} 660 250 0 1 {name=l35 lab=D33}
C {devices/lab_pin.sym} 660 220 0 1 {name=l36 lab=VSS}
T {bit 3 switch} 580 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 220 0 0 {name=MU33 W=768 L=0.5 nf=48 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 190 0 1 {name=l37 lab=D33}
C {devices/lab_pin.sym} 940 220 0 0 {name=l38 lab=VNT}
C {devices/lab_pin.sym} 980 250 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 980 220 0 1 {name=l40 lab=VSS}
T {bit 3, 48 fingers, 144 in all at code 15} 900 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 220 0 0 {name=MS4B W=2.8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 190 0 1 {name=l41 lab=T4}
C {devices/lab_pin.sym} 1260 220 0 0 {name=l42 lab=EN}
C {devices/lab_pin.sym} 1300 250 0 1 {name=l43 lab=D4B}
C {devices/lab_pin.sym} 1300 220 0 1 {name=l44 lab=VSS}
T {T4 base switch} 1220 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 220 0 0 {name=MU4B W=8 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 190 0 1 {name=l45 lab=D4B}
C {devices/lab_pin.sym} 1580 220 0 0 {name=l46 lab=VNT}
C {devices/lab_pin.sym} 1620 250 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1620 220 0 1 {name=l48 lab=VSS}
T {T4 base, half a unit, keeps M4 biased at code 15} 1540 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=MS40 W=2.8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 1 {name=l49 lab=T4}
C {devices/lab_pin.sym} -20 440 0 0 {name=l50 lab=TRB0}
C {devices/lab_pin.sym} 20 470 0 1 {name=l51 lab=D40}
C {devices/lab_pin.sym} 20 440 0 1 {name=l52 lab=VSS}
T {bit 0 switch, on while TR0 is low} -60 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 440 0 0 {name=MU40 W=8 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 410 0 1 {name=l53 lab=D40}
C {devices/lab_pin.sym} 300 440 0 0 {name=l54 lab=VNT}
C {devices/lab_pin.sym} 340 470 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 340 440 0 1 {name=l56 lab=VSS}
T {bit 0, one 8/0.5 finger, half a unit} 260 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 440 0 0 {name=MS41 W=5.6 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 410 0 1 {name=l57 lab=T4}
C {devices/lab_pin.sym} 620 440 0 0 {name=l58 lab=TRB1}
C {devices/lab_pin.sym} 660 470 0 1 {name=l59 lab=D41}
C {devices/lab_pin.sym} 660 440 0 1 {name=l60 lab=VSS}
T {bit 1 switch} 580 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 440 0 0 {name=MU41 W=16 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 410 0 1 {name=l61 lab=D41}
C {devices/lab_pin.sym} 940 440 0 0 {name=l62 lab=VNT}
C {devices/lab_pin.sym} 980 470 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 980 440 0 1 {name=l64 lab=VSS}
T {bit 1, two 8/0.5 fingers} 900 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 440 0 0 {name=MS42 W=11.2 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 410 0 1 {name=l65 lab=T4}
C {devices/lab_pin.sym} 1260 440 0 0 {name=l66 lab=TRB2}
C {devices/lab_pin.sym} 1300 470 0 1 {name=l67 lab=D42}
C {devices/lab_pin.sym} 1300 440 0 1 {name=l68 lab=VSS}
T {bit 2 switch} 1220 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 440 0 0 {name=MU42 W=32 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 410 0 1 {name=l69 lab=D42}
C {devices/lab_pin.sym} 1580 440 0 0 {name=l70 lab=VNT}
C {devices/lab_pin.sym} 1620 470 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1620 440 0 1 {name=l72 lab=VSS}
T {bit 2, four fingers} 1540 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=MS43 W=22.4 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l73 lab=T4}
C {devices/lab_pin.sym} -20 660 0 0 {name=l74 lab=TRB3}
C {devices/lab_pin.sym} 20 690 0 1 {name=l75 lab=D43}
C {devices/lab_pin.sym} 20 660 0 1 {name=l76 lab=VSS}
T {bit 3 switch} -60 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 660 0 0 {name=MU43 W=64 L=0.5 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 630 0 1 {name=l77 lab=D43}
C {devices/lab_pin.sym} 300 660 0 0 {name=l78 lab=VNT}
C {devices/lab_pin.sym} 340 690 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 340 660 0 1 {name=l80 lab=VSS}
T {bit 3, eight fingers, T4 is 8 units at code 0} 260 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=MIN0 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 850 0 1 {name=l81 lab=TRB0}
C {devices/lab_pin.sym} -20 880 0 0 {name=l82 lab=TR0}
C {devices/lab_pin.sym} 20 910 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 20 880 0 1 {name=l84 lab=VSS}
T {complement of TR0 for the T4 bits} -60 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=MIP0 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l86 lab=TR0}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l87 lab=TRB0}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l88 lab=VDD}
T {as MIN0} -60 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 880 0 0 {name=MIN1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 850 0 1 {name=l89 lab=TRB1}
C {devices/lab_pin.sym} 300 880 0 0 {name=l90 lab=TR1}
C {devices/lab_pin.sym} 340 910 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 340 880 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 320 1100 0 0 {name=MIP1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 1070 0 1 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 300 1100 0 0 {name=l94 lab=TR1}
C {devices/lab_pin.sym} 340 1130 0 1 {name=l95 lab=TRB1}
C {devices/lab_pin.sym} 340 1100 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 640 880 0 0 {name=MIN2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 850 0 1 {name=l97 lab=TRB2}
C {devices/lab_pin.sym} 620 880 0 0 {name=l98 lab=TR2}
C {devices/lab_pin.sym} 660 910 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 660 880 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 640 1100 0 0 {name=MIP2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 1070 0 1 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 620 1100 0 0 {name=l102 lab=TR2}
C {devices/lab_pin.sym} 660 1130 0 1 {name=l103 lab=TRB2}
C {devices/lab_pin.sym} 660 1100 0 1 {name=l104 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 960 880 0 0 {name=MIN3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 850 0 1 {name=l105 lab=TRB3}
C {devices/lab_pin.sym} 940 880 0 0 {name=l106 lab=TR3}
C {devices/lab_pin.sym} 980 910 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 980 880 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 960 1100 0 0 {name=MIP3 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1070 0 1 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 940 1100 0 0 {name=l110 lab=TR3}
C {devices/lab_pin.sym} 980 1130 0 1 {name=l111 lab=TRB3}
C {devices/lab_pin.sym} 980 1100 0 1 {name=l112 lab=VDD}
