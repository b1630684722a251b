** The blocks as xschem writes them: quoted expressions with spaces, a continued line, and M4
** at a length that is contacted at both ends
.subckt lna_cg VDD VSS RFIN X VBCG VCAS EN_B FC
XM1 D1 G1 RFIN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMC1 X VCAS D1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' mult=1 m=1
.ends
.subckt lna_cs VDD VSS RFIN Y VBCS EN_B FC VBCP EN
XM2 Y G2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=30 nf=3 ad='int((nf+1)/2) * W/nf * 0.29' mult=1 m=1
XM2P Y G2P VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' mult=1 m=1
XMPD2 G2 EN_B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 mult=1 m=1
.ends
.subckt lna_comb VDD VSS X Y OUTP OUTN T3 T4
XM3 OUTN G3 S3 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=2 mult=1 m=1
XM4 OUTP G4 S4 VSS sky130_fd_pr__nfet_01v8 L=0.3 W=16 nf=2 mult=1 m=1
.ends
.subckt lna_core VDD VSS RFIN OUTP OUTN IREF ICAS EN EN_B FC TR0 TR1 TR2 TR3
xcg VDD VSS RFIN X VBCG ICAS EN_B FC lna_cg
xcs VDD VSS RFIN Y VBCS EN_B FC VBCP EN lna_cs
xcomb VDD VSS X Y OUTP OUTN T3 T4 lna_comb
.ends lna_core
