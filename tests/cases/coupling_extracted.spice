* Flat extraction: units of CX2 and CX1 in either terminal order, the plates' fringe, and others
.subckt lna_core VDD VSS RFIN OUTP OUTN IREF ICAS EN EN_B FC TR0 TR1 TR2 TR3
X0 xcomb_s3 y sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X1 VSS xcs_g2 y VSS sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=0.15
X2 y xcomb_s3 sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X3 xcomb_s4 x sky130_fd_pr__cap_mim_m3_1 l=33 w=30
X4 xcomb_s3 x sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X5 t3 VSS sky130_fd_pr__cap_mim_m3_1 l=30 w=30
Cw0 xcomb_s3 y 1.7e-12
Cw1 x xcomb_s4 2.6e-13
Cw2 y VSS 4.1e-13
.ends
