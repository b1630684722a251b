dunwakelna noise figure at code 8, with and without the cross-coupling capacitors

.include ../spice/dunwakelna.spice
.include environment.spice

.param code=8
vdd vdd 0 {vdd}
vpd pd_src 0 0

xdrive pd_src pd trim0 trim1 trim2 trim3 lna_drivers
xfix vdd pd trim0 trim1 trim2 trim3 outp outn lna_fixture

.control
set wr_singlescale
set wr_vecnames
noise v(outp,outn) v.xfix.vs lin 61 0.4g 1.0g
setplot noise1
wrdata noise_cc.dat onoise_spectrum inoise_spectrum

* CX1 and CX2 opened
alter @c.xfix.xdut.xcore.xcomb.xcx1.c1[capacitance] = 1e-18
alter @c.xfix.xdut.xcore.xcomb.xcx2.c1[capacitance] = 1e-18
noise v(outp,outn) v.xfix.vs lin 61 0.4g 1.0g
setplot noise3
wrdata noise_nocc.dat onoise_spectrum inoise_spectrum
.endc
.end
