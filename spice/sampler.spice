* sampler
*-------------------------------------------------------------------------------
* sampler.spice  switched-follower track and hold
*-------------------------------------------------------------------------------
.subckt sampler inp inn trkp trkn outp outn ib vcc vss
* bias
XMb   ib   ib   vss  vss sg13_lv_nmos w=2u l=0.5u       $ unit diode for the 50 uA reference

* dump diode, keeps the dump collectors below 1.4 V VCE
XQd   vcc  vcc  dump vss npn13G2 Nx=4                   $ 0.8 to 1.6 mA of dumped current

* followers, held on the emitter, base resistor in two halves
XRap  inp  tapp vss  rppd w=1u l=3.15u                  $ 880 ohm each, 0.7 V drop at 0.4 mA
XRbp  tapp basep vss rppd w=1u l=3.15u
XRan  inn  tapn vss  rppd w=1u l=3.15u
XRbn  tapn basen vss rppd w=1u l=3.15u
XQfp  vcc  basep outp vss npn13G2 Nx=2                  $ 0.4 mA per Nx in track
XQfn  vcc  basen outn vss npn13G2 Nx=2
XChp  outp vss  cap_cmim w=10u l=10u                    $ 150 fF hold
XChn  outn vss  cap_cmim w=10u l=10u

* track switches, dump while holding
XQtp  outp trkp tailtp vss npn13G2 Nx=2                 $ 0.4 mA per Nx
XQtdp dump trkn tailtp vss npn13G2 Nx=2
XQtn  outn trkp tailtn vss npn13G2 Nx=2
XQtdn dump trkn tailtn vss npn13G2 Nx=2
XMtp  tailtp ib vss  vss sg13_lv_nmos w=2u l=0.5u m=16  $ 16 units, 0.8 mA
XMtn  tailtn ib vss  vss sg13_lv_nmos w=2u l=0.5u m=16

* hold pull-down, dump while tracking
* The clock puts the switch emitters near vcc - 2 V, so a cascode takes the
* follower base's pad level. Its base sits on the resistor's midpoint, which
* keeps its VCE near one VBE at the hold edge and its VBC at 0.35 V in hold.
XQcp  basep tapp casp vss npn13G2 Nx=1                  $ least load on the follower base
XQcn  basen tapn casn vss npn13G2 Nx=1
XQhp  casp trkn tailhp vss npn13G2 Nx=1                 $ 0.4 mA per Nx
XQhdp dump trkp tailhp vss npn13G2 Nx=1
XQhn  casn trkn tailhn vss npn13G2 Nx=1
XQhdn dump trkp tailhn vss npn13G2 Nx=1
XMhp  tailhp ib vss  vss sg13_lv_nmos w=2u l=0.5u m=8   $ 8 units, 0.4 mA
XMhn  tailhn ib vss  vss sg13_lv_nmos w=2u l=0.5u m=8
.ends sampler
