* lane
*-------------------------------------------------------------------------------
* lane.spice  Drole receive lane, top level
*-------------------------------------------------------------------------------
.subckt lane dp dn cip cin cqp cqn
+ c0 c1 c2 c3 c4 c5
+ tapre0 tapre1 tapre2 tapre3 tapres tapo10 tapo11 tapo12 tapo13 tapo1s tapo20 tapo21 tapo22 tapo23 tapo2s
+ tbpre0 tbpre1 tbpre2 tbpre3 tbpres tbpo10 tbpo11 tbpo12 tbpo13 tbpo1s tbpo20 tbpo21 tbpo22 tbpo23 tbpo2s
+ o00 o01 o02 o03 o04 o05
+ o10 o11 o12 o13 o14 o15
+ o20 o21 o22 o23 o24 o25
+ o30 o31 o32 o33 o34 o35
+ o40 o41 o42 o43 o44 o45
+ o50 o51 o52 o53 o54 o55
+ o60 o61 o62 o63 o64 o65
+ o70 o71 o72 o73 o74 o75
+ en_data en_clk
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 clk312
+ vcc_term vcc_smp vcc_vic vcc_lat vcc_c2c vcc_amp vcc_int vcc_div vcc_pb vcc_bias
+ vdd_dac vdd_c2c vdd_dmx vdd_int vdd_bias vss_tap vss_dac vss

*-------------------------------------------------------------------------------
* pads
*-------------------------------------------------------------------------------
xtermd  dp  dn  dpi  dni  vcc_term vss rx_term
xtermi  cip cin cipi cini vcc_term vss rx_term
xtermq  cqp cqn cqpi cqni vcc_term vss rx_term

*-------------------------------------------------------------------------------
* clock path
*-------------------------------------------------------------------------------
xampi   cipi cini aip ain ib_camp0 vcc_amp vss clk_amp
xampq   cqpi cqni aqp aqn ib_camp1 vcc_amp vss clk_amp
xinterp aip ain aqp aqn pip pin c0 c1 c2 c3 c4 c5 clk312 en_clk ib_int vcc_int vdd_int vss interp
xdiv    pip pin ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ib_div vcc_div vss div8

* phase buffer k takes ph k, k+1 for its track clock and ph k+6, k+7 for its latch clock
xpb0    ph0 ph4 ph1 ph5 ph6 ph2 ph7 ph3 trkp0 trkn0 latp0 latn0 ib_pb0 vcc_pb vss phase_buf
xpb1    ph1 ph5 ph2 ph6 ph7 ph3 ph0 ph4 trkp1 trkn1 latp1 latn1 ib_pb1 vcc_pb vss phase_buf
xpb2    ph2 ph6 ph3 ph7 ph0 ph4 ph1 ph5 trkp2 trkn2 latp2 latn2 ib_pb2 vcc_pb vss phase_buf
xpb3    ph3 ph7 ph4 ph0 ph1 ph5 ph2 ph6 trkp3 trkn3 latp3 latn3 ib_pb3 vcc_pb vss phase_buf
xpb4    ph4 ph0 ph5 ph1 ph2 ph6 ph3 ph7 trkp4 trkn4 latp4 latn4 ib_pb4 vcc_pb vss phase_buf
xpb5    ph5 ph1 ph6 ph2 ph3 ph7 ph4 ph0 trkp5 trkn5 latp5 latn5 ib_pb5 vcc_pb vss phase_buf
xpb6    ph6 ph2 ph7 ph3 ph4 ph0 ph5 ph1 trkp6 trkn6 latp6 latn6 ib_pb6 vcc_pb vss phase_buf
xpb7    ph7 ph3 ph0 ph4 ph5 ph1 ph6 ph2 trkp7 trkn7 latp7 latn7 ib_pb7 vcc_pb vss phase_buf

*-------------------------------------------------------------------------------
* samplers and V-to-I converters
*-------------------------------------------------------------------------------
xsmp0   dpi dni trkp0 trkn0 hp0 hn0 ib_smp0 vcc_smp vss sampler
xsmp1   dpi dni trkp1 trkn1 hp1 hn1 ib_smp1 vcc_smp vss sampler
xsmp2   dpi dni trkp2 trkn2 hp2 hn2 ib_smp2 vcc_smp vss sampler
xsmp3   dpi dni trkp3 trkn3 hp3 hn3 ib_smp3 vcc_smp vss sampler
xsmp4   dpi dni trkp4 trkn4 hp4 hn4 ib_smp4 vcc_smp vss sampler
xsmp5   dpi dni trkp5 trkn5 hp5 hn5 ib_smp5 vcc_smp vss sampler
xsmp6   dpi dni trkp6 trkn6 hp6 hn6 ib_smp6 vcc_smp vss sampler
xsmp7   dpi dni trkp7 trkn7 hp7 hn7 ib_smp7 vcc_smp vss sampler
xvic0   hp0 hn0 rp0 rn0 ib_vic0 vcc_vic vss vic
xvic1   hp1 hn1 rp1 rn1 ib_vic1 vcc_vic vss vic
xvic2   hp2 hn2 rp2 rn2 ib_vic2 vcc_vic vss vic
xvic3   hp3 hn3 rp3 rn3 ib_vic3 vcc_vic vss vic
xvic4   hp4 hn4 rp4 rn4 ib_vic4 vcc_vic vss vic
xvic5   hp5 hn5 rp5 rn5 ib_vic5 vcc_vic vss vic
xvic6   hp6 hn6 rp6 rn6 ib_vic6 vcc_vic vss vic
xvic7   hp7 hn7 rp7 rn7 ib_vic7 vcc_vic vss vic

*-------------------------------------------------------------------------------
* taps: slice k reads VIC k+1 (pre), k (cursor), k-1 and k-2 (post)
* slices 0 to 6 share code set a, slice 7 has set b, the cursor is fixed at 15
*-------------------------------------------------------------------------------
xtpre0 rp1 rn1 sp0 sn0 neu0 tapre0 tapre1 tapre2 tapre3 tapres nb vref vss_tap tap
xtcur0 rp0 rn0 sp0 sn0 neu0 vdd_dac vdd_dac vdd_dac vdd_dac vss nb vref vss_tap tap
xtpo10 rp7 rn7 sp0 sn0 neu0 tapo10 tapo11 tapo12 tapo13 tapo1s nb vref vss_tap tap
xtpo20 rp6 rn6 sp0 sn0 neu0 tapo20 tapo21 tapo22 tapo23 tapo2s nb vref vss_tap tap

xtpre1 rp2 rn2 sp1 sn1 neu1 tapre0 tapre1 tapre2 tapre3 tapres nb vref vss_tap tap
xtcur1 rp1 rn1 sp1 sn1 neu1 vdd_dac vdd_dac vdd_dac vdd_dac vss nb vref vss_tap tap
xtpo11 rp0 rn0 sp1 sn1 neu1 tapo10 tapo11 tapo12 tapo13 tapo1s nb vref vss_tap tap
xtpo21 rp7 rn7 sp1 sn1 neu1 tapo20 tapo21 tapo22 tapo23 tapo2s nb vref vss_tap tap

xtpre2 rp3 rn3 sp2 sn2 neu2 tapre0 tapre1 tapre2 tapre3 tapres nb vref vss_tap tap
xtcur2 rp2 rn2 sp2 sn2 neu2 vdd_dac vdd_dac vdd_dac vdd_dac vss nb vref vss_tap tap
xtpo12 rp1 rn1 sp2 sn2 neu2 tapo10 tapo11 tapo12 tapo13 tapo1s nb vref vss_tap tap
xtpo22 rp0 rn0 sp2 sn2 neu2 tapo20 tapo21 tapo22 tapo23 tapo2s nb vref vss_tap tap

xtpre3 rp4 rn4 sp3 sn3 neu3 tapre0 tapre1 tapre2 tapre3 tapres nb vref vss_tap tap
xtcur3 rp3 rn3 sp3 sn3 neu3 vdd_dac vdd_dac vdd_dac vdd_dac vss nb vref vss_tap tap
xtpo13 rp2 rn2 sp3 sn3 neu3 tapo10 tapo11 tapo12 tapo13 tapo1s nb vref vss_tap tap
xtpo23 rp1 rn1 sp3 sn3 neu3 tapo20 tapo21 tapo22 tapo23 tapo2s nb vref vss_tap tap

xtpre4 rp5 rn5 sp4 sn4 neu4 tapre0 tapre1 tapre2 tapre3 tapres nb vref vss_tap tap
xtcur4 rp4 rn4 sp4 sn4 neu4 vdd_dac vdd_dac vdd_dac vdd_dac vss nb vref vss_tap tap
xtpo14 rp3 rn3 sp4 sn4 neu4 tapo10 tapo11 tapo12 tapo13 tapo1s nb vref vss_tap tap
xtpo24 rp2 rn2 sp4 sn4 neu4 tapo20 tapo21 tapo22 tapo23 tapo2s nb vref vss_tap tap

xtpre5 rp6 rn6 sp5 sn5 neu5 tapre0 tapre1 tapre2 tapre3 tapres nb vref vss_tap tap
xtcur5 rp5 rn5 sp5 sn5 neu5 vdd_dac vdd_dac vdd_dac vdd_dac vss nb vref vss_tap tap
xtpo15 rp4 rn4 sp5 sn5 neu5 tapo10 tapo11 tapo12 tapo13 tapo1s nb vref vss_tap tap
xtpo25 rp3 rn3 sp5 sn5 neu5 tapo20 tapo21 tapo22 tapo23 tapo2s nb vref vss_tap tap

xtpre6 rp7 rn7 sp6 sn6 neu6 tapre0 tapre1 tapre2 tapre3 tapres nb vref vss_tap tap
xtcur6 rp6 rn6 sp6 sn6 neu6 vdd_dac vdd_dac vdd_dac vdd_dac vss nb vref vss_tap tap
xtpo16 rp5 rn5 sp6 sn6 neu6 tapo10 tapo11 tapo12 tapo13 tapo1s nb vref vss_tap tap
xtpo26 rp4 rn4 sp6 sn6 neu6 tapo20 tapo21 tapo22 tapo23 tapo2s nb vref vss_tap tap

xtpre7 rp0 rn0 sp7 sn7 neu7 tbpre0 tbpre1 tbpre2 tbpre3 tbpres nb vref vss_tap tap
xtcur7 rp7 rn7 sp7 sn7 neu7 vdd_dac vdd_dac vdd_dac vdd_dac vss nb vref vss_tap tap
xtpo17 rp6 rn6 sp7 sn7 neu7 tbpo10 tbpo11 tbpo12 tbpo13 tbpo1s nb vref vss_tap tap
xtpo27 rp5 rn5 sp7 sn7 neu7 tbpo20 tbpo21 tbpo22 tbpo23 tbpo2s nb vref vss_tap tap

*-------------------------------------------------------------------------------
* offset DACs, latches and converters
*-------------------------------------------------------------------------------
xdac0   sp0 sn0 o00 o01 o02 o03 o04 o05 ib_dac0 vcc_lat vdd_dac vss_dac offset_dac
xdac1   sp1 sn1 o10 o11 o12 o13 o14 o15 ib_dac1 vcc_lat vdd_dac vss_dac offset_dac
xdac2   sp2 sn2 o20 o21 o22 o23 o24 o25 ib_dac2 vcc_lat vdd_dac vss_dac offset_dac
xdac3   sp3 sn3 o30 o31 o32 o33 o34 o35 ib_dac3 vcc_lat vdd_dac vss_dac offset_dac
xdac4   sp4 sn4 o40 o41 o42 o43 o44 o45 ib_dac4 vcc_lat vdd_dac vss_dac offset_dac
xdac5   sp5 sn5 o50 o51 o52 o53 o54 o55 ib_dac5 vcc_lat vdd_dac vss_dac offset_dac
xdac6   sp6 sn6 o60 o61 o62 o63 o64 o65 ib_dac6 vcc_lat vdd_dac vss_dac offset_dac
xdac7   sp7 sn7 o70 o71 o72 o73 o74 o75 ib_dac7 vcc_lat vdd_dac vss_dac offset_dac
xlat0   sp0 sn0 neu0 latp0 latn0 ib_lat0 vcc_lat vss latch
xlat1   sp1 sn1 neu1 latp1 latn1 ib_lat1 vcc_lat vss latch
xlat2   sp2 sn2 neu2 latp2 latn2 ib_lat2 vcc_lat vss latch
xlat3   sp3 sn3 neu3 latp3 latn3 ib_lat3 vcc_lat vss latch
xlat4   sp4 sn4 neu4 latp4 latn4 ib_lat4 vcc_lat vss latch
xlat5   sp5 sn5 neu5 latp5 latn5 ib_lat5 vcc_lat vss latch
xlat6   sp6 sn6 neu6 latp6 latn6 ib_lat6 vcc_lat vss latch
xlat7   sp7 sn7 neu7 latp7 latn7 ib_lat7 vcc_lat vss latch
xcd0    sp0 sn0 d0 vcc_c2c vdd_c2c vss cml2cmos
xcd1    sp1 sn1 d1 vcc_c2c vdd_c2c vss cml2cmos
xcd2    sp2 sn2 d2 vcc_c2c vdd_c2c vss cml2cmos
xcd3    sp3 sn3 d3 vcc_c2c vdd_c2c vss cml2cmos
xcd4    sp4 sn4 d4 vcc_c2c vdd_c2c vss cml2cmos
xcd5    sp5 sn5 d5 vcc_c2c vdd_c2c vss cml2cmos
xcd6    sp6 sn6 d6 vcc_c2c vdd_c2c vss cml2cmos
xcd7    sp7 sn7 d7 vcc_c2c vdd_c2c vss cml2cmos
xcc0    ph0 ph4 ck0 vcc_c2c vdd_c2c vss cml2cmos
xcc1    ph1 ph5 ck1 vcc_c2c vdd_c2c vss cml2cmos
xcc2    ph2 ph6 ck2 vcc_c2c vdd_c2c vss cml2cmos
xcc3    ph3 ph7 ck3 vcc_c2c vdd_c2c vss cml2cmos
xcc4    ph4 ph0 ck4 vcc_c2c vdd_c2c vss cml2cmos
xcc5    ph5 ph1 ck5 vcc_c2c vdd_c2c vss cml2cmos
xcc6    ph6 ph2 ck6 vcc_c2c vdd_c2c vss cml2cmos
xcc7    ph7 ph3 ck7 vcc_c2c vdd_c2c vss cml2cmos

*-------------------------------------------------------------------------------
* demultiplexer and bias
*-------------------------------------------------------------------------------
xdmx    d0 d1 d2 d3 d4 d5 d6 d7 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ clk312 en_data vdd_dmx vss demux
xbias   en_data en_clk
+ ib_smp0 ib_smp1 ib_smp2 ib_smp3 ib_smp4 ib_smp5 ib_smp6 ib_smp7
+ ib_vic0 ib_vic1 ib_vic2 ib_vic3 ib_vic4 ib_vic5 ib_vic6 ib_vic7
+ ib_lat0 ib_lat1 ib_lat2 ib_lat3 ib_lat4 ib_lat5 ib_lat6 ib_lat7
+ ib_dac0 ib_dac1 ib_dac2 ib_dac3 ib_dac4 ib_dac5 ib_dac6 ib_dac7
+ ib_pb0 ib_pb1 ib_pb2 ib_pb3 ib_pb4 ib_pb5 ib_pb6 ib_pb7
+ ib_camp0 ib_camp1 ib_int ib_div
+ nb vref vcc_bias vdd_bias vss bias

.ends lane
