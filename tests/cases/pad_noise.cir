6 dB pi pad in 50 ohm, noise figure
vsrc src 0 dc 0 ac 1
rsource src in 50
rshunt1 in 0 150
rseries in outp 37.5
rshunt2 outp 0 150
* The load is noiseless so that the pad's noise figure equals its loss.
rload outp 0 50 noisy=0
vshort outn 0 0
.temp @TEMP@
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(outp,outn) vsrc lin 61 0.4g 1.0g
setplot noise1
wrdata pad_noise.dat onoise_spectrum inoise_spectrum
.endc
.end
