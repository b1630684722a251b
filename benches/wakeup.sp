dunwakelna wake-up from power-down with a 0.9 GHz tone

.include ../spice/dunwakelna.spice
.include environment.spice

.param code=8 asleep=1 t_pd=50n emf=10m
vdd vdd 0 {vdd}
vpd pd_src 0 pwl(0 {vdd*asleep} {t_pd} {vdd*asleep} {t_pd+1n} 0)

xdrive pd_src pd trim0 trim1 trim2 trim3 lna_drivers
xfix vdd pd trim0 trim1 trim2 trim3 outp outn lna_fixture emf={emf}

.control
set wr_singlescale
set wr_vecnames

* REFERENCE AT THE ENABLED OPERATING POINT
alterparam asleep = 0
reset
op
let idd_op = i(vdd)
ac lin 1 0.9g 0.9g
let gain_ref_db = db(2*(v(outp)-v(outn)))
let idd_ref = op1.idd_op
wrdata wakeup_ref.dat gain_ref_db idd_ref
destroy all

* WAKE-UP
* A step of 50 ps is 22 points a period of the 0.9 GHz tone, which holds the fitted amplitude to
* about 0.06 dB of the AC reference (at tt 11.754 dB, against 11.768 dB at a 35 ps step, with the
* same wake-up time). The run stays 1.5 us long: at ss_cold the supply current is still 2.2% off
* its operating point between 1.1 and 1.2 us, past the bench's 2%, though the gain has held within
* 1 dB since 440 ns.
alterparam asleep = 1
reset
save v(outp) v(outn) i(vdd) v(xfix.xdut.xcore.vbcp) v(xfix.xdut.xcore.xcs_g2p) v(xfix.xdut.xcore.vbcs) v(xfix.xdut.xcore.xmirror_vo)
tran 50p 1.5u 0 50p
wrdata wakeup.dat v(outp) v(outn) i(vdd)

* BIAS NODES
* G2P and VO are named as Magic names them in the flat extraction of lna_core, so these lines
* run on the extracted core only.
meas tran vbcp_early find v(xfix.xdut.xcore.vbcp) at=1u
meas tran vbcp_late find v(xfix.xdut.xcore.vbcp) at=1.49u
meas tran g2p_early find v(xfix.xdut.xcore.xcs_g2p) at=1u
meas tran g2p_late find v(xfix.xdut.xcore.xcs_g2p) at=1.49u
meas tran vbcs_early find v(xfix.xdut.xcore.vbcs) at=1u
meas tran vbcs_late find v(xfix.xdut.xcore.vbcs) at=1.49u
meas tran vo_early find v(xfix.xdut.xcore.xmirror_vo) at=1u
meas tran vo_late find v(xfix.xdut.xcore.xmirror_vo) at=1.49u
let vbcp_drift_mv = 1000*abs(vbcp_late - vbcp_early)
let g2p_drift_mv = 1000*abs(g2p_late - g2p_early)
let vbcs_drift_mv = 1000*abs(vbcs_late - vbcs_early)
let vo_drift_mv = 1000*abs(vo_late - vo_early)
print vbcp_drift_mv g2p_drift_mv vbcs_drift_mv vo_drift_mv
.endc
.end
