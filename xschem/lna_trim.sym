v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -40 80 140 {}
T {@symname} -60 145 0 0 0.25 0.25 {}
T {@name} -60 -40 0 0 0.25 0.25 {}
L 7 -80 -20 -100 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VDD dir=inout}
T {VDD} -75 -26 0 0 0.15 0.15 {}
L 7 -80 0 -100 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VSS dir=inout}
T {VSS} -75 -6 0 0 0.15 0.15 {}
L 7 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=T3 dir=inout}
T {T3} 75 -6 0 1 0.15 0.15 {}
L 7 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=T4 dir=inout}
T {T4} 75 14 0 1 0.15 0.15 {}
L 7 -80 20 -100 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VNT dir=in}
T {VNT} -75 14 0 0 0.15 0.15 {}
L 7 -80 40 -100 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=EN dir=in}
T {EN} -75 34 0 0 0.15 0.15 {}
L 7 -80 60 -100 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=TR0 dir=in}
T {TR0} -75 54 0 0 0.15 0.15 {}
L 7 -80 80 -100 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=TR1 dir=in}
T {TR1} -75 74 0 0 0.15 0.15 {}
L 7 -80 100 -100 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=TR2 dir=in}
T {TR2} -75 94 0 0 0.15 0.15 {}
L 7 -80 120 -100 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=TR3 dir=in}
T {TR3} -75 114 0 0 0.15 0.15 {}
