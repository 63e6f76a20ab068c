* div8
*-------------------------------------------------------------------------------
* div8.spice  CML divide-by-four, eight phases
*-------------------------------------------------------------------------------
.subckt div8 clkp clkn ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ib vcc vss
* bias
XMb   ib   ib   vss  vss  sg13_lv_nmos w=2u l=0.5u      $ unit diode for the 50 uA reference

*-------------------------------------------------------------------------------
* Johnson ring of four CML latches
*-------------------------------------------------------------------------------
* Latches 0 and 2 are transparent while clkp is high, 1 and 3 while clkn is
* high, so latch j switches 100 ps after latch j-1. The ring closes crossed
* from latch 3 to latch 0.
* latch 0
XR0p  vcc  q0p  vss  rppd w=1u l=1.3u               $ 400 ohm, 0.42 V swing
XR0n  vcc  q0n  vss  rppd w=1u l=1.3u
XQ0d1 q0n  q3n  ed0  vss  npn13G2 Nx=1              $ 1 mA, fastest at Nx = 1
XQ0d2 q0p  q3p  ed0  vss  npn13G2 Nx=1
XQ0h1 q0n  q0p  eh0  vss  npn13G2 Nx=1
XQ0h2 q0p  q0n  eh0  vss  npn13G2 Nx=1
XQ0c1 ed0  clkp et0  vss  npn13G2 Nx=1
XQ0c2 eh0  clkn et0  vss  npn13G2 Nx=1
XM0t  et0  ib   vss  vss  sg13_lv_nmos w=2u l=0.5u m=20 $ 20 units, 1 mA

* latch 1
XR1p  vcc  q1p  vss  rppd w=1u l=1.3u
XR1n  vcc  q1n  vss  rppd w=1u l=1.3u
XQ1d1 q1n  q0p  ed1  vss  npn13G2 Nx=1
XQ1d2 q1p  q0n  ed1  vss  npn13G2 Nx=1
XQ1h1 q1n  q1p  eh1  vss  npn13G2 Nx=1
XQ1h2 q1p  q1n  eh1  vss  npn13G2 Nx=1
XQ1c1 ed1  clkn et1  vss  npn13G2 Nx=1
XQ1c2 eh1  clkp et1  vss  npn13G2 Nx=1
XM1t  et1  ib   vss  vss  sg13_lv_nmos w=2u l=0.5u m=20

* latch 2
XR2p  vcc  q2p  vss  rppd w=1u l=1.3u
XR2n  vcc  q2n  vss  rppd w=1u l=1.3u
XQ2d1 q2n  q1p  ed2  vss  npn13G2 Nx=1
XQ2d2 q2p  q1n  ed2  vss  npn13G2 Nx=1
XQ2h1 q2n  q2p  eh2  vss  npn13G2 Nx=1
XQ2h2 q2p  q2n  eh2  vss  npn13G2 Nx=1
XQ2c1 ed2  clkp et2  vss  npn13G2 Nx=1
XQ2c2 eh2  clkn et2  vss  npn13G2 Nx=1
XM2t  et2  ib   vss  vss  sg13_lv_nmos w=2u l=0.5u m=20

* latch 3
XR3p  vcc  q3p  vss  rppd w=1u l=1.3u
XR3n  vcc  q3n  vss  rppd w=1u l=1.3u
XQ3d1 q3n  q2p  ed3  vss  npn13G2 Nx=1
XQ3d2 q3p  q2n  ed3  vss  npn13G2 Nx=1
XQ3h1 q3n  q3p  eh3  vss  npn13G2 Nx=1
XQ3h2 q3p  q3n  eh3  vss  npn13G2 Nx=1
XQ3c1 ed3  clkn et3  vss  npn13G2 Nx=1
XQ3c2 eh3  clkp et3  vss  npn13G2 Nx=1
XM3t  et3  ib   vss  vss  sg13_lv_nmos w=2u l=0.5u m=20

*-------------------------------------------------------------------------------
* output followers
*-------------------------------------------------------------------------------
* The pull-downs are resistors, not NMOS sinks, because the phases reach 1.75 V
* at fast_cold, past what an sg13_lv drain may see.
XQf0  vcc  q0p  ph0  vss  npn13G2 Nx=1              $ 0.5 mA
XQf1  vcc  q1p  ph1  vss  npn13G2 Nx=1
XQf2  vcc  q2p  ph2  vss  npn13G2 Nx=1
XQf3  vcc  q3p  ph3  vss  npn13G2 Nx=1
XQf4  vcc  q0n  ph4  vss  npn13G2 Nx=1
XQf5  vcc  q1n  ph5  vss  npn13G2 Nx=1
XQf6  vcc  q2n  ph6  vss  npn13G2 Nx=1
XQf7  vcc  q3n  ph7  vss  npn13G2 Nx=1
XRf0  ph0  vss  vss  rppd w=0.5u l=5.4u             $ 2.9 kohm, 0.5 mA at vcc - 1.05 V
XRf1  ph1  vss  vss  rppd w=0.5u l=5.4u
XRf2  ph2  vss  vss  rppd w=0.5u l=5.4u
XRf3  ph3  vss  vss  rppd w=0.5u l=5.4u
XRf4  ph4  vss  vss  rppd w=0.5u l=5.4u
XRf5  ph5  vss  vss  rppd w=0.5u l=5.4u
XRf6  ph6  vss  vss  rppd w=0.5u l=5.4u
XRf7  ph7  vss  vss  rppd w=0.5u l=5.4u
.ends div8
