v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 160 {}
T {@symname} -60 165 0 0 0.25 0.25 {}
T {@name} -60 -40 0 0 0.25 0.25 {}
L 7 -80 0 -100 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDD dir=inout}
T {VDD} -75 -6 0 0 0.15 0.15 {}
L 7 -80 20 -100 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
T {VSS} -75 14 0 0 0.15 0.15 {}
L 7 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=RFIN dir=inout}
T {RFIN} 75 -6 0 1 0.15 0.15 {}
L 7 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=Y dir=out}
T {Y} 75 14 0 1 0.15 0.15 {}
L 7 -80 40 -100 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=VBCS dir=in}
T {VBCS} -75 34 0 0 0.15 0.15 {}
L 7 -80 60 -100 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=EN_B dir=in}
T {EN_B} -75 54 0 0 0.15 0.15 {}
L 7 -80 80 -100 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=FC dir=in}
T {FC} -75 74 0 0 0.15 0.15 {}
L 7 -80 100 -100 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=VBCP dir=in}
T {VBCP} -75 94 0 0 0.15 0.15 {}
L 7 -80 120 -100 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=EN dir=in}
T {EN} -75 114 0 0 0.15 0.15 {}
L 7 -80 140 -100 140 {}
B 5 -102.5 137.5 -97.5 142.5 {name=FCB dir=in}
T {FCB} -75 134 0 0 0.15 0.15 {}
