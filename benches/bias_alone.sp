lna_bias alone: IREF and ICAS into the loads of lna_core's mirror

* LOADS
* IREF sinks into a copy of MN0, and ICAS into RCAS, RCASB and the diode MNC, as in lna_mirror.
* FC_DONE carries the 25 fF of the control logic's input and wiring.
xmn0 iref_load iref_load 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=32 nf=2
xrcas vcn icas_load 0 sky130_fd_pr__res_high_po_0p69 L=9.16
xrcasb ncas vcn 0 sky130_fd_pr__res_high_po_0p69 L=9.2
xmnc ncas ncas 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1
xcfc fc_done 0 sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5
viref iref iref_load 0
vicas icas icas_load 0

* The supply rises in 1 us, and EN follows it, so the start-up sees the rise that the macro does.
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
xbias vdd 0 iref icas vdd 0 fc_done lna_bias

.control
op
let iref_ua = 1e6 * i(viref)
let icas_ua = 1e6 * i(vicas)
print iref_ua icas_ua
tran 10n 40u
meas tran iref_end find i(viref) at=39u
meas tran t_start when i(viref)=0.9*iref_end rise=1
let iref_tran_ua = 1e6 * iref_end
let startup_us = 1e6 * t_start
print iref_tran_ua startup_us
.endc
.end
