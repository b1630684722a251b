* Blocks' form: CX1 and CX2 inside lna_comb, with MIMs on other nets beside them
.subckt lna_comb VDD VSS X Y OUTP OUTN T3 T4
XCC3 G3 X sky130_fd_pr__cap_mim_m3_1 W=30 L=25 MF=2 m=2
XCX2 S3 Y sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=22 m=22
XCX1 S4 X sky130_fd_pr__cap_mim_m3_1 W=30 L=33 MF=3 m=3
XCT3 T3 VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=8 m=8
.ends
.subckt lna_cs VDD VSS RFIN Y VBCS EN_B FC
XCIN2 S3 Y sky130_fd_pr__cap_mim_m3_1 W=30 L=27.5 MF=6 m=6
.ends
