* phase_buf
*-------------------------------------------------------------------------------
* phase_buf.spice  track clock and mid-phase latch clock
*-------------------------------------------------------------------------------
.subckt phase_buf ap an bp bn cp cn dp dn trkp trkn latp latn ib vcc vss
* bias
XMb   ib  ib  vss vss sg13_lv_nmos w=2u l=0.5u      $ unit diode for the 50 uA reference
XRcb  vcc cb  vss rppd w=1u l=0.55u                 $ 200 ohm, cascode bases one resistor from vcc

*-------------------------------------------------------------------------------
* track clock: A lifted and slowed, then A AND B
*-------------------------------------------------------------------------------
* The RC on the lifted A matches the delay of the latch-clock sum, so that the
* latch clock trails the hold edge by 250 ps at every corner.
XRa0  vcc ma  vss rppd w=1u l=4.0u                  $ 1.1 kohm, high level vcc - 0.42 V
XRap  ma  ap1 vss rppd w=1u l=5.55u                 $ 1.5 kohm, 0.58 V swing against the AND offset
XRan  ma  an1 vss rppd w=1u l=5.55u
XCa   ap1 an1 cap_cmim w=3.78u l=3.78u              $ 22 fF, 55 ps delay
XQa1  an1 ap  ea  vss npn13G2 Nx=1                  $ 0.35 mA
XQa2  ap1 an  ea  vss npn13G2 Nx=1
XMa   ea  ib  vss vss sg13_lv_nmos w=2u l=0.5u m=7  $ 7 units, 0.35 mA

* AND, the falling edge follows A while B is high
XRt0  vcc mt  vss rppd w=1u l=1.5u                  $ 450 ohm, high level vcc - 0.3 V
XRtp  mt  tp  vss rppd w=1u l=2.06u                 $ 590 ohm, 0.4 V swing
XRtn  mt  tn  vss rppd w=1u l=2.06u
XQtcp tp  cb  xp  vss npn13G2 Nx=1                  $ cascodes keep the pairs under 1.4 V VCE
XQtcn tn  cb  xn  vss npn13G2 Nx=1
XQu1  xn  ap1 eu  vss npn13G2 Nx=1                  $ 0.6 mA
XQu2  xp  an1 eu  vss npn13G2 Nx=1
XQl1  eu  bp  el  vss npn13G2 Nx=1
XQl2  xp  bn  el  vss npn13G2 Nx=1
XMl   el  ib  vss vss sg13_lv_nmos w=2u l=0.5u m=12 $ 12 units, 0.6 mA

*-------------------------------------------------------------------------------
* latch clock: linear sum of C and D, then a limiter
*-------------------------------------------------------------------------------
* Each pair stays linear over the phase swing and the load RC slows the sum to
* about 100 ps edges, so it crosses zero once, halfway between C and D.
XRs0  vcc ms  vss rppd w=1u l=3.4u                  $ 940 ohm, high level vcc - 0.62 V
XRsp  ms  sp  vss rppd w=1u l=2.24u                 $ 640 ohm, 0.42 V swing
XRsn  ms  sn  vss rppd w=1u l=2.24u
XCs   sp  sn  cap_cmim w=4.36u l=4.36u              $ 29 fF, sets the slow sum
XQc1  sn  cp  ec1 vss npn13G2 Nx=1                  $ 0.15 mA per side
XQc2  sp  cn  ec2 vss npn13G2 Nx=1
XRc   ec1 ec2 vss rppd w=0.5u l=3.7u                $ 2 kohm, linear to 0.3 V differential
XMc1  ec1 ib  vss vss sg13_lv_nmos w=2u l=0.5u m=3  $ 3 units, 0.15 mA
XMc2  ec2 ib  vss vss sg13_lv_nmos w=2u l=0.5u m=3
XQd1  sn  dp  ed1 vss npn13G2 Nx=1
XQd2  sp  dn  ed2 vss npn13G2 Nx=1
XRd   ed1 ed2 vss rppd w=0.5u l=3.7u
XMd1  ed1 ib  vss vss sg13_lv_nmos w=2u l=0.5u m=3
XMd2  ed2 ib  vss vss sg13_lv_nmos w=2u l=0.5u m=3

* limiter
XRm0  vcc mm  vss rppd w=1u l=1.5u                  $ 450 ohm, high level vcc - 0.3 V
XRmp  mm  lp  vss rppd w=1u l=2.06u                 $ 590 ohm, 0.4 V swing
XRmn  mm  ln  vss rppd w=1u l=2.06u
XQmcp lp  cb  yp  vss npn13G2 Nx=1
XQmcn ln  cb  yn  vss npn13G2 Nx=1
XQm1  yn  sp  em  vss npn13G2 Nx=1                  $ 0.6 mA
XQm2  yp  sn  em  vss npn13G2 Nx=1
XMm   em  ib  vss vss sg13_lv_nmos w=2u l=0.5u m=12 $ 12 units, 0.6 mA

*-------------------------------------------------------------------------------
* output followers
*-------------------------------------------------------------------------------
* The follower collectors sit 0.55 V below vcc, so their VCE stays under 1.4 V
* with the outputs at vcc - 1.6 V. The pull-downs are resistors because the
* outputs reach 1.5 V at fast_cold, past what an sg13_lv drain may see.
XRce  vcc ce  vss rppd w=4u l=3.0u                  $ 210 ohm, 2.6 mA of follower current
XQtp  ce  tp  trkp vss npn13G2 Nx=1                 $ 0.7 mA
XQtn  ce  tn  trkn vss npn13G2 Nx=1
XRtkp trkp vss vss rppd w=0.5u l=2.92u              $ 1.6 kohm, 0.7 mA into 50 fF
XRtkn trkn vss vss rppd w=0.5u l=2.92u
XQlp  ce  lp  latp vss npn13G2 Nx=1                 $ 0.55 mA
XQln  ce  ln  latn vss npn13G2 Nx=1
XRlkp latp vss vss rppd w=0.5u l=3.7u               $ 2 kohm, 0.55 mA into 40 fF
XRlkn latn vss vss rppd w=0.5u l=3.7u
.ends phase_buf
