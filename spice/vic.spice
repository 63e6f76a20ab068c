* vic
*-------------------------------------------------------------------------------
* vic.spice  degenerated V-to-I converter and mirror rails
*-------------------------------------------------------------------------------
.subckt vic inp inn railp railn ib vcc vss
* bias
XMb   ib   ib   vss  vss sg13_lv_nmos w=2u l=0.5u       $ unit diode for the 50 uA reference

* degenerated pair, one tail per emitter
XQp   railp inp  emp  vss npn13G2 Nx=4                  $ 0.15 mA per Nx keeps VBE low
XQn   railn inn  emn  vss npn13G2 Nx=4
XRe   emp  emn  vss  rppd w=1u l=2.8u                   $ 790 ohm, 2 % linear over +-300 mV
XMp   emp  ib   vss  vss sg13_lv_nmos w=2u l=0.5u m=12  $ 12 units, 0.6 mA
XMn   emn  ib   vss  vss sg13_lv_nmos w=2u l=0.5u m=12

* rail diodes
XQrp  vcc  vcc  railp vss npn13G2 Nx=2                  $ 0.3 mA per Nx at balance
XQrn  vcc  vcc  railn vss npn13G2 Nx=2
.ends vic
