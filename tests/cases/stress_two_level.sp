stress two level
*-------------------------------------------------------------------------------
* stress_two_level.sp  two-level deck with known device voltages
*-------------------------------------------------------------------------------

.global vcc

* stand-ins for the kit devices
.subckt npn13G2 c b e bn
.ends
.subckt sg13_lv_nmos d g s b
.ends
.SUBCKT sg13_lv_pmos d g s b
.ENDS sg13_lv_pmos

* pair with the pmos well on its own port
.subckt pair inp out well params: w=1u
xq out inp tail 0 npn13G2
xp out inp vcc well
+ sg13_lv_pmos w={w} l = 0.13u ; continued
.ends pair

.subckt stage a b nw
xa a mid nw pair w=2u $ inner level
xn mid b gnd gnd sg13_lv_nmos w=1u l=0.13u
.ends

x1 n1 n2 nw1 stage
x2 n3 n4 nw2 stage

.end
