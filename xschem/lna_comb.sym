v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 80 {}
T {@symname} -60 85 0 0 0.25 0.25 {}
T {@name} -60 -40 0 0 0.25 0.25 {}
L 7 -80 0 -100 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDD dir=inout}
T {VDD} -75 -6 0 0 0.15 0.15 {}
L 7 -80 20 -100 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
T {VSS} -75 14 0 0 0.15 0.15 {}
L 7 -80 40 -100 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=X dir=in}
T {X} -75 34 0 0 0.15 0.15 {}
L 7 -80 60 -100 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=Y dir=in}
T {Y} -75 54 0 0 0.15 0.15 {}
L 7 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=OUTP dir=out}
T {OUTP} 75 -6 0 1 0.15 0.15 {}
L 7 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=OUTN dir=out}
T {OUTN} 75 14 0 1 0.15 0.15 {}
L 7 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=T3 dir=inout}
T {T3} 75 34 0 1 0.15 0.15 {}
L 7 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=T4 dir=inout}
T {T4} 75 54 0 1 0.15 0.15 {}
