.param b0='code-2*floor(code/2)'
.param b1='floor(code/2)-2*floor(code/4)'
.param b2='floor(code/4)-2*floor(code/8)'
.param b3='floor(code/8)-2*floor(code/16)'
vsoc vsoc 0 {vdd}
vt0 t0_in 0 {vdd*b0}
vt1 t1_in 0 {vdd*b1}
vt2 t2_in 0 {vdd*b2}
vt3 t3_in 0 {vdd*b3}
rpd pd_src pd_in 1k
xdrive vsoc 0 pd_in t0_in t1_in t2_in t3_in pd trim0 trim1 trim2 trim3 soc_drive
