dunwakelna supply current, enabled and then powered down

.include ../spice/dunwakelna.spice
.include environment.spice

.param code=8 t_pd=3u
vdd vdd 0 {vdd}
vpd pd_src 0 pwl(0 0 {t_pd} 0 {t_pd+2n} {vdd})

xdrive pd_src pd trim0 trim1 trim2 trim3 lna_drivers
xfix vdd pd trim0 trim1 trim2 trim3 outp outn lna_fixture

* Steps up to 20 ns on the flat parts; ngspice shortens them itself at the PD edge.
.tran 2n 6u 0 20n
.meas tran i_active avg i(vdd) from=2u to=3u
.meas tran i_pd avg i(vdd) from=5u to=6u
.meas tran p_mw param='-i_active*vdd*1e3'
.meas tran idd_pd_ua param='-i_pd*1e6'
.end
