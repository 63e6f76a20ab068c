* offset_dac
*-------------------------------------------------------------------------------
* offset_dac.spice  6-bit offset-binary current DAC with cascodes
*-------------------------------------------------------------------------------
.subckt offset_dac sump sumn o0 o1 o2 o3 o4 o5 ib vcc vdd vss

* cascode bias
* Two diodes and a small drop from vss put the cascode emitters near
* VBE + 0.15 V, so the switches stay below 1.32 V and the PMOS side has gate drive.
xbiasres  vcc cascode vss rhigh w=1u l=7u  ; about 80 uA at tt
xbiastop  cascode cascode mid vss npn13G2 Nx=1
xbiasbot  mid mid lift vss npn13G2 Nx=1
xbiaslift lift vss vss rppd w=1u l=5.5u  ; 1.5 kohm

* cascodes
xcascodep sump cascode emitp vss npn13G2 Nx=1  ; 0.53 mA at most
xcascoden sumn cascode emitn vss npn13G2 Nx=1

* unit mirror
* Long devices at 8.3 uA a finger for matching, so the midscale step stays
* within a fraction of an LSB.
xref ib ib vss vss sg13_lv_nmos w=2u l=2u m=6  ; 50 uA over six fingers

* keep-alive legs
* One unit always flows in each cascode, so neither emitter floats up at the
* end codes.
xkeepp emitp ib vss vss sg13_lv_nmos w=2u l=2u m=1
xkeepn emitn ib vss vss sg13_lv_nmos w=2u l=2u m=1

* binary legs
xsource0 leg0 ib vss vss sg13_lv_nmos w=2u l=2u m=1
xsource1 leg1 ib vss vss sg13_lv_nmos w=2u l=2u m=2
xsource2 leg2 ib vss vss sg13_lv_nmos w=2u l=2u m=4
xsource3 leg3 ib vss vss sg13_lv_nmos w=2u l=2u m=8
xsource4 leg4 ib vss vss sg13_lv_nmos w=2u l=2u m=16
xsource5 leg5 ib vss vss sg13_lv_nmos w=2u l=2u m=32

* leg steering
* A set bit pulls its leg from sumn, so a higher code raises sump - sumn.
* Complementary switches leave each leg drain near the cascode emitters in
* both states, which keeps the common mode independent of the code.
xsetn0 emitn o0 leg0 vss   sg13_lv_nmos w=2u l=0.13u m=1
xsetn1 emitn o1 leg1 vss   sg13_lv_nmos w=2u l=0.13u m=1
xsetn2 emitn o2 leg2 vss   sg13_lv_nmos w=2u l=0.13u m=2
xsetn3 emitn o3 leg3 vss   sg13_lv_nmos w=2u l=0.13u m=4
xsetn4 emitn o4 leg4 vss   sg13_lv_nmos w=2u l=0.13u m=8
xsetn5 emitn o5 leg5 vss   sg13_lv_nmos w=2u l=0.13u m=16
xclrp0 leg0  o0 emitp emitp sg13_lv_pmos w=2u l=0.13u m=1
xclrp1 leg1  o1 emitp emitp sg13_lv_pmos w=2u l=0.13u m=1
xclrp2 leg2  o2 emitp emitp sg13_lv_pmos w=2u l=0.13u m=2
xclrp3 leg3  o3 emitp emitp sg13_lv_pmos w=2u l=0.13u m=4
xclrp4 leg4  o4 emitp emitp sg13_lv_pmos w=2u l=0.13u m=8
xclrp5 leg5  o5 emitp emitp sg13_lv_pmos w=2u l=0.13u m=16

.ends offset_dac
