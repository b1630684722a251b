dunwakelna headroom at both ends of the trim range

.include ../spice/dunwakelna.spice
.include environment.spice

* The choke's winding is taken at the top of its range, 2 ohm, which lifts the CG source.
.param code=15
vdd vdd 0 {vdd}
vpd pd_src 0 0

xdrive pd_src pd trim0 trim1 trim2 trim3 lna_drivers
xfix vdd pd trim0 trim1 trim2 trim3 outp outn lna_fixture rwinding=2

.control
* CODE 15
op
let t3_c15_v = v(xfix.xdut.xcore.t3)
let t4_c15_v = v(xfix.xdut.xcore.t4)
let x_c15_v = v(xfix.xdut.xcore.x)
let y_c15_v = v(xfix.xdut.xcore.y)
print t3_c15_v t4_c15_v x_c15_v y_c15_v
ac lin 71 0.3g 1.0g
let gain = db(2*(v(outp)-v(outn)))
let gain_c15_min_db = vecmin(gain)
let gain_c15_mid_db = gain[35]
print gain_c15_min_db gain_c15_mid_db
destroy all

* CODE 0
alterparam code = 0
reset
ac lin 1 0.65g 0.65g
let gain_c0_mid_db = db(2*(v(outp)-v(outn)))
print gain_c0_mid_db
.endc
.end
