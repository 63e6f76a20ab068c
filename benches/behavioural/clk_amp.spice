* clk_amp, behavioural
*-------------------------------------------------------------------------------
* clk_amp.spice  behavioural stand-in, linear amplifier
*-------------------------------------------------------------------------------
.subckt clk_amp inp inn outp outn ib vcc vss
rib ib vss 11k
bd d vss v = 0.4*tanh(2*(v(inp)-v(inn)))
bp outp vss v = (0.6 + 0.2*v(d))*v(vcc)
bn outn vss v = (0.6 - 0.2*v(d))*v(vcc)
.ends clk_amp
