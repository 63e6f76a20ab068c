* cml2cmos, behavioural
*-------------------------------------------------------------------------------
* cml2cmos.spice  behavioural stand-in, comparator with delay
*-------------------------------------------------------------------------------
.subckt cml2cmos inp inn out vcc vdd vss
bo o vss v = 0.5*v(vdd)*(1 + tanh((v(inp)-v(inn))/0.01))
ro o out 1k
co out vss 20f
.ends cml2cmos
