6 dB pi pad to OUTP and a lone shunt at OUTN, three-port S-parameters
vin in 0 dc 0 portnum @IN@ z0 50
voutp outp 0 dc 0 portnum @OUTP@ z0 50
voutn outn 0 dc 0 portnum @OUTN@ z0 50
rshunt1 in 0 150
rseries in outp 37.5
rshunt2 outp 0 150
rshuntn outn 0 100
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp dec 50 10meg 6.5g
wrdata split3.dat S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3
.endc
.end
