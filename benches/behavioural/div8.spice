* div8, behavioural
*-------------------------------------------------------------------------------
* div8.spice  behavioural stand-in, ring of four latches
*-------------------------------------------------------------------------------
.subckt div8 clkp clkn ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ib vcc vss
rib ib vss 11k
bclk ck vss v = v(clkp) - v(clkn)
aclk [ck] [dck] adc_ck
.model adc_ck adc_bridge(in_low=-0.05 in_high=0.05 rise_delay=1p fall_delay=1p)

* Johnson pair on rising edges, copies on falling edges for the odd phases
a1 l3n dck null null l1 l1n ff
a3 l1 dck null null l3 l3n ff
a2 l1 dckn null null l2 l2n ff
a4 l3 dckn null null l4 l4n ff
.model ff d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=5p fall_delay=5p ic=0)
ainv dck dckn inv
.model inv d_inverter(rise_delay=1p fall_delay=1p)

aout [l1 l2 l3 l4 l1n l2n l3n l4n] [ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7] dac_ph
.model dac_ph dac_bridge(out_low=1.3 out_high=1.7 t_rise=20p t_fall=20p)
.ends div8
