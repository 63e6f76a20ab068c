* latch, behavioural
*-------------------------------------------------------------------------------
* latch.spice  behavioural stand-in, loads and regenerative pair
*-------------------------------------------------------------------------------
.subckt latch sump sumn neu latp latn ib vcc vss
rib ib vss 11k
.param rload=280 il=1.5m vt=0.02585
rp vcc sump {rload}
rn vcc sumn {rload}
cp sump vss 60f
cn sumn vss 60f

* neutral pair splits the taps' unused current equally
vneu neu vss 0.8
fp sump vss vneu -0.5
fn sumn vss vneu -0.5

* clocked cross-coupled pair
bclk on vss v = 1/(1 + exp(-(v(latp)-v(latn))/vt))
blp sump vss i = il*v(on)/(1 + exp((v(sump)-v(sumn))/vt))
bln sumn vss i = il*v(on)/(1 + exp((v(sumn)-v(sump))/vt))
.ends latch
