v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -380 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -200 -360 0 0 {name=p3 lab=IREF}
C {devices/iopin.sym} -200 -350 0 0 {name=p7 lab=ICAS}
C {devices/ipin.sym} -200 -340 0 0 {name=p4 lab=EN}
C {devices/ipin.sym} -200 -320 0 0 {name=p5 lab=EN_B}
C {devices/opin.sym} -200 -300 0 0 {name=p6 lab=FC_DONE}
T {CORE} -200 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 W=20 L=2 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=N1N}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=VBN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {unit diode, 10 uA at tt, wide enough
to sit near threshold as the gain devices do} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=MN2 W=80 L=2 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l5 lab=N2N}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=VBN}
C {devices/lab_pin.sym} 340 30 0 1 {name=l7 lab=VS}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 lab=VSS}
T {four units of MN1, K = 4, under MN2C} 280 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 640 0 0 0 {name=R1 L=22 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {devices/lab_pin.sym} 640 -30 0 1 {name=l9 lab=VS}
C {devices/lab_pin.sym} 640 30 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 620 0 0 0 {name=l11 lab=VSS}
T {5.2 kohm sets 10 uA at tt} 600 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=MP1 W=16 L=0.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l12 lab=VDD}
C {devices/lab_pin.sym} 940 0 0 0 {name=l13 lab=VBP}
C {devices/lab_pin.sym} 980 30 0 1 {name=l14 lab=N1}
C {devices/lab_pin.sym} 980 0 0 1 {name=l15 lab=VDD}
T {L 0.5 keeps Vsg near 1.05
V} 920 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=MP1C W=16 L=0.25 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l16 lab=N1}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l17 lab=VBPC}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l18 lab=VBP}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l19 lab=VDD}
T {cascode, short L for
headroom} 1240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MP2 W=16 L=0.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l20 lab=VDD}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l21 lab=VBP}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l22 lab=N2}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l23 lab=VDD}
T {same as MP1} 1560 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 0 0 0 {name=MP2C W=16 L=0.25 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 -30 0 1 {name=l24 lab=N2}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l25 lab=VBPC}
C {devices/lab_pin.sym} 1940 30 0 1 {name=l26 lab=VBN}
C {devices/lab_pin.sym} 1940 0 0 1 {name=l27 lab=VDD}
T {same as MP1C} 1880 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 0 0 0 {name=MN1C W=20 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 -30 0 1 {name=l203 lab=VBN}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l204 lab=VBNC}
C {devices/lab_pin.sym} 2260 30 0 1 {name=l205 lab=N1N}
C {devices/lab_pin.sym} 2260 0 0 1 {name=l206 lab=VSS}
T {cascode on VBNC, so MN1 sits
at MN2's VDS} 2200 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2560 0 0 0 {name=MN2C W=80 L=0.5 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 -30 0 1 {name=l207 lab=VBP}
C {devices/lab_pin.sym} 2540 0 0 0 {name=l208 lab=VBNC}
C {devices/lab_pin.sym} 2580 30 0 1 {name=l209 lab=N2N}
C {devices/lab_pin.sym} 2580 0 0 1 {name=l210 lab=VSS}
T {four of MN1C, MN2's drain no
longer follows VDD} 2520 50 0 0 0.2 0.2 {}
T {CASCODE BIAS AND OUTPUT} -200 190 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN3 W=10 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l28 lab=VBPC}
C {devices/lab_pin.sym} -20 300 0 0 {name=l29 lab=VBN}
C {devices/lab_pin.sym} 20 330 0 1 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 20 300 0 1 {name=l31 lab=VSS}
T {half of MN1, 5 uA} -40 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 300 0 0 {name=MP3 W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 270 0 1 {name=l32 lab=VDD}
C {devices/lab_pin.sym} 300 300 0 0 {name=l33 lab=VBPC}
C {devices/lab_pin.sym} 340 330 0 1 {name=l34 lab=VBPC}
C {devices/lab_pin.sym} 340 300 0 1 {name=l35 lab=VDD}
T {weak diode, 0.2 V above
MP1 Vsg, so MP1 keeps 0.15
V or more of Vsd} 280 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 300 0 0 {name=MP4 W=51.2 L=0.5 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 270 0 1 {name=l36 lab=VDD}
C {devices/lab_pin.sym} 620 300 0 0 {name=l37 lab=VBP}
C {devices/lab_pin.sym} 660 330 0 1 {name=l38 lab=N4}
C {devices/lab_pin.sym} 660 300 0 1 {name=l39 lab=VDD}
T {3.2 times MP1, 32 uA at tt,
with MPCI's 8.5 uA makes IREF} 600 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 300 0 0 {name=MP4C W=51.2 L=0.25 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 270 0 1 {name=l40 lab=N4}
C {devices/lab_pin.sym} 940 300 0 0 {name=l41 lab=VBPC}
C {devices/lab_pin.sym} 980 330 0 1 {name=l42 lab=IREF}
C {devices/lab_pin.sym} 980 300 0 1 {name=l43 lab=VDD}
T {as MP4} 920 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 300 0 0 {name=MP16 W=51.2 L=0.5 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 270 0 1 {name=l160 lab=VDD}
C {devices/lab_pin.sym} 1260 300 0 0 {name=l161 lab=VBP}
C {devices/lab_pin.sym} 1300 330 0 1 {name=l162 lab=N16}
C {devices/lab_pin.sym} 1300 300 0 1 {name=l163 lab=VDD}
T {as MP4, with MPCC for the
cascode gate line} 1240 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=MP16C W=51.2 L=0.25 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l164 lab=N16}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l165 lab=VBPC}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l166 lab=ICAS}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l167 lab=VDD}
T {as MP4C} 1560 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 300 0 0 {name=MPNC W=1 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 270 0 1 {name=l211 lab=VDD}
C {devices/lab_pin.sym} 1900 300 0 0 {name=l212 lab=EN_B}
C {devices/lab_pin.sym} 1940 330 0 1 {name=l213 lab=VBNC}
C {devices/lab_pin.sym} 1940 300 0 1 {name=l214 lab=VDD}
T {on while EN is high, 6 to 18 uA,
so VBNC is up before the core} 1880 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 300 0 0 {name=MNNC W=0.6 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 270 0 1 {name=l215 lab=VBNC}
C {devices/lab_pin.sym} 2220 300 0 0 {name=l216 lab=VBNC}
C {devices/lab_pin.sym} 2260 330 0 1 {name=l217 lab=VSS}
C {devices/lab_pin.sym} 2260 300 0 1 {name=l218 lab=VSS}
T {diode: MN1 and MN2 keep 0.21 V
at ss, -40 C and 1.62 V, MN2C
0.19 V} 2200 350 0 0 0.2 0.2 {}
T {POWER DOWN} -200 490 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MP5 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l44 lab=VDD}
C {devices/lab_pin.sym} -20 600 0 0 {name=l45 lab=EN}
C {devices/lab_pin.sym} 20 630 0 1 {name=l46 lab=VBP}
C {devices/lab_pin.sym} 20 600 0 1 {name=l47 lab=VDD}
T {minimum, VBP to VDD in PD} -40 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 600 0 0 {name=MP6 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 570 0 1 {name=l48 lab=VDD}
C {devices/lab_pin.sym} 300 600 0 0 {name=l49 lab=EN}
C {devices/lab_pin.sym} 340 630 0 1 {name=l50 lab=VBPC}
C {devices/lab_pin.sym} 340 600 0 1 {name=l51 lab=VDD}
T {minimum, VBPC to VDD in PD} 280 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 600 0 0 {name=MN4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 570 0 1 {name=l52 lab=VBN}
C {devices/lab_pin.sym} 620 600 0 0 {name=l53 lab=EN_B}
C {devices/lab_pin.sym} 660 630 0 1 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 660 600 0 1 {name=l55 lab=VSS}
T {minimum, VBN to VSS in PD} 600 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 600 0 0 {name=MN4C W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 570 0 1 {name=l219 lab=VBNC}
C {devices/lab_pin.sym} 940 600 0 0 {name=l220 lab=EN_B}
C {devices/lab_pin.sym} 980 630 0 1 {name=l221 lab=VSS}
C {devices/lab_pin.sym} 980 600 0 1 {name=l222 lab=VSS}
T {minimum, VBNC to VSS in PD} 920 650 0 0 0.2 0.2 {}
T {SENSE AND START-UP} -200 790 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MN5 W=10 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=l56 lab=X}
C {devices/lab_pin.sym} -20 900 0 0 {name=l57 lab=VBN}
C {devices/lab_pin.sym} 20 930 0 1 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 20 900 0 1 {name=l59 lab=VSS}
T {half of MN1, 5 uA} -40 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 900 0 0 {name=MP7 W=0.42 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 870 0 1 {name=l60 lab=VDD}
C {devices/lab_pin.sym} 300 900 0 0 {name=l61 lab=EN_B}
C {devices/lab_pin.sym} 340 930 0 1 {name=l62 lab=X}
C {devices/lab_pin.sym} 340 900 0 1 {name=l63 lab=VDD}
T {threshold, 0.6 to 1.9 uA,
so VALID rises at 20 to
40% of the core current} 280 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 900 0 0 {name=MP8 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 870 0 1 {name=l64 lab=VDD}
C {devices/lab_pin.sym} 620 900 0 0 {name=l65 lab=EN}
C {devices/lab_pin.sym} 660 930 0 1 {name=l66 lab=X}
C {devices/lab_pin.sym} 660 900 0 1 {name=l67 lab=VDD}
T {holds X high in power-down} 600 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 900 0 0 {name=MN6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 870 0 1 {name=l68 lab=VBP}
C {devices/lab_pin.sym} 940 900 0 0 {name=l69 lab=EN}
C {devices/lab_pin.sym} 980 930 0 1 {name=l70 lab=S1}
C {devices/lab_pin.sym} 980 900 0 1 {name=l71 lab=VSS}
T {enable on the drain side
so X sees no kick at EN} 920 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 900 0 0 {name=MN7 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 870 0 1 {name=l72 lab=S1}
C {devices/lab_pin.sym} 1260 900 0 0 {name=l73 lab=X}
C {devices/lab_pin.sym} 1300 930 0 1 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 1300 900 0 1 {name=l75 lab=VSS}
T {injects into VBP, L 2
limits the IREF kick} 1240 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=MN8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 870 0 1 {name=l76 lab=VBPC}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l77 lab=EN}
C {devices/lab_pin.sym} 1620 930 0 1 {name=l78 lab=S2}
C {devices/lab_pin.sym} 1620 900 0 1 {name=l79 lab=VSS}
T {as MN6} 1560 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 900 0 0 {name=MN9 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 870 0 1 {name=l80 lab=S2}
C {devices/lab_pin.sym} 1900 900 0 0 {name=l81 lab=X}
C {devices/lab_pin.sym} 1940 930 0 1 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 1940 900 0 1 {name=l83 lab=VSS}
T {opens the cascodes, L 2 as
MN7} 1880 950 0 0 0.2 0.2 {}
T {BIAS VALID} -200 1090 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MN10 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l84 lab=VALID}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l85 lab=X}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l87 lab=VSS}
T {L 0.5 limits crowbar
current} -40 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 1200 0 0 {name=MP9 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 1170 0 1 {name=l88 lab=VDD}
C {devices/lab_pin.sym} 300 1200 0 0 {name=l89 lab=X}
C {devices/lab_pin.sym} 340 1230 0 1 {name=l90 lab=VALID}
C {devices/lab_pin.sym} 340 1200 0 1 {name=l91 lab=VDD}
T {L 0.5 limits crowbar
current} 280 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1200 0 0 {name=MN11 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 1170 0 1 {name=l92 lab=VALID_B}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l93 lab=VALID}
C {devices/lab_pin.sym} 660 1230 0 1 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 660 1200 0 1 {name=l95 lab=VSS}
T {minimum} 600 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1200 0 0 {name=MP10 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1170 0 1 {name=l96 lab=VDD}
C {devices/lab_pin.sym} 940 1200 0 0 {name=l97 lab=VALID}
C {devices/lab_pin.sym} 980 1230 0 1 {name=l98 lab=VALID_B}
C {devices/lab_pin.sym} 980 1200 0 1 {name=l99 lab=VDD}
T {minimum} 920 1250 0 0 0.2 0.2 {}
T {ONE-SHOT} -200 1390 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MP11 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l100 lab=VDD}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l101 lab=VALID_B}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l102 lab=CHG}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l103 lab=VDD}
T {a few kohm against 181
kohm} -40 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 320 1500 0 0 {name=R2 L=63 mult=1 model=res_high_po_0p69 spiceprefix=X}
C {devices/lab_pin.sym} 320 1470 0 1 {name=l104 lab=CHG}
C {devices/lab_pin.sym} 320 1530 0 1 {name=l105 lab=R2}
C {devices/lab_pin.sym} 300 1500 0 0 {name=l106 lab=VSS}
T {six of 30 kohm, 181 kohm} 280 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 640 1500 0 0 {name=R3 L=63 mult=1 model=res_high_po_0p69 spiceprefix=X}
C {devices/lab_pin.sym} 640 1470 0 1 {name=l107 lab=R2}
C {devices/lab_pin.sym} 640 1530 0 1 {name=l108 lab=R3}
C {devices/lab_pin.sym} 620 1500 0 0 {name=l109 lab=VSS}
T {30 kohm} 600 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 960 1500 0 0 {name=R4 L=63 mult=1 model=res_high_po_0p69 spiceprefix=X}
C {devices/lab_pin.sym} 960 1470 0 1 {name=l110 lab=R3}
C {devices/lab_pin.sym} 960 1530 0 1 {name=l111 lab=R4}
C {devices/lab_pin.sym} 940 1500 0 0 {name=l112 lab=VSS}
T {30 kohm} 920 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1280 1500 0 0 {name=R5 L=63 mult=1 model=res_high_po_0p69 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1470 0 1 {name=l113 lab=R4}
C {devices/lab_pin.sym} 1280 1530 0 1 {name=l114 lab=R5}
C {devices/lab_pin.sym} 1260 1500 0 0 {name=l115 lab=VSS}
T {30 kohm} 1240 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1600 1500 0 0 {name=R6 L=63 mult=1 model=res_high_po_0p69 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1470 0 1 {name=l116 lab=R5}
C {devices/lab_pin.sym} 1600 1530 0 1 {name=l117 lab=R6}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l118 lab=VSS}
T {30 kohm} 1560 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1920 1500 0 0 {name=R7 L=63 mult=1 model=res_high_po_0p69 spiceprefix=X}
C {devices/lab_pin.sym} 1920 1470 0 1 {name=l119 lab=R6}
C {devices/lab_pin.sym} 1920 1530 0 1 {name=l120 lab=RC}
C {devices/lab_pin.sym} 1900 1500 0 0 {name=l121 lab=VSS}
T {30 kohm} 1880 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 1500 0 0 {name=C1 W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2240 1470 0 1 {name=l122 lab=RC}
C {devices/lab_pin.sym} 2240 1530 0 1 {name=l123 lab=VSS}
T {0.98 pF, RC 178 ns} 2200 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2560 1500 0 0 {name=MN12 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 1470 0 1 {name=l124 lab=RC}
C {devices/lab_pin.sym} 2540 1500 0 0 {name=l125 lab=VALID_B}
C {devices/lab_pin.sym} 2580 1530 0 1 {name=l126 lab=VSS}
C {devices/lab_pin.sym} 2580 1500 0 1 {name=l127 lab=VSS}
T {clears C1 whenever bias is
not valid, PD included} 2520 1550 0 0 0.2 0.2 {}
T {SCHMITT AND OUTPUT} -200 1690 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MP12 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l128 lab=VDD}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l129 lab=RC}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l130 lab=SP}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l131 lab=VDD}
T {minimum} -40 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 1800 0 0 {name=MP13 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 1770 0 1 {name=l132 lab=SP}
C {devices/lab_pin.sym} 300 1800 0 0 {name=l133 lab=RC}
C {devices/lab_pin.sym} 340 1830 0 1 {name=l134 lab=SCH}
C {devices/lab_pin.sym} 340 1800 0 1 {name=l135 lab=VDD}
T {minimum} 280 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1800 0 0 {name=MN13 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 1770 0 1 {name=l136 lab=SCH}
C {devices/lab_pin.sym} 620 1800 0 0 {name=l137 lab=RC}
C {devices/lab_pin.sym} 660 1830 0 1 {name=l138 lab=SN}
C {devices/lab_pin.sym} 660 1800 0 1 {name=l139 lab=VSS}
T {minimum} 600 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1800 0 0 {name=MN14 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1770 0 1 {name=l140 lab=SN}
C {devices/lab_pin.sym} 940 1800 0 0 {name=l141 lab=RC}
C {devices/lab_pin.sym} 980 1830 0 1 {name=l142 lab=VSS}
C {devices/lab_pin.sym} 980 1800 0 1 {name=l143 lab=VSS}
T {against MN15 sets the
rising threshold near 0.72
VDD} 920 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1800 0 0 {name=MN15 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1770 0 1 {name=l144 lab=VDD}
C {devices/lab_pin.sym} 1260 1800 0 0 {name=l145 lab=SCH}
C {devices/lab_pin.sym} 1300 1830 0 1 {name=l146 lab=SN}
C {devices/lab_pin.sym} 1300 1800 0 1 {name=l147 lab=VSS}
T {feedback, twice MN14} 1240 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1800 0 0 {name=MP14 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1770 0 1 {name=l148 lab=SP}
C {devices/lab_pin.sym} 1580 1800 0 0 {name=l149 lab=SCH}
C {devices/lab_pin.sym} 1620 1830 0 1 {name=l150 lab=VSS}
C {devices/lab_pin.sym} 1620 1800 0 1 {name=l151 lab=VDD}
T {feedback for the falling
threshold} 1560 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1800 0 0 {name=MN16 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 1770 0 1 {name=l152 lab=FC_DONE}
C {devices/lab_pin.sym} 1900 1800 0 0 {name=l153 lab=SCH}
C {devices/lab_pin.sym} 1940 1830 0 1 {name=l154 lab=VSS}
C {devices/lab_pin.sym} 1940 1800 0 1 {name=l155 lab=VSS}
T {drives 25 fF} 1880 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 1800 0 0 {name=MP15 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 1770 0 1 {name=l156 lab=VDD}
C {devices/lab_pin.sym} 2220 1800 0 0 {name=l157 lab=SCH}
C {devices/lab_pin.sym} 2260 1830 0 1 {name=l158 lab=FC_DONE}
C {devices/lab_pin.sym} 2260 1800 0 1 {name=l159 lab=VDD}
T {drives 25 fF} 2200 1850 0 0 0.2 0.2 {}
T {VGS OVER R} -200 1990 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2080 0 0 {name=MFC W=16 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2050 0 1 {name=l223 lab=VDD}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l224 lab=VBP}
C {devices/lab_pin.sym} 20 2110 0 1 {name=l225 lab=NFC}
C {devices/lab_pin.sym} 20 2080 0 1 {name=l226 lab=VDD}
T {as MP1, 10 uA at tt into VC} -40 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 2080 0 0 {name=MFCC W=16 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 2050 0 1 {name=l227 lab=NFC}
C {devices/lab_pin.sym} 300 2080 0 0 {name=l228 lab=VBPC}
C {devices/lab_pin.sym} 340 2110 0 1 {name=l229 lab=VC}
C {devices/lab_pin.sym} 340 2080 0 1 {name=l230 lab=VDD}
T {as MP1C} 280 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 2080 0 0 {name=MC1 W=40 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 2050 0 1 {name=l231 lab=VC}
C {devices/lab_pin.sym} 620 2080 0 0 {name=l232 lab=VR}
C {devices/lab_pin.sym} 660 2110 0 1 {name=l233 lab=VSS}
C {devices/lab_pin.sym} 660 2080 0 1 {name=l234 lab=VSS}
T {wide, near threshold: VR = VGS
falls 1.5 mV/K} 600 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 2080 0 0 {name=MCD W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 2050 0 1 {name=l235 lab=VC}
C {devices/lab_pin.sym} 940 2080 0 0 {name=l236 lab=VC}
C {devices/lab_pin.sym} 980 2110 0 1 {name=l237 lab=VSS}
C {devices/lab_pin.sym} 980 2080 0 1 {name=l238 lab=VSS}
T {diode, takes what MC1 leaves
of MFC's current} 920 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 2080 0 0 {name=MC2 W=8 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 2050 0 1 {name=l239 lab=VPC}
C {devices/lab_pin.sym} 1260 2080 0 0 {name=l240 lab=VC}
C {devices/lab_pin.sym} 1300 2110 0 1 {name=l241 lab=VSS}
C {devices/lab_pin.sym} 1300 2080 0 1 {name=l242 lab=VSS}
T {twice MCD into MPC0, so the
loop gain is 19 to 26 dB} 1240 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 2080 0 0 {name=RC L=68 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {devices/lab_pin.sym} 1600 2050 0 0 {name=l243 lab=VR}
C {devices/lab_pin.sym} 1600 2110 0 0 {name=l244 lab=VSS}
C {devices/lab_pin.sym} 1580 2080 0 0 {name=l245 lab=VSS}
T {62 kohm, 8.5 uA of VGS/R at tt} 1560 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 2080 0 0 {name=CR W=30 L=30 MF=3 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1920 2050 0 0 {name=l246 lab=VR}
C {devices/lab_pin.sym} 1920 2110 0 0 {name=l247 lab=VSS}
T {5.4 pF, the loop's dominant pole,
78 degrees or more} 1880 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2300 0 0 {name=MPC0 W=32 L=0.5 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2270 0 1 {name=l248 lab=VDD}
C {devices/lab_pin.sym} -20 2300 0 0 {name=l249 lab=VPC}
C {devices/lab_pin.sym} 20 2330 0 1 {name=l250 lab=VPC}
C {devices/lab_pin.sym} 20 2300 0 1 {name=l251 lab=VDD}
T {diode of the falling current,
uncascoded so the operating point
converges} -40 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 2300 0 0 {name=MPCR W=32 L=0.5 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 2270 0 1 {name=l252 lab=VDD}
C {devices/lab_pin.sym} 300 2300 0 0 {name=l253 lab=VPC}
C {devices/lab_pin.sym} 340 2330 0 1 {name=l254 lab=NPCR}
C {devices/lab_pin.sym} 340 2300 0 1 {name=l255 lab=VDD}
T {feeds RC, so VR settles at
MC1's VGS} 280 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 2300 0 0 {name=MPCRC W=32 L=0.25 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 2270 0 1 {name=l256 lab=NPCR}
C {devices/lab_pin.sym} 620 2300 0 0 {name=l257 lab=VBPC}
C {devices/lab_pin.sym} 660 2330 0 1 {name=l258 lab=VR}
C {devices/lab_pin.sym} 660 2300 0 1 {name=l259 lab=VDD}
T {as MP1C} 600 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 2300 0 0 {name=MPCI W=32 L=0.5 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 2270 0 1 {name=l260 lab=VDD}
C {devices/lab_pin.sym} 940 2300 0 0 {name=l261 lab=VPC}
C {devices/lab_pin.sym} 980 2330 0 1 {name=l262 lab=NPCI}
C {devices/lab_pin.sym} 980 2300 0 1 {name=l263 lab=VDD}
T {a fifth of IREF, so IREF rises
as T^0.5 and not T^0.8} 920 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 2300 0 0 {name=MPCIC W=32 L=0.25 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 2270 0 1 {name=l264 lab=NPCI}
C {devices/lab_pin.sym} 1260 2300 0 0 {name=l265 lab=VBPC}
C {devices/lab_pin.sym} 1300 2330 0 1 {name=l266 lab=IREF}
C {devices/lab_pin.sym} 1300 2300 0 1 {name=l267 lab=VDD}
T {as MP1C} 1240 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2300 0 0 {name=MPCC W=32 L=0.5 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2270 0 1 {name=l268 lab=VDD}
C {devices/lab_pin.sym} 1580 2300 0 0 {name=l269 lab=VPC}
C {devices/lab_pin.sym} 1620 2330 0 1 {name=l270 lab=ICAS}
C {devices/lab_pin.sym} 1620 2300 0 1 {name=l271 lab=VDD}
T {as MPCI, with no cascode,
because VCAS leaves no room} 1560 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2520 0 0 {name=MPUC W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2490 0 1 {name=l272 lab=VDD}
C {devices/lab_pin.sym} -20 2520 0 0 {name=l273 lab=EN}
C {devices/lab_pin.sym} 20 2550 0 1 {name=l274 lab=VPC}
C {devices/lab_pin.sym} 20 2520 0 1 {name=l275 lab=VDD}
T {minimum, VPC to VDD in PD} -40 2570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 2520 0 0 {name=MPDC W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 2490 0 1 {name=l276 lab=VC}
C {devices/lab_pin.sym} 300 2520 0 0 {name=l277 lab=EN_B}
C {devices/lab_pin.sym} 340 2550 0 1 {name=l278 lab=VSS}
C {devices/lab_pin.sym} 340 2520 0 1 {name=l279 lab=VSS}
T {minimum, VC to VSS in PD} 280 2570 0 0 0.2 0.2 {}
