* frontend bench: rx_term, eight samplers and one vic
*-------------------------------------------------------------------------------
* frontend.spice  data pad, samplers and V-to-I converter
*-------------------------------------------------------------------------------
.param vhi = {vcc-1.15}  vlo = {vcc-1.55}

*-------------------------------------------------------------------------------
* supplies, one per block
*-------------------------------------------------------------------------------
Vterm vterm 0 {vcc}
Vsmp  vsmp  0 {vcc}
Vvic  vvic  0 {vcc}
Vlin  vlin  0 {vcc}
Vbias vbias 0 {vcc}
Vtx   vtx   0 {vcc}
Vref  vref  0 {vcc}

*-------------------------------------------------------------------------------
* bench transmitter, 50 ohm per side and a 16 mA steered tail
*-------------------------------------------------------------------------------
* Bits are 100 ps, centred on the hold instants. All ones until 1250 ps, so
* sampler 0 holds a constant input from 400 to 900 ps and takes the small step
* at 1050 ps while tracking, then a pattern, then zeros across its hold at 2000.
Rtxp  vtx  padp 50
Rtxn  vtx  padn 50
Ctxp  padp 0 200f                                   $ transmitter pad and ESD
Ctxn  padn 0 200f
Itxp  padp 0 pwl(
+ 0p 0m 1237.5p 0m 1262.5p 16m 1337.5p 16m 1362.5p 0m 1437.5p 0m
+ 1462.5p 16m 1537.5p 16m 1562.5p 0m 1637.5p 0m 1662.5p 16m 2537.5p 16m
+ 2562.5p 0m 2737.5p 0m 2762.5p 16m 2837.5p 16m 2862.5p 0m 2937.5p 0m
+ 2962.5p 16m 3037.5p 16m 3062.5p 0m 3237.5p 0m 3262.5p 16m )
Itxn  padn 0 pwl(
+ 0p 16m 1237.5p 16m 1262.5p 0m 1337.5p 0m 1362.5p 16m 1437.5p 16m
+ 1462.5p 0m 1537.5p 0m 1562.5p 16m 1637.5p 16m 1662.5p 0m 2537.5p 0m
+ 2562.5p 16m 2737.5p 16m 2762.5p 0m 2837.5p 0m 2862.5p 16m 2937.5p 16m
+ 2962.5p 0m 3037.5p 0m 3062.5p 16m 3237.5p 16m 3262.5p 0m )

* small step for the track time constant, 50 mV on padp
Istep padp 0 pwl(0 0 1037.5p 0 1062.5p 2m 1237.5p 2m 1262.5p 0)

* the same transmitter into an unloaded termination, reference common mode
Rrxp  vref refp 50
Rrxn  vref refn 50
Crxp  refp 0 200f
Crxn  refn 0 200f
Irxp  refp 0 pwl(
+ 0p 0m 1237.5p 0m 1262.5p 16m 1337.5p 16m 1362.5p 0m 1437.5p 0m
+ 1462.5p 16m 1537.5p 16m 1562.5p 0m 1637.5p 0m 1662.5p 16m 2537.5p 16m
+ 2562.5p 0m 2737.5p 0m 2762.5p 16m 2837.5p 16m 2862.5p 0m 2937.5p 0m
+ 2962.5p 16m 3037.5p 16m 3062.5p 0m 3237.5p 0m 3262.5p 16m )
Irxn  refn 0 pwl(
+ 0p 16m 1237.5p 16m 1262.5p 0m 1337.5p 0m 1362.5p 16m 1437.5p 16m
+ 1462.5p 0m 1537.5p 0m 1562.5p 16m 1637.5p 16m 1662.5p 0m 2537.5p 0m
+ 2562.5p 16m 2737.5p 16m 2762.5p 0m 2837.5p 0m 2862.5p 16m 2937.5p 16m
+ 2962.5p 0m 3037.5p 0m 3062.5p 16m 3237.5p 16m 3262.5p 0m )

*-------------------------------------------------------------------------------
* terminations
*-------------------------------------------------------------------------------
Xterm padp padn dp dn vterm 0 rx_term
Xtref refp refn rop ron vref 0 rx_term

*-------------------------------------------------------------------------------
* track clocks, sampler k tracks from 100k + 100 to 100k + 400 ps
*-------------------------------------------------------------------------------
* Trapezoid sources through 100 ohm stand in for phase_buf.
Vkp0 kp0 0 pulse({vlo} {vhi}  87.5p 25p 25p 275p 800p)
Vkn0 kn0 0 pulse({vhi} {vlo}  87.5p 25p 25p 275p 800p)
Vkp1 kp1 0 pulse({vlo} {vhi} 187.5p 25p 25p 275p 800p)
Vkn1 kn1 0 pulse({vhi} {vlo} 187.5p 25p 25p 275p 800p)
Vkp2 kp2 0 pulse({vlo} {vhi} 287.5p 25p 25p 275p 800p)
Vkn2 kn2 0 pulse({vhi} {vlo} 287.5p 25p 25p 275p 800p)
Vkp3 kp3 0 pulse({vlo} {vhi} 387.5p 25p 25p 275p 800p)
Vkn3 kn3 0 pulse({vhi} {vlo} 387.5p 25p 25p 275p 800p)
Vkp4 kp4 0 pulse({vlo} {vhi} 487.5p 25p 25p 275p 800p)
Vkn4 kn4 0 pulse({vhi} {vlo} 487.5p 25p 25p 275p 800p)
Vkp5 kp5 0 pulse({vlo} {vhi} 587.5p 25p 25p 275p 800p)
Vkn5 kn5 0 pulse({vhi} {vlo} 587.5p 25p 25p 275p 800p)
Vkp6 kp6 0 pulse({vlo} {vhi} 687.5p 25p 25p 275p 800p)
Vkn6 kn6 0 pulse({vhi} {vlo} 687.5p 25p 25p 275p 800p)
Vkp7 kp7 0 pulse({vlo} {vhi} 787.5p 25p 25p 275p 800p)
Vkn7 kn7 0 pulse({vhi} {vlo} 787.5p 25p 25p 275p 800p)
Rkp0 kp0 trkp0 100
Rkn0 kn0 trkn0 100
Rkp1 kp1 trkp1 100
Rkn1 kn1 trkn1 100
Rkp2 kp2 trkp2 100
Rkn2 kn2 trkn2 100
Rkp3 kp3 trkp3 100
Rkn3 kn3 trkn3 100
Rkp4 kp4 trkp4 100
Rkn4 kn4 trkn4 100
Rkp5 kp5 trkp5 100
Rkn5 kn5 trkn5 100
Rkp6 kp6 trkp6 100
Rkn6 kn6 trkn6 100
Rkp7 kp7 trkp7 100
Rkn7 kn7 trkn7 100

*-------------------------------------------------------------------------------
* samplers and vic
*-------------------------------------------------------------------------------
Ibs0  vbias ibs0 50u
Ibs1  vbias ibs1 50u
Ibs2  vbias ibs2 50u
Ibs3  vbias ibs3 50u
Ibs4  vbias ibs4 50u
Ibs5  vbias ibs5 50u
Ibs6  vbias ibs6 50u
Ibs7  vbias ibs7 50u
Xs0   dp dn trkp0 trkn0 hp0 hn0 ibs0 vsmp 0 sampler
Xs1   dp dn trkp1 trkn1 hp1 hn1 ibs1 vsmp 0 sampler
Xs2   dp dn trkp2 trkn2 hp2 hn2 ibs2 vsmp 0 sampler
Xs3   dp dn trkp3 trkn3 hp3 hn3 ibs3 vsmp 0 sampler
Xs4   dp dn trkp4 trkn4 hp4 hn4 ibs4 vsmp 0 sampler
Xs5   dp dn trkp5 trkn5 hp5 hn5 ibs5 vsmp 0 sampler
Xs6   dp dn trkp6 trkn6 hp6 hn6 ibs6 vsmp 0 sampler
Xs7   dp dn trkp7 trkn7 hp7 hn7 ibs7 vsmp 0 sampler

Ibv   vbias ibv 50u
Xv0   hp0 hn0 railp railn ibv vvic 0 vic

* rail load of four taps: the active bases as one Nx = 4 pair with 2.4 mA,
* the four idle bases (about 3.5 fF each) and 30 fF of wire as C per rail
Vsum  sum 0 {vcc-0.5}
Vlp   sum slp 0
Vln   sum sln 0
XQlp  slp railp tape 0 npn13G2 Nx=4
XQln  sln railn tape 0 npn13G2 Nx=4
Itap  tape 0 2.4m
Clp   railp 0 44f
Cln   railn 0 44f

*-------------------------------------------------------------------------------
* vic linearity, DC sweep at the slow_cold hold common mode
*-------------------------------------------------------------------------------
Vcm   vcm 0 {vcc-1.125}
Vdif  dif 0 0
Elp   lin_p vcm dif 0 0.5
Eln   lin_n vcm dif 0 -0.5
Ibl   vbias ibl 50u
Xvl   lin_p lin_n lrailp lrailn ibl vlin 0 vic
Vmp   sum lslp 0
Vmn   sum lsln 0
XQmp  lslp lrailp ltape 0 npn13G2 Nx=4
XQmn  lsln lrailn ltape 0 npn13G2 Nx=4
Iltap ltape 0 2.4m

.option method=gear maxord=2

.control
*-------------------------------------------------------------------------------
* vic linearity, differential rail current from the probe pair
*-------------------------------------------------------------------------------
* The probe pair sees the rails inverted, so its normalised difference is the
* negative of the vic's.
dc Vdif -0.3 0.3 0.01
let lin_x = v(dif)
let lin_y = i(Vlin)*(i(Vmp) - i(Vmn))/(i(Vmp) + i(Vmn))
let lin_xm = mean(lin_x)
let lin_ym = mean(lin_y)
let lin_slope = mean((lin_x - lin_xm)*(lin_y - lin_ym))/mean((lin_x - lin_xm)^2)
let lin_fit = lin_ym + lin_slope*(lin_x - lin_xm)
let vic_linearity_pct = 100*vecmax(abs(lin_y - lin_fit))/vecmax(abs(lin_fit))
let vic_gm_ms = 1000*lin_slope
let vic_full_scale_ma = 1000*vecmax(abs(lin_y))
print vic_linearity_pct vic_gm_ms vic_full_scale_ma

*-------------------------------------------------------------------------------
* transient
*-------------------------------------------------------------------------------
tran 0.5p 3000p 0 1p

* pad common mode over one clock period, against the unloaded copy
let cm_pad = (v(padp) + v(padn))/2
let cm_free = (v(refp) + v(refn))/2
meas tran cm_load avg cm_pad from=1700p to=2500p
meas tran cm_ref avg cm_free from=1700p to=2500p
let pad_cm_drop_mv = 1000*(cm_ref - cm_load)
print pad_cm_drop_mv

* Extremes are taken after 1100 ps, when every sampler has tracked once.
* Track starts pull the hold node down by up to 0.2 V for about 40 ps until
* the follower base recovers, so the vic tail is also given for the holds alone.
let tail_both = min(v(xv0.emp), v(xv0.emn))
meas tran vic_tail_low min tail_both from=1100p to=3000p
meas tran vic_tail_h2 min tail_both from=1250p to=1700p
meas tran vic_tail_h3 min tail_both from=2050p to=2500p
let vic_tail = vic_tail_low
let vic_tail_hold = min(vic_tail_h2, vic_tail_h3)
print vic_tail vic_tail_hold

* follower base pull-down in hold, sampler 0
let drop_p = v(dp) - v(xs0.basep)
let drop_n = v(dn) - v(xs0.basen)
let drop_both = min(drop_p, drop_n)
meas tran drop_h3 min drop_both from=2100p to=2450p
let pulldown_v = drop_h3
print pulldown_v

* switch tails of every sampler, and of sampler 0 away from the clock edges
let smp_tail = min(min(v(xs0.tailtp), v(xs0.tailtn)), min(v(xs0.tailhp), v(xs0.tailhn)))
let smp_tail = min(smp_tail, min(min(v(xs1.tailtp), v(xs1.tailtn)), min(v(xs1.tailhp), v(xs1.tailhn))))
let smp_tail = min(smp_tail, min(min(v(xs2.tailtp), v(xs2.tailtn)), min(v(xs2.tailhp), v(xs2.tailhn))))
let smp_tail = min(smp_tail, min(min(v(xs3.tailtp), v(xs3.tailtn)), min(v(xs3.tailhp), v(xs3.tailhn))))
let smp_tail = min(smp_tail, min(min(v(xs4.tailtp), v(xs4.tailtn)), min(v(xs4.tailhp), v(xs4.tailhn))))
let smp_tail = min(smp_tail, min(min(v(xs5.tailtp), v(xs5.tailtn)), min(v(xs5.tailhp), v(xs5.tailhn))))
let smp_tail = min(smp_tail, min(min(v(xs6.tailtp), v(xs6.tailtn)), min(v(xs6.tailhp), v(xs6.tailhn))))
let smp_tail = min(smp_tail, min(min(v(xs7.tailtp), v(xs7.tailtn)), min(v(xs7.tailhp), v(xs7.tailhn))))
meas tran smp_tail_low min smp_tail from=1100p to=3000p
let smp_tail_0 = min(min(v(xs0.tailtp), v(xs0.tailtn)), min(v(xs0.tailhp), v(xs0.tailhn)))
meas tran smp_tail_h3 min smp_tail_0 from=2100p to=2450p
meas tran smp_tail_t4 min smp_tail_0 from=2600p to=2750p
let sampler_tail = smp_tail_low
let sampler_tail_steady = min(smp_tail_h3, smp_tail_t4)
print sampler_tail sampler_tail_steady

* track time constant from 10-90 % of the 50 mV step, pad edge removed
let dpad = v(padp) - v(padn)
let dhold = v(hp0) - v(hn0)
meas tran pad_a find dpad at=1030p
meas tran pad_b find dpad at=1190p
meas tran hold_a find dhold at=1030p
meas tran hold_b find dhold at=1190p
let pad_10 = pad_a + 0.1*(pad_b - pad_a)
let pad_90 = pad_a + 0.9*(pad_b - pad_a)
let hold_10 = hold_a + 0.1*(hold_b - hold_a)
let hold_90 = hold_a + 0.9*(hold_b - hold_a)
meas tran tp10 when dpad=$&pad_10 fall=1 from=1030p
meas tran tp90 when dpad=$&pad_90 fall=1 from=1030p
meas tran th10 when dhold=$&hold_10 fall=1 from=1030p
meas tran th90 when dhold=$&hold_90 fall=1 from=1030p
let track_tau_ps = 1e12*sqrt((th90 - th10)^2 - (tp90 - tp10)^2)/2.197
print track_tau_ps

* droop after the hold edges at 400 ps (ones) and 2000 ps (zeros)
meas tran hone_50  find dhold at=450p
meas tran hone_150 find dhold at=550p
meas tran hone_250 find dhold at=650p
meas tran hone_350 find dhold at=750p
meas tran hone_450 find dhold at=850p
meas tran hzero_50  find dhold at=2050p
meas tran hzero_150 find dhold at=2150p
meas tran hzero_250 find dhold at=2250p
meas tran hzero_350 find dhold at=2350p
meas tran hzero_450 find dhold at=2450p
let droop_150_mv = 1000*max(abs(hone_150 - hone_50), abs(hzero_150 - hzero_50))
let droop_250_mv = 1000*max(abs(hone_250 - hone_50), abs(hzero_250 - hzero_50))
let droop_350_mv = 1000*max(abs(hone_350 - hone_50), abs(hzero_350 - hzero_50))
let droop_450_mv = 1000*max(abs(hone_450 - hone_50), abs(hzero_450 - hzero_50))
print droop_150_mv droop_250_mv droop_350_mv droop_450_mv

* supply current per block over one clock period
meas tran i_term avg i(Vterm) from=1700p to=2500p
meas tran i_smp  avg i(Vsmp)  from=1700p to=2500p
meas tran i_vic  avg i(Vvic)  from=1700p to=2500p
let term_ma = -1000*i_term/2
let sampler_ma = -1000*i_smp/8
let vic_ma = -1000*i_vic
print term_ma sampler_ma vic_ma

*-------------------------------------------------------------------------------
* device stress, samplers 0 to 7 and the vic
*-------------------------------------------------------------------------------
let st_vce = max(v(vvic) - v(railp), v(vvic) - v(railn))
let st_vce = max(st_vce, max(v(railp) - v(xv0.emp), v(railn) - v(xv0.emn)))
let st_vbr = max(v(xv0.emp) - v(hp0), v(xv0.emn) - v(hn0))
let st_lv = max(max(v(xv0.emp), v(xv0.emn)), v(ibv))
let st_lv = max(st_lv, max(abs(v(xv0.emp) - v(ibv)), abs(v(xv0.emn) - v(ibv))))
let st_vbc = max(v(hp0) - v(railp), v(hn0) - v(railn))
let st_hold = min(v(hp0), v(hn0))
* sampler 0
let st_vce = max(st_vce, max(v(vsmp) - v(hp0), v(vsmp) - v(hn0)))
let st_vce = max(st_vce, max(v(hp0) - v(xs0.tailtp), v(hn0) - v(xs0.tailtn)))
let st_vce = max(st_vce, max(v(xs0.dump) - v(xs0.tailtp), v(xs0.dump) - v(xs0.tailtn)))
let st_vce = max(st_vce, max(v(xs0.basep) - v(xs0.casp), v(xs0.basen) - v(xs0.casn)))
let st_vce = max(st_vce, max(v(xs0.casp) - v(xs0.tailhp), v(xs0.casn) - v(xs0.tailhn)))
let st_vce = max(st_vce, max(v(xs0.dump) - v(xs0.tailhp), v(xs0.dump) - v(xs0.tailhn)))
let st_vce = max(st_vce, v(vsmp) - v(xs0.dump))
let st_vbr = max(st_vbr, max(v(hp0) - v(xs0.basep), v(hn0) - v(xs0.basen)))
let st_vbr = max(st_vbr, max(v(xs0.tailtp) - v(trkp0), v(xs0.tailtn) - v(trkp0)))
let st_vbr = max(st_vbr, max(v(xs0.tailtp) - v(trkn0), v(xs0.tailtn) - v(trkn0)))
let st_vbr = max(st_vbr, max(v(xs0.tailhp) - v(trkp0), v(xs0.tailhn) - v(trkp0)))
let st_vbr = max(st_vbr, max(v(xs0.tailhp) - v(trkn0), v(xs0.tailhn) - v(trkn0)))
let st_vbr = max(st_vbr, max(v(xs0.casp) - v(xs0.tapp), v(xs0.casn) - v(xs0.tapn)))
let st_lv = max(st_lv, max(max(v(xs0.tailtp), v(xs0.tailtn)), max(v(xs0.tailhp), v(xs0.tailhn))))
let st_lv = max(st_lv, max(v(ibs0), max(abs(v(xs0.tailtp) - v(ibs0)), abs(v(xs0.tailhp) - v(ibs0)))))
let st_vbc = max(st_vbc, max(v(trkp0) - v(hp0), v(trkp0) - v(hn0)))
let st_vbc = max(st_vbc, max(v(trkn0) - v(xs0.casp), v(trkn0) - v(xs0.casn)))
let st_vbc = max(st_vbc, max(v(xs0.tapp) - v(xs0.basep), v(xs0.tapn) - v(xs0.basen)))
let st_hold = min(st_hold, min(v(hp0), v(hn0)))
* sampler 1
let st_vce = max(st_vce, max(v(vsmp) - v(hp1), v(vsmp) - v(hn1)))
let st_vce = max(st_vce, max(v(hp1) - v(xs1.tailtp), v(hn1) - v(xs1.tailtn)))
let st_vce = max(st_vce, max(v(xs1.dump) - v(xs1.tailtp), v(xs1.dump) - v(xs1.tailtn)))
let st_vce = max(st_vce, max(v(xs1.basep) - v(xs1.casp), v(xs1.basen) - v(xs1.casn)))
let st_vce = max(st_vce, max(v(xs1.casp) - v(xs1.tailhp), v(xs1.casn) - v(xs1.tailhn)))
let st_vce = max(st_vce, max(v(xs1.dump) - v(xs1.tailhp), v(xs1.dump) - v(xs1.tailhn)))
let st_vce = max(st_vce, v(vsmp) - v(xs1.dump))
let st_vbr = max(st_vbr, max(v(hp1) - v(xs1.basep), v(hn1) - v(xs1.basen)))
let st_vbr = max(st_vbr, max(v(xs1.tailtp) - v(trkp1), v(xs1.tailtn) - v(trkp1)))
let st_vbr = max(st_vbr, max(v(xs1.tailtp) - v(trkn1), v(xs1.tailtn) - v(trkn1)))
let st_vbr = max(st_vbr, max(v(xs1.tailhp) - v(trkp1), v(xs1.tailhn) - v(trkp1)))
let st_vbr = max(st_vbr, max(v(xs1.tailhp) - v(trkn1), v(xs1.tailhn) - v(trkn1)))
let st_vbr = max(st_vbr, max(v(xs1.casp) - v(xs1.tapp), v(xs1.casn) - v(xs1.tapn)))
let st_lv = max(st_lv, max(max(v(xs1.tailtp), v(xs1.tailtn)), max(v(xs1.tailhp), v(xs1.tailhn))))
let st_lv = max(st_lv, max(v(ibs1), max(abs(v(xs1.tailtp) - v(ibs1)), abs(v(xs1.tailhp) - v(ibs1)))))
let st_vbc = max(st_vbc, max(v(trkp1) - v(hp1), v(trkp1) - v(hn1)))
let st_vbc = max(st_vbc, max(v(trkn1) - v(xs1.casp), v(trkn1) - v(xs1.casn)))
let st_vbc = max(st_vbc, max(v(xs1.tapp) - v(xs1.basep), v(xs1.tapn) - v(xs1.basen)))
let st_hold = min(st_hold, min(v(hp1), v(hn1)))
* sampler 2
let st_vce = max(st_vce, max(v(vsmp) - v(hp2), v(vsmp) - v(hn2)))
let st_vce = max(st_vce, max(v(hp2) - v(xs2.tailtp), v(hn2) - v(xs2.tailtn)))
let st_vce = max(st_vce, max(v(xs2.dump) - v(xs2.tailtp), v(xs2.dump) - v(xs2.tailtn)))
let st_vce = max(st_vce, max(v(xs2.basep) - v(xs2.casp), v(xs2.basen) - v(xs2.casn)))
let st_vce = max(st_vce, max(v(xs2.casp) - v(xs2.tailhp), v(xs2.casn) - v(xs2.tailhn)))
let st_vce = max(st_vce, max(v(xs2.dump) - v(xs2.tailhp), v(xs2.dump) - v(xs2.tailhn)))
let st_vce = max(st_vce, v(vsmp) - v(xs2.dump))
let st_vbr = max(st_vbr, max(v(hp2) - v(xs2.basep), v(hn2) - v(xs2.basen)))
let st_vbr = max(st_vbr, max(v(xs2.tailtp) - v(trkp2), v(xs2.tailtn) - v(trkp2)))
let st_vbr = max(st_vbr, max(v(xs2.tailtp) - v(trkn2), v(xs2.tailtn) - v(trkn2)))
let st_vbr = max(st_vbr, max(v(xs2.tailhp) - v(trkp2), v(xs2.tailhn) - v(trkp2)))
let st_vbr = max(st_vbr, max(v(xs2.tailhp) - v(trkn2), v(xs2.tailhn) - v(trkn2)))
let st_vbr = max(st_vbr, max(v(xs2.casp) - v(xs2.tapp), v(xs2.casn) - v(xs2.tapn)))
let st_lv = max(st_lv, max(max(v(xs2.tailtp), v(xs2.tailtn)), max(v(xs2.tailhp), v(xs2.tailhn))))
let st_lv = max(st_lv, max(v(ibs2), max(abs(v(xs2.tailtp) - v(ibs2)), abs(v(xs2.tailhp) - v(ibs2)))))
let st_vbc = max(st_vbc, max(v(trkp2) - v(hp2), v(trkp2) - v(hn2)))
let st_vbc = max(st_vbc, max(v(trkn2) - v(xs2.casp), v(trkn2) - v(xs2.casn)))
let st_vbc = max(st_vbc, max(v(xs2.tapp) - v(xs2.basep), v(xs2.tapn) - v(xs2.basen)))
let st_hold = min(st_hold, min(v(hp2), v(hn2)))
* sampler 3
let st_vce = max(st_vce, max(v(vsmp) - v(hp3), v(vsmp) - v(hn3)))
let st_vce = max(st_vce, max(v(hp3) - v(xs3.tailtp), v(hn3) - v(xs3.tailtn)))
let st_vce = max(st_vce, max(v(xs3.dump) - v(xs3.tailtp), v(xs3.dump) - v(xs3.tailtn)))
let st_vce = max(st_vce, max(v(xs3.basep) - v(xs3.casp), v(xs3.basen) - v(xs3.casn)))
let st_vce = max(st_vce, max(v(xs3.casp) - v(xs3.tailhp), v(xs3.casn) - v(xs3.tailhn)))
let st_vce = max(st_vce, max(v(xs3.dump) - v(xs3.tailhp), v(xs3.dump) - v(xs3.tailhn)))
let st_vce = max(st_vce, v(vsmp) - v(xs3.dump))
let st_vbr = max(st_vbr, max(v(hp3) - v(xs3.basep), v(hn3) - v(xs3.basen)))
let st_vbr = max(st_vbr, max(v(xs3.tailtp) - v(trkp3), v(xs3.tailtn) - v(trkp3)))
let st_vbr = max(st_vbr, max(v(xs3.tailtp) - v(trkn3), v(xs3.tailtn) - v(trkn3)))
let st_vbr = max(st_vbr, max(v(xs3.tailhp) - v(trkp3), v(xs3.tailhn) - v(trkp3)))
let st_vbr = max(st_vbr, max(v(xs3.tailhp) - v(trkn3), v(xs3.tailhn) - v(trkn3)))
let st_vbr = max(st_vbr, max(v(xs3.casp) - v(xs3.tapp), v(xs3.casn) - v(xs3.tapn)))
let st_lv = max(st_lv, max(max(v(xs3.tailtp), v(xs3.tailtn)), max(v(xs3.tailhp), v(xs3.tailhn))))
let st_lv = max(st_lv, max(v(ibs3), max(abs(v(xs3.tailtp) - v(ibs3)), abs(v(xs3.tailhp) - v(ibs3)))))
let st_vbc = max(st_vbc, max(v(trkp3) - v(hp3), v(trkp3) - v(hn3)))
let st_vbc = max(st_vbc, max(v(trkn3) - v(xs3.casp), v(trkn3) - v(xs3.casn)))
let st_vbc = max(st_vbc, max(v(xs3.tapp) - v(xs3.basep), v(xs3.tapn) - v(xs3.basen)))
let st_hold = min(st_hold, min(v(hp3), v(hn3)))
* sampler 4
let st_vce = max(st_vce, max(v(vsmp) - v(hp4), v(vsmp) - v(hn4)))
let st_vce = max(st_vce, max(v(hp4) - v(xs4.tailtp), v(hn4) - v(xs4.tailtn)))
let st_vce = max(st_vce, max(v(xs4.dump) - v(xs4.tailtp), v(xs4.dump) - v(xs4.tailtn)))
let st_vce = max(st_vce, max(v(xs4.basep) - v(xs4.casp), v(xs4.basen) - v(xs4.casn)))
let st_vce = max(st_vce, max(v(xs4.casp) - v(xs4.tailhp), v(xs4.casn) - v(xs4.tailhn)))
let st_vce = max(st_vce, max(v(xs4.dump) - v(xs4.tailhp), v(xs4.dump) - v(xs4.tailhn)))
let st_vce = max(st_vce, v(vsmp) - v(xs4.dump))
let st_vbr = max(st_vbr, max(v(hp4) - v(xs4.basep), v(hn4) - v(xs4.basen)))
let st_vbr = max(st_vbr, max(v(xs4.tailtp) - v(trkp4), v(xs4.tailtn) - v(trkp4)))
let st_vbr = max(st_vbr, max(v(xs4.tailtp) - v(trkn4), v(xs4.tailtn) - v(trkn4)))
let st_vbr = max(st_vbr, max(v(xs4.tailhp) - v(trkp4), v(xs4.tailhn) - v(trkp4)))
let st_vbr = max(st_vbr, max(v(xs4.tailhp) - v(trkn4), v(xs4.tailhn) - v(trkn4)))
let st_vbr = max(st_vbr, max(v(xs4.casp) - v(xs4.tapp), v(xs4.casn) - v(xs4.tapn)))
let st_lv = max(st_lv, max(max(v(xs4.tailtp), v(xs4.tailtn)), max(v(xs4.tailhp), v(xs4.tailhn))))
let st_lv = max(st_lv, max(v(ibs4), max(abs(v(xs4.tailtp) - v(ibs4)), abs(v(xs4.tailhp) - v(ibs4)))))
let st_vbc = max(st_vbc, max(v(trkp4) - v(hp4), v(trkp4) - v(hn4)))
let st_vbc = max(st_vbc, max(v(trkn4) - v(xs4.casp), v(trkn4) - v(xs4.casn)))
let st_vbc = max(st_vbc, max(v(xs4.tapp) - v(xs4.basep), v(xs4.tapn) - v(xs4.basen)))
let st_hold = min(st_hold, min(v(hp4), v(hn4)))
* sampler 5
let st_vce = max(st_vce, max(v(vsmp) - v(hp5), v(vsmp) - v(hn5)))
let st_vce = max(st_vce, max(v(hp5) - v(xs5.tailtp), v(hn5) - v(xs5.tailtn)))
let st_vce = max(st_vce, max(v(xs5.dump) - v(xs5.tailtp), v(xs5.dump) - v(xs5.tailtn)))
let st_vce = max(st_vce, max(v(xs5.basep) - v(xs5.casp), v(xs5.basen) - v(xs5.casn)))
let st_vce = max(st_vce, max(v(xs5.casp) - v(xs5.tailhp), v(xs5.casn) - v(xs5.tailhn)))
let st_vce = max(st_vce, max(v(xs5.dump) - v(xs5.tailhp), v(xs5.dump) - v(xs5.tailhn)))
let st_vce = max(st_vce, v(vsmp) - v(xs5.dump))
let st_vbr = max(st_vbr, max(v(hp5) - v(xs5.basep), v(hn5) - v(xs5.basen)))
let st_vbr = max(st_vbr, max(v(xs5.tailtp) - v(trkp5), v(xs5.tailtn) - v(trkp5)))
let st_vbr = max(st_vbr, max(v(xs5.tailtp) - v(trkn5), v(xs5.tailtn) - v(trkn5)))
let st_vbr = max(st_vbr, max(v(xs5.tailhp) - v(trkp5), v(xs5.tailhn) - v(trkp5)))
let st_vbr = max(st_vbr, max(v(xs5.tailhp) - v(trkn5), v(xs5.tailhn) - v(trkn5)))
let st_vbr = max(st_vbr, max(v(xs5.casp) - v(xs5.tapp), v(xs5.casn) - v(xs5.tapn)))
let st_lv = max(st_lv, max(max(v(xs5.tailtp), v(xs5.tailtn)), max(v(xs5.tailhp), v(xs5.tailhn))))
let st_lv = max(st_lv, max(v(ibs5), max(abs(v(xs5.tailtp) - v(ibs5)), abs(v(xs5.tailhp) - v(ibs5)))))
let st_vbc = max(st_vbc, max(v(trkp5) - v(hp5), v(trkp5) - v(hn5)))
let st_vbc = max(st_vbc, max(v(trkn5) - v(xs5.casp), v(trkn5) - v(xs5.casn)))
let st_vbc = max(st_vbc, max(v(xs5.tapp) - v(xs5.basep), v(xs5.tapn) - v(xs5.basen)))
let st_hold = min(st_hold, min(v(hp5), v(hn5)))
* sampler 6
let st_vce = max(st_vce, max(v(vsmp) - v(hp6), v(vsmp) - v(hn6)))
let st_vce = max(st_vce, max(v(hp6) - v(xs6.tailtp), v(hn6) - v(xs6.tailtn)))
let st_vce = max(st_vce, max(v(xs6.dump) - v(xs6.tailtp), v(xs6.dump) - v(xs6.tailtn)))
let st_vce = max(st_vce, max(v(xs6.basep) - v(xs6.casp), v(xs6.basen) - v(xs6.casn)))
let st_vce = max(st_vce, max(v(xs6.casp) - v(xs6.tailhp), v(xs6.casn) - v(xs6.tailhn)))
let st_vce = max(st_vce, max(v(xs6.dump) - v(xs6.tailhp), v(xs6.dump) - v(xs6.tailhn)))
let st_vce = max(st_vce, v(vsmp) - v(xs6.dump))
let st_vbr = max(st_vbr, max(v(hp6) - v(xs6.basep), v(hn6) - v(xs6.basen)))
let st_vbr = max(st_vbr, max(v(xs6.tailtp) - v(trkp6), v(xs6.tailtn) - v(trkp6)))
let st_vbr = max(st_vbr, max(v(xs6.tailtp) - v(trkn6), v(xs6.tailtn) - v(trkn6)))
let st_vbr = max(st_vbr, max(v(xs6.tailhp) - v(trkp6), v(xs6.tailhn) - v(trkp6)))
let st_vbr = max(st_vbr, max(v(xs6.tailhp) - v(trkn6), v(xs6.tailhn) - v(trkn6)))
let st_vbr = max(st_vbr, max(v(xs6.casp) - v(xs6.tapp), v(xs6.casn) - v(xs6.tapn)))
let st_lv = max(st_lv, max(max(v(xs6.tailtp), v(xs6.tailtn)), max(v(xs6.tailhp), v(xs6.tailhn))))
let st_lv = max(st_lv, max(v(ibs6), max(abs(v(xs6.tailtp) - v(ibs6)), abs(v(xs6.tailhp) - v(ibs6)))))
let st_vbc = max(st_vbc, max(v(trkp6) - v(hp6), v(trkp6) - v(hn6)))
let st_vbc = max(st_vbc, max(v(trkn6) - v(xs6.casp), v(trkn6) - v(xs6.casn)))
let st_vbc = max(st_vbc, max(v(xs6.tapp) - v(xs6.basep), v(xs6.tapn) - v(xs6.basen)))
let st_hold = min(st_hold, min(v(hp6), v(hn6)))
* sampler 7
let st_vce = max(st_vce, max(v(vsmp) - v(hp7), v(vsmp) - v(hn7)))
let st_vce = max(st_vce, max(v(hp7) - v(xs7.tailtp), v(hn7) - v(xs7.tailtn)))
let st_vce = max(st_vce, max(v(xs7.dump) - v(xs7.tailtp), v(xs7.dump) - v(xs7.tailtn)))
let st_vce = max(st_vce, max(v(xs7.basep) - v(xs7.casp), v(xs7.basen) - v(xs7.casn)))
let st_vce = max(st_vce, max(v(xs7.casp) - v(xs7.tailhp), v(xs7.casn) - v(xs7.tailhn)))
let st_vce = max(st_vce, max(v(xs7.dump) - v(xs7.tailhp), v(xs7.dump) - v(xs7.tailhn)))
let st_vce = max(st_vce, v(vsmp) - v(xs7.dump))
let st_vbr = max(st_vbr, max(v(hp7) - v(xs7.basep), v(hn7) - v(xs7.basen)))
let st_vbr = max(st_vbr, max(v(xs7.tailtp) - v(trkp7), v(xs7.tailtn) - v(trkp7)))
let st_vbr = max(st_vbr, max(v(xs7.tailtp) - v(trkn7), v(xs7.tailtn) - v(trkn7)))
let st_vbr = max(st_vbr, max(v(xs7.tailhp) - v(trkp7), v(xs7.tailhn) - v(trkp7)))
let st_vbr = max(st_vbr, max(v(xs7.tailhp) - v(trkn7), v(xs7.tailhn) - v(trkn7)))
let st_vbr = max(st_vbr, max(v(xs7.casp) - v(xs7.tapp), v(xs7.casn) - v(xs7.tapn)))
let st_lv = max(st_lv, max(max(v(xs7.tailtp), v(xs7.tailtn)), max(v(xs7.tailhp), v(xs7.tailhn))))
let st_lv = max(st_lv, max(v(ibs7), max(abs(v(xs7.tailtp) - v(ibs7)), abs(v(xs7.tailhp) - v(ibs7)))))
let st_vbc = max(st_vbc, max(v(trkp7) - v(hp7), v(trkp7) - v(hn7)))
let st_vbc = max(st_vbc, max(v(trkn7) - v(xs7.casp), v(trkn7) - v(xs7.casn)))
let st_vbc = max(st_vbc, max(v(xs7.tapp) - v(xs7.basep), v(xs7.tapn) - v(xs7.basen)))
let st_hold = min(st_hold, min(v(hp7), v(hn7)))
meas tran vce_top max st_vce from=1100p to=3000p
meas tran vbr_top max st_vbr from=1100p to=3000p
meas tran lv_top max st_lv from=1100p to=3000p
meas tran vbc_top max st_vbc from=1100p to=3000p
meas tran hold_bottom min st_hold from=1100p to=3000p
let vce_max = vce_top
let vbe_reverse_max = vbr_top
let lv_max = lv_top
let vbc_forward_max = vbc_top
let hold_min = hold_bottom
print vce_max vbe_reverse_max lv_max vbc_forward_max hold_min

.endc
.end
