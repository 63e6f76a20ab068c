stress divider
*-------------------------------------------------------------------------------
* stress_divider.sp  resistor ladders into stand-in device terminals
*-------------------------------------------------------------------------------

* stand-ins for the kit devices, 1 Gohm so they barely load the ladder
.subckt npn13G2 c b e bn
rleak c e 1g
.ends
.subckt sg13_lv_nmos d g s b
rleak d s 1g
.ends

* ladder of 1k, 2k, 3k and 4k puts top, n1, n2 and n3 at 1, 0.9, 0.7 and 0.4 of top
.subckt ladder top
r1 top n1 1k
r2 n1 n2 2k
r3 n2 n3 3k
r4 n3 0 4k
xq n1 n3 n2 0 npn13G2
xm n2 n1 n3 0 sg13_lv_nmos
.ends

.subckt outer top
xin top ladder
.ends

vsupply supply 0 pwl(0 0 1n 2 2n 0)
rhalf1 supply half 1k
rhalf2 half 0 1k
xo supply outer
x3 half ladder

.tran 10p 2n

.control
set num_threads=1
run
set filetype=ascii
write stress_divider_raw.txt
set wr_singlescale
set wr_vecnames
wrdata stress_divider_wrdata.txt v(x3.n1) v(x3.n2) v(x3.n3) v(xo.xin.n1) v(xo.xin.n2) v(xo.xin.n3)
.endc

.end
