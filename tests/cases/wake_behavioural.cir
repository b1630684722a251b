Behavioural LNA that wakes when PD falls
.param emf=1m
.csparam emf=1m
vdd vdd 0 1.8
vpd pd 0 pwl(0 1.8 200n 1.8 201n 0)
vsrc src 0 dc 0 ac {emf} sin(0 {emf} 0.9g)
rsource src in 50
rin in 0 50
bwake awake 0 v = (1.8 - v(pd)) / 1.8
rwake awake slow 1k
cwake slow 0 50p
boutp outp 0 v = 2 * v(in) * v(slow)
boutn outn 0 v = -2 * v(in) * v(slow)
bsupply vdd 0 i = 1m * v(slow)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* REFERENCE WITH PD LOW
alter vpd pwl = [ 0 0 1 0 ]
op
let idd_op = i(vdd)
ac lin 1 0.9g 0.9g
let gain_ref_db = db(v(outp, outn) / (0.5 * emf))
let idd_ref = op1.idd_op
wrdata wake_ref.dat gain_ref_db idd_ref

* WAKE-UP
reset
tran 20p 700n 0 20p
wrdata wake.dat v(outp) v(outn) i(vdd)
.endc
.end
