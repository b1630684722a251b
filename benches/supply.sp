dunwakelna supply current, enabled and then powered down

.include ../spice/dunwakelna.spice
.include environment.spice
.include drive.spice

.param code=8 t_pd=3u
vdd vdd 0 {vdd}
vpd pd_src 0 pwl(0 0 {t_pd} 0 {t_pd+2n} {vdd})

vs src 0 0
rsrc src rfin 50
xpad rfin 0 lna_pad
xdut vdd 0 rfin outp outn pd trim0 trim1 trim2 trim3 dunwakelna
xmix outp outn 0 mixer_load

.tran 2n 6u
.meas tran i_active avg i(vdd) from=2u to=3u
.meas tran i_pd avg i(vdd) from=5u to=6u
.meas tran p_mw param='-i_active*vdd*1e3'
.meas tran idd_pd_ua param='-i_pd*1e6'
.end
