v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -400 0 0 {name=p1 lab=VSS}
C {devices/iopin.sym} -200 -380 0 0 {name=p2 lab=T3}
C {devices/iopin.sym} -200 -360 0 0 {name=p3 lab=T4}
C {devices/ipin.sym} -200 -340 0 0 {name=p4 lab=VNT}
C {devices/ipin.sym} -200 -320 0 0 {name=p5 lab=EN}
C {devices/ipin.sym} -200 -300 0 0 {name=p6 lab=TR0}
C {devices/ipin.sym} -200 -280 0 0 {name=p7 lab=TR1}
C {devices/ipin.sym} -200 -260 0 0 {name=p8 lab=TR2}
C {devices/ipin.sym} -200 -240 0 0 {name=p9 lab=TR3}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MS3B W=172.8 L=0.15 nf=36 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=T3}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=D3B}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {switch, 4.8 um fingers, 15 mV drop at code 15} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=MU3B W=576 L=0.5 nf=36 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l5 lab=D3B}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=VNT}
C {devices/lab_pin.sym} 340 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 lab=VSS}
T {T3 base, 36 fingers of 16/0.5, 0.72 mA, VDSAT under 0.1 V at ff_hot} 260 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=MS30 W=43.2 L=0.15 nf=9 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l9 lab=T3}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 lab=TR0}
C {devices/lab_pin.sym} 660 30 0 1 {name=l11 lab=D30}
C {devices/lab_pin.sym} 660 0 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=MU30 W=144 L=0.5 nf=9 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l13 lab=D30}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 lab=VNT}
C {devices/lab_pin.sym} 980 30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 980 0 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=MS31 W=86.4 L=0.15 nf=18 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l17 lab=T3}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l18 lab=TR1}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l19 lab=D31}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MU31 W=288 L=0.5 nf=18 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l21 lab=D31}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l22 lab=VNT}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MS32 W=172.8 L=0.15 nf=36 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 1 {name=l25 lab=T3}
C {devices/lab_pin.sym} -20 220 0 0 {name=l26 lab=TR2}
C {devices/lab_pin.sym} 20 250 0 1 {name=l27 lab=D32}
C {devices/lab_pin.sym} 20 220 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 220 0 0 {name=MU32 W=576 L=0.5 nf=36 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 190 0 1 {name=l29 lab=D32}
C {devices/lab_pin.sym} 300 220 0 0 {name=l30 lab=VNT}
C {devices/lab_pin.sym} 340 250 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 340 220 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 220 0 0 {name=MS33 W=345.6 L=0.15 nf=72 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 190 0 1 {name=l33 lab=T3}
C {devices/lab_pin.sym} 620 220 0 0 {name=l34 lab=TR3}
C {devices/lab_pin.sym} 660 250 0 1 {name=l35 lab=D33}
C {devices/lab_pin.sym} 660 220 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 220 0 0 {name=MU33 W=1152 L=0.5 nf=72 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 190 0 1 {name=l37 lab=D33}
C {devices/lab_pin.sym} 940 220 0 0 {name=l38 lab=VNT}
C {devices/lab_pin.sym} 980 250 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 980 220 0 1 {name=l40 lab=VSS}
T {bit 3, 72 fingers} 900 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 220 0 0 {name=MS4B W=28 L=0.15 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 190 0 1 {name=l41 lab=T4}
C {devices/lab_pin.sym} 1260 220 0 0 {name=l42 lab=EN}
C {devices/lab_pin.sym} 1300 250 0 1 {name=l43 lab=D4B}
C {devices/lab_pin.sym} 1300 220 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 220 0 0 {name=MU4B W=80 L=0.5 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 190 0 1 {name=l45 lab=D4B}
C {devices/lab_pin.sym} 1580 220 0 0 {name=l46 lab=VNT}
C {devices/lab_pin.sym} 1620 250 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1620 220 0 1 {name=l48 lab=VSS}
T {T4 base, 5 fingers} 1540 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=MS40 W=5.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 1 {name=l49 lab=T4}
C {devices/lab_pin.sym} -20 440 0 0 {name=l50 lab=TR0}
C {devices/lab_pin.sym} 20 470 0 1 {name=l51 lab=D40}
C {devices/lab_pin.sym} 20 440 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 440 0 0 {name=MU40 W=16 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 410 0 1 {name=l53 lab=D40}
C {devices/lab_pin.sym} 300 440 0 0 {name=l54 lab=VNT}
C {devices/lab_pin.sym} 340 470 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 340 440 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 440 0 0 {name=MS41 W=11.2 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 410 0 1 {name=l57 lab=T4}
C {devices/lab_pin.sym} 620 440 0 0 {name=l58 lab=TR1}
C {devices/lab_pin.sym} 660 470 0 1 {name=l59 lab=D41}
C {devices/lab_pin.sym} 660 440 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 440 0 0 {name=MU41 W=32 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 410 0 1 {name=l61 lab=D41}
C {devices/lab_pin.sym} 940 440 0 0 {name=l62 lab=VNT}
C {devices/lab_pin.sym} 980 470 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 980 440 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1280 440 0 0 {name=MS42 W=22.4 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 410 0 1 {name=l65 lab=T4}
C {devices/lab_pin.sym} 1260 440 0 0 {name=l66 lab=TR2}
C {devices/lab_pin.sym} 1300 470 0 1 {name=l67 lab=D42}
C {devices/lab_pin.sym} 1300 440 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 440 0 0 {name=MU42 W=64 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 410 0 1 {name=l69 lab=D42}
C {devices/lab_pin.sym} 1580 440 0 0 {name=l70 lab=VNT}
C {devices/lab_pin.sym} 1620 470 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1620 440 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=MS43 W=44.8 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l73 lab=T4}
C {devices/lab_pin.sym} -20 660 0 0 {name=l74 lab=TR3}
C {devices/lab_pin.sym} 20 690 0 1 {name=l75 lab=D43}
C {devices/lab_pin.sym} 20 660 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 660 0 0 {name=MU43 W=128 L=0.5 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 630 0 1 {name=l77 lab=D43}
C {devices/lab_pin.sym} 300 660 0 0 {name=l78 lab=VNT}
C {devices/lab_pin.sym} 340 690 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 340 660 0 1 {name=l80 lab=VSS}
T {bit 3, 8 fingers} 260 710 0 0 0.2 0.2 {}
T {bit 0 switch, as the base} 580 50 0 0 0.2 0.2 {}
T {bit 0, 9 fingers of 20 uA, 16 um as the IREF diode} 900 50 0 0 0.2 0.2 {}
T {bit 1 switch} 1220 50 0 0 0.2 0.2 {}
T {bit 1, 18 fingers} 1540 50 0 0 0.2 0.2 {}
T {bit 2 switch} -60 270 0 0 0.2 0.2 {}
T {bit 2, 36 fingers} 260 270 0 0 0.2 0.2 {}
T {bit 3 switch} 580 270 0 0 0.2 0.2 {}
T {T4 base switch} 1220 270 0 0 0.2 0.2 {}
T {bit 0 switch} -60 490 0 0 0.2 0.2 {}
T {bit 0, one finger} 260 490 0 0 0.2 0.2 {}
T {bit 1 switch} 580 490 0 0 0.2 0.2 {}
T {bit 1, 2 fingers} 900 490 0 0 0.2 0.2 {}
T {bit 2 switch} 1220 490 0 0 0.2 0.2 {}
T {bit 2, 4 fingers} 1540 490 0 0 0.2 0.2 {}
T {bit 3 switch} -60 710 0 0 0.2 0.2 {}
