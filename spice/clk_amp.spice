* clk_amp
*-------------------------------------------------------------------------------
* clk_amp.spice  linear CML clock amplifier, 3 mA
*-------------------------------------------------------------------------------
.subckt clk_amp inp inn outp outn ib vcc vss

* reference and cascode bias
Xmref  ib   ib   vss  vss sg13_lv_nmos w=2u l=0.5u           $ unit sink for the 50 uA reference
Xrcb   vcc  cb   vss      rppd w=0.5u l=40u                  $ about 50 uA into the bias stack
Xqcb   cb   cb   cbe  vss npn13G2 Nx=1                       $ VBE of the stack tracks the cascode
Xmcb   cbe  cbe  vss  vss sg13_lv_nmos w=2u l=0.5u           $ one VGS, so the tail sink sees about 0.5 V
Xccb   cb   vss           cap_cmim w=6u l=6u                 $ holds the cascode base at 5 GHz

* degenerated pair
Xq1    outn inp  e1   vss npn13G2 Nx=4                       $ 1.5 mA, 2.7 mA peak
Xq2    outp inn  e2   vss npn13G2 Nx=4
Xre1   e1   tail vss      rppd w=4u l=0.5u                   $ 50 ohm keeps 80 mV peak input linear
Xre2   e2   tail vss      rppd w=4u l=0.5u

* loads
Xrl1   vcc  outp vss      rppd w=4u l=1.65u                  $ 125 ohm, 250 mVppd out, common mode vcc - 0.19 V
Xrl2   vcc  outn vss      rppd w=4u l=1.65u

* tail
Xqct   tail cb   ct   vss npn13G2 Nx=6                       $ cascode keeps the sink below 0.6 V
Xmt    ct   ib   vss  vss sg13_lv_nmos w=2u l=0.5u m=60      $ 60 units, 3 mA

.ends clk_amp
