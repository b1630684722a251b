.subckt lna_core VDD VSS RFIN OUTP OUTN IREF ICAS EN EN_B FC TR0 TR1 TR2 TR3
xcg VDD VSS RFIN X VBCG ICAS EN_B FC lna_cg
xcs VDD VSS RFIN Y VBCS EN_B FC lna_cs
xcomb VDD VSS X Y OUTP OUTN T3 T4 lna_comb
xtrim VSS T3 T4 IREF EN TR0 TR1 TR2 TR3 lna_trim
xmirror VDD VSS IREF ICAS VBCG VBCS EN EN_B FC lna_mirror

* ESTIMATED WIRE LOADS
* These go when the core is drawn. Every MIM has its bottom plate on a port or on VSS, and the
* bottom-plate estimate (12.4 aF/um2, 41 aF/um of edge) is added to the port's wire load.
cw_rfin RFIN VSS 110f
cw_x X VSS 130f
cw_y Y VSS 431f
cw_outp OUTP VSS 50f
cw_outn OUTN VSS 50f
cw_t3 T3 VSS 20f
cw_t4 T4 VSS 20f
cw_vbcg VBCG VSS 20f
cw_vbcs VBCS VSS 20f
cw_icas ICAS VSS 20f
cw_iref IREF VSS 20f
cw_en EN VSS 20f
cw_en_b EN_B VSS 20f
cw_fc FC VSS 20f
cw_tr0 TR0 VSS 20f
cw_tr1 TR1 VSS 20f
cw_tr2 TR2 VSS 20f
cw_tr3 TR3 VSS 20f
.ends lna_core
