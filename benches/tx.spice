* ------------------------------------------------------------------------------
* tx.spice  bench transmitter, current-mode differential driver
* ------------------------------------------------------------------------------
* ctl at 1 V sends a one (padp high), at 0 V a zero, and the tail is steered in
* proportion between the two. The edges are those of ctl, so drive it from a
* linear ramp of 31.25 ps for 25 ps from 10 to 90 %. Behavioural sources are
* used because this is the far end's driver, outside the IP.

.subckt tx ctl padp padn vtx vss

* steered 16 mA tail
Bp padp vss I = 16m * (1 - min(max(V(ctl, vss), 0), 1))
Bn padn vss I = 16m * min(max(V(ctl, vss), 0), 1)

* back termination to the transmitter's own supply
Rp vtx padp 50
Rn vtx padn 50

* pad and ESD
Cp padp vss 200f
Cn padn vss 200f

.ends tx
