* interp, behavioural
*-------------------------------------------------------------------------------
* interp.spice  behavioural stand-in, ideal sine-weighted interpolator
*-------------------------------------------------------------------------------
.subckt interp ip in qp qn outp outn c0 c1 c2 c3 c4 c5 ck en ib vcc vdd vss
rib ib vss 11k
bc c vss v = u(v(c0)-0.55) + 2*u(v(c1)-0.55) + 4*u(v(c2)-0.55)
+ + 8*u(v(c3)-0.55) + 16*u(v(c4)-0.55) + 32*u(v(c5)-0.55)

* code c delays the output by c x 3.125 ps
bm m vss v = cos(6.283185*v(c)/64)*(v(ip)-v(in)) + sin(6.283185*v(c)/64)*(v(qp)-v(qn))
bd d vss v = 0.3*tanh(v(m)/0.01)
rd d dd 1k
cd dd vss 10f
bp outp vss v = (0.6 + 0.2*v(dd))*v(vcc)
bn outn vss v = (0.6 - 0.2*v(dd))*v(vcc)
.ends interp
