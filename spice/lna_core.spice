.subckt lna_core VDD VSS RFIN OUTP OUTN IREF ICAS EN EN_B FC TR0 TR1 TR2 TR3
xcg VDD VSS RFIN X VBCG ICAS EN_B FC lna_cg
xcs VDD VSS RFIN Y VBCS EN_B FC VBCP EN FCB lna_cs
xcomb VDD VSS X Y OUTP OUTN T3 T4 lna_comb
xtrim VDD VSS T3 T4 IREF EN TR0 TR1 TR2 TR3 lna_trim
xmirror VDD VSS IREF ICAS VBCG VBCS EN EN_B FC VBCP Y FCB lna_mirror
* supply decoupling on the trim DAC's MIM shelf, four 30 by 30 um units (about 7 pF)
XCDEC VDD VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=4 m=4
.ends lna_core
