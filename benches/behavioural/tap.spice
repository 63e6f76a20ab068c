* tap, behavioural
*-------------------------------------------------------------------------------
* tap.spice  behavioural stand-in, translinear gain cell
*-------------------------------------------------------------------------------
.subckt tap railp railn sump sumn neu b0 b1 b2 b3 sgn nb vref vss
.param iu=50u vt=0.02585 th=0.55
bw w vss v = u(v(b0)-th) + 2*u(v(b1)-th) + 4*u(v(b2)-th) + 8*u(v(b3)-th)
bs s vss v = u(v(sgn)-th)
bf f vss v = 1/(1 + exp((v(railn)-v(railp))/vt))

* straight pair: railp device into sump, crossed pair: railp device into sumn
bp sump vss i = iu*v(w)*((1-v(s))*v(f) + v(s)*(1-v(f)))
bn sumn vss i = iu*v(w)*((1-v(s))*(1-v(f)) + v(s)*v(f))
bneu neu vss i = iu*(15 - v(w))
.ends tap
