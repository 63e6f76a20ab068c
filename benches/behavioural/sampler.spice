* sampler, behavioural
*-------------------------------------------------------------------------------
* sampler.spice  behavioural stand-in, ideal track and hold
*-------------------------------------------------------------------------------
.subckt sampler inp inn trkp trkn outp outn ib vcc vss
rib ib vss 11k

* switches and hold capacitors
swp inp hp trkp trkn swtrack
swn inn hn trkp trkn swtrack
chp hp vss 150f
chn hn vss 150f

* one VBE below the held value
bop outp vss v = v(hp) - 0.85
bon outn vss v = v(hn) - 0.85
.model swtrack sw vt=0 vh=0.01 ron=100 roff=1e12
.ends sampler
