* phase_buf, behavioural
*-------------------------------------------------------------------------------
* phase_buf.spice  behavioural stand-in, AND track clock, mid-phase latch clock
*-------------------------------------------------------------------------------
.subckt phase_buf ap an bp bn cp cn dp dn trkp trkn latp latn ib vcc vss
rib ib vss 11k
.param k=0.02

* slowed phases
ba a0 vss v = tanh((v(ap)-v(an))/k)
bb b0 vss v = tanh((v(bp)-v(bn))/k)
bc c0 vss v = tanh((v(cp)-v(cn))/k)
bd d0 vss v = tanh((v(dp)-v(dn))/k)
ra a0 a 1k
rb b0 b 1k
rc c0 c 1k
rd d0 d 1k
ca a vss 60f
cb b vss 60f
cc c vss 60f
cd d vss 60f

* track is A AND B, latch is the mid-phase of C and D
* Levels scale with vcc so that source stepping never drives a base below ground.
* smooth minimum, because min() has no derivative where a equals b
btrk t vss v = 0.2*tanh(((v(a) + v(b))/2 - sqrt(((v(a) - v(b))/2)^2 + 1e-4))/0.05)
blat l vss v = 0.2*tanh((v(c) + v(d))/0.05)
btp trkp vss v = (0.46 + 0.4*v(t))*v(vcc)
btn trkn vss v = (0.46 - 0.4*v(t))*v(vcc)
blp latp vss v = (0.46 + 0.4*v(l))*v(vcc)
bln latn vss v = (0.46 - 0.4*v(l))*v(vcc)
.ends phase_buf
