.include lna_core.spice
.include ../build/logic/lna_ctrl.spice

.subckt dunwakelna VDD VSS RFIN OUTP OUTN PD TRIM0 TRIM1 TRIM2 TRIM3
xctrl VDD VSS PD TRIM0 TRIM1 TRIM2 TRIM3 FC_DONE EN EN_B TR0 TR1 TR2 TR3 FC lna_ctrl
xbias VDD VSS IREF ICAS EN EN_B FC_DONE lna_bias
xcore VDD VSS RFIN OUTP OUTN IREF ICAS EN EN_B FC TR0 TR1 TR2 TR3 lna_core
cw_fc_done FC_DONE VSS 20f
.ends dunwakelna
