* vic, behavioural
*-------------------------------------------------------------------------------
* vic.spice  behavioural stand-in, diode rails from a linear converter
*-------------------------------------------------------------------------------
.subckt vic inp inn railp railn ib vcc vss
rib ib vss 11k
.param idc=0.6m rdeg=1.1k vt=0.02585
bx x vss v = max(-0.9, min(0.9, (v(inp)-v(inn))/(idc*rdeg)))
brp railp vss v = v(vcc) - 0.85 - vt*ln(max(0.05, 1 + v(x)))
brn railn vss v = v(vcc) - 0.85 - vt*ln(max(0.05, 1 - v(x)))
.ends vic
