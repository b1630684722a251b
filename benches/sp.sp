dunwakelna S-parameters at code 8, single-ended input to the differential output

.include ../spice/dunwakelna.spice
.include environment.spice

.param code=8 choke_nh=24
vdd vdd 0 {vdd}
vpd pd_src 0 0
xdrive pd_src pd trim0 trim1 trim2 trim3 lna_drivers

* Ports are DC-blocked so that they leave the operating point alone. The mixer model is
* left out, so that K is that of the LNA itself.
vp1 p1 0 dc 0 portnum 1 z0 50
cb1 p1 rfin 1u
xpad rfin 0 lna_pad lchoke={choke_nh*1e-9}
xdut vdd 0 rfin outp outn pd trim0 trim1 trim2 trim3 dunwakelna
cb2 outp p2 1u
vp2 p2 0 dc 0 portnum 2 z0 50
cb3 outn p3 1u
vp3 p3 0 dc 0 portnum 3 z0 50

.control
set wr_singlescale
set wr_vecnames
op
let outp_dc = v(outp)
let outn_dc = v(outn)
print outp_dc outn_dc
sp dec 40 10meg 6.5g
wrdata sp.dat S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3
.endc
.end
