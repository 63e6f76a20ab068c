* offset_dac, behavioural
*-------------------------------------------------------------------------------
* offset_dac.spice  behavioural stand-in, steered current DAC
*-------------------------------------------------------------------------------
.subckt offset_dac sump sumn o0 o1 o2 o3 o4 o5 ib vcc vdd vss
rib ib vss 11k
.param ilsb=10.7u
bc c vss v = u(v(o0)-0.55) + 2*u(v(o1)-0.55) + 4*u(v(o2)-0.55)
+ + 8*u(v(o3)-0.55) + 16*u(v(o4)-0.55) + 32*u(v(o5)-0.55)
bp sump vss i = ilsb*(63 - v(c))
bn sumn vss i = ilsb*v(c)
.ends offset_dac
