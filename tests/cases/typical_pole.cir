known answers for the typical sweep: code c gives c+1 times a single pole at 0.65 GHz, and the supply gives 10 mA
.param code=8
vdd vdd 0 1.8
rsupply vdd 0 180
vin in 0 dc 0 ac 1
rpole in pole 1k
cpole pole 0 {1/(2*3.141592653589793*1000*0.65e9)}
epos outp 0 pole 0 {(code+1)/2}
rpos outp 0 1k
rneg outn 0 1k
@SWEEP@
.end
