dunwakelna gain at 0.65 GHz and code 8, with lna_core as drawn

* lna_bias is not in the configuration's cells, so its netlist comes in here
.include ../spice/dunwakelna.spice
.include ../build/xschem/lna_bias.spice
.include environment.spice

.param code=8
vdd vdd 0 {vdd}
vpd pd_src 0 0

xdrive pd_src pd trim0 trim1 trim2 trim3 lna_drivers
xfix vdd pd trim0 trim1 trim2 trim3 outp outn lna_fixture

* gain: differential output over half the source EMF (the fixture's source has ac 1)
.control
ac lin 1 0.65g 0.65g
let gain_db = db(2 * mag(v(outp) - v(outn)))
print gain_db
.endc
.end
