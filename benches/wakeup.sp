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
alterparam asleep = 1
reset
save v(outp) v(outn) i(vdd)
tran 35p 1.5u 0 35p
wrdata wakeup.dat v(outp) v(outn) i(vdd)
.endc
.end
