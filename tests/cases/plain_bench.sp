plain bench at a code, for the reading of its lines

.include ../../spice/dunwakelna.spice
.include /elsewhere/environment.spice
.param barcode=3 code=8 t_pd=3u
vdd vdd 0 {vdd}
.control
alterparam t_pd = 2u
.endc
.end
* after the end
