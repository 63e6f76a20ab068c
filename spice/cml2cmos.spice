* cml2cmos
*-------------------------------------------------------------------------------
* cml2cmos.spice  CML to CMOS converter for slice and clock
*-------------------------------------------------------------------------------
.subckt cml2cmos inp inn out vcc vdd vss

* tail reference
xrref   vcc   nref  vss  rppd w=0.5u l=50u          ; about 50 uA
xqref   nref  nref  eref vss npn13G2 Nx=1
xreref  eref  vss   vss  rppd w=0.5u l=13u          ; 0.35 V, swamps VBE spread

* input pair
* The pair takes the input directly, because an input follower would see
* 2 V across it on the low clock phase. The common drop in xrcm keeps VCE
* within 1.6 V at the clock crossing (vcc - 1.05 V, slow_cold).
xrcm    vcc   top   vss  rppd w=1u l=6u             ; 0.4 to 0.6 V, pair and followers
xrlp    top   xp    vss  rppd w=1u l=4u             ; 0.26 V swing
xrln    top   xn    vss  rppd w=1u l=4u
xq1     xp    inp   tail vss npn13G2 Nx=1           ; 2 to 7 fF per input
xq2     xn    inn   tail vss npn13G2 Nx=1
xqt     tail  nref  et   vss npn13G2 Nx=1           ; 0.2 mA, small to keep the tail node light
xret    et    vss   vss  rppd w=2u l=13u

* followers and ground-referenced level shift
xq3     top   xp    fp   vss npn13G2 Nx=1           ; collector on top, VCE near 1 V
xq4     top   xn    fn   vss npn13G2 Nx=1
xr1p    fp    bp    vss  rppd w=0.5u l=6.5u
xr1n    fn    bn    vss  rppd w=0.5u l=6.5u
xr2p    bp    dia   vss  rppd w=0.5u l=3.5u         ; k = 0.35 of the follower level above the diode
xr2n    bn    dia   vss  rppd w=0.5u l=3.5u
xqd     dia   dia   vss  vss npn13G2 Nx=2           ; holds the crossing bases one VBE up

* crossing pair, collectors in the vdd domain
xq5     cp    bp    ec   vss npn13G2 Nx=1
xq6     cn    bn    ec   vss npn13G2 Nx=1
xrt     ec    vss   vss  rppd w=1u l=1.7u           ; about 0.25 mA at tt

* current comparator
xp1     cp    cp    vdd  vdd  sg13_lv_pmos w=6u l=0.13u   ; VSG near 0.65 V, keeps VCE above 0.3 V
xp2     cn    cn    vdd  vdd  sg13_lv_pmos w=6u l=0.13u
xp3     cmp   cp    vdd  vdd  sg13_lv_pmos w=6u l=0.13u
xp4     mir   cn    vdd  vdd  sg13_lv_pmos w=6u l=0.13u
xn1     mir   mir   vss  vss  sg13_lv_nmos w=2u l=0.13u
xn2     cmp   mir   vss  vss  sg13_lv_nmos w=2u l=0.13u

* output inverter
xp5     out   cmp   vdd  vdd  sg13_lv_pmos w=2u l=0.13u   ; one TSPC input and 10 fF
xn5     out   cmp   vss  vss  sg13_lv_nmos w=1u l=0.13u
.ends cml2cmos
