* bias bench
*-------------------------------------------------------------------------------
* bias.spice  bench: start-up, idle gating and restart
*-------------------------------------------------------------------------------

*-------------------------------------------------------------------------------
* supplies and enables
*-------------------------------------------------------------------------------
* vcc first, then a 200 ns vdd ramp; enables come from vdd logic through 1 kohm
* and 50 fF of wire
vvcc     vcc       vss  pwl(0 0 100n 0 300n {vcc})
vvdd     vdd       vss  pwl(0 0 500n 0 700n {vdd})
vvss     vss       0    0
ven_clk  en_clk_s  vss  pwl(0 0 500n 0 700n {vdd})
ren_clk  en_clk_s  en_clk   1k
cen_clk  en_clk    vss      50f

* data group on through the ramp, idle from 1.6 us, wake at 2.4 us
ven_data en_data_s vss  pwl(0 0 500n 0 700n {vdd} 1.6u {vdd} 1.60005u 0 2.4u 0 2.40005u {vdd})
ren_data en_data_s en_data  1k
cen_data en_data   vss      50f

*-------------------------------------------------------------------------------
* block
*-------------------------------------------------------------------------------
xbias en_data en_clk ib_smp0 ib_smp1 ib_smp2 ib_smp3 ib_smp4 ib_smp5 ib_smp6 ib_smp7
+ ib_vic0 ib_vic1 ib_vic2 ib_vic3 ib_vic4 ib_vic5 ib_vic6 ib_vic7 ib_lat0 ib_lat1 ib_lat2
+ ib_lat3 ib_lat4 ib_lat5 ib_lat6 ib_lat7 ib_dac0 ib_dac1 ib_dac2 ib_dac3 ib_dac4 ib_dac5
+ ib_dac6 ib_dac7 ib_pb0 ib_pb1 ib_pb2 ib_pb3 ib_pb4 ib_pb5 ib_pb6 ib_pb7 ib_camp0
+ ib_camp1 ib_int ib_div nb vref vcc vdd vss bias

*-------------------------------------------------------------------------------
* loads
*-------------------------------------------------------------------------------
* each output: sense source, unit diode of the receiving block, 50 fF of wire
vs_smp0   ib_smp0   l_smp0   0
xl_smp0   l_smp0   l_smp0   vss vss sg13_lv_nmos w=2u l=0.5u
cw_smp0   ib_smp0   vss      50f
vs_smp1   ib_smp1   l_smp1   0
xl_smp1   l_smp1   l_smp1   vss vss sg13_lv_nmos w=2u l=0.5u
cw_smp1   ib_smp1   vss      50f
vs_smp2   ib_smp2   l_smp2   0
xl_smp2   l_smp2   l_smp2   vss vss sg13_lv_nmos w=2u l=0.5u
cw_smp2   ib_smp2   vss      50f
vs_smp3   ib_smp3   l_smp3   0
xl_smp3   l_smp3   l_smp3   vss vss sg13_lv_nmos w=2u l=0.5u
cw_smp3   ib_smp3   vss      50f
vs_smp4   ib_smp4   l_smp4   0
xl_smp4   l_smp4   l_smp4   vss vss sg13_lv_nmos w=2u l=0.5u
cw_smp4   ib_smp4   vss      50f
vs_smp5   ib_smp5   l_smp5   0
xl_smp5   l_smp5   l_smp5   vss vss sg13_lv_nmos w=2u l=0.5u
cw_smp5   ib_smp5   vss      50f
vs_smp6   ib_smp6   l_smp6   0
xl_smp6   l_smp6   l_smp6   vss vss sg13_lv_nmos w=2u l=0.5u
cw_smp6   ib_smp6   vss      50f
vs_smp7   ib_smp7   l_smp7   0
xl_smp7   l_smp7   l_smp7   vss vss sg13_lv_nmos w=2u l=0.5u
cw_smp7   ib_smp7   vss      50f
vs_vic0   ib_vic0   l_vic0   0
xl_vic0   l_vic0   l_vic0   vss vss sg13_lv_nmos w=2u l=0.5u
cw_vic0   ib_vic0   vss      50f
vs_vic1   ib_vic1   l_vic1   0
xl_vic1   l_vic1   l_vic1   vss vss sg13_lv_nmos w=2u l=0.5u
cw_vic1   ib_vic1   vss      50f
vs_vic2   ib_vic2   l_vic2   0
xl_vic2   l_vic2   l_vic2   vss vss sg13_lv_nmos w=2u l=0.5u
cw_vic2   ib_vic2   vss      50f
vs_vic3   ib_vic3   l_vic3   0
xl_vic3   l_vic3   l_vic3   vss vss sg13_lv_nmos w=2u l=0.5u
cw_vic3   ib_vic3   vss      50f
vs_vic4   ib_vic4   l_vic4   0
xl_vic4   l_vic4   l_vic4   vss vss sg13_lv_nmos w=2u l=0.5u
cw_vic4   ib_vic4   vss      50f
vs_vic5   ib_vic5   l_vic5   0
xl_vic5   l_vic5   l_vic5   vss vss sg13_lv_nmos w=2u l=0.5u
cw_vic5   ib_vic5   vss      50f
vs_vic6   ib_vic6   l_vic6   0
xl_vic6   l_vic6   l_vic6   vss vss sg13_lv_nmos w=2u l=0.5u
cw_vic6   ib_vic6   vss      50f
vs_vic7   ib_vic7   l_vic7   0
xl_vic7   l_vic7   l_vic7   vss vss sg13_lv_nmos w=2u l=0.5u
cw_vic7   ib_vic7   vss      50f
vs_lat0   ib_lat0   l_lat0   0
xl_lat0   l_lat0   l_lat0   vss vss sg13_lv_nmos w=2u l=0.5u
cw_lat0   ib_lat0   vss      50f
vs_lat1   ib_lat1   l_lat1   0
xl_lat1   l_lat1   l_lat1   vss vss sg13_lv_nmos w=2u l=0.5u
cw_lat1   ib_lat1   vss      50f
vs_lat2   ib_lat2   l_lat2   0
xl_lat2   l_lat2   l_lat2   vss vss sg13_lv_nmos w=2u l=0.5u
cw_lat2   ib_lat2   vss      50f
vs_lat3   ib_lat3   l_lat3   0
xl_lat3   l_lat3   l_lat3   vss vss sg13_lv_nmos w=2u l=0.5u
cw_lat3   ib_lat3   vss      50f
vs_lat4   ib_lat4   l_lat4   0
xl_lat4   l_lat4   l_lat4   vss vss sg13_lv_nmos w=2u l=0.5u
cw_lat4   ib_lat4   vss      50f
vs_lat5   ib_lat5   l_lat5   0
xl_lat5   l_lat5   l_lat5   vss vss sg13_lv_nmos w=2u l=0.5u
cw_lat5   ib_lat5   vss      50f
vs_lat6   ib_lat6   l_lat6   0
xl_lat6   l_lat6   l_lat6   vss vss sg13_lv_nmos w=2u l=0.5u
cw_lat6   ib_lat6   vss      50f
vs_lat7   ib_lat7   l_lat7   0
xl_lat7   l_lat7   l_lat7   vss vss sg13_lv_nmos w=2u l=0.5u
cw_lat7   ib_lat7   vss      50f
vs_dac0   ib_dac0   l_dac0   0
xl_dac0   l_dac0   l_dac0   vss vss sg13_lv_nmos w=2u l=0.5u
cw_dac0   ib_dac0   vss      50f
vs_dac1   ib_dac1   l_dac1   0
xl_dac1   l_dac1   l_dac1   vss vss sg13_lv_nmos w=2u l=0.5u
cw_dac1   ib_dac1   vss      50f
vs_dac2   ib_dac2   l_dac2   0
xl_dac2   l_dac2   l_dac2   vss vss sg13_lv_nmos w=2u l=0.5u
cw_dac2   ib_dac2   vss      50f
vs_dac3   ib_dac3   l_dac3   0
xl_dac3   l_dac3   l_dac3   vss vss sg13_lv_nmos w=2u l=0.5u
cw_dac3   ib_dac3   vss      50f
vs_dac4   ib_dac4   l_dac4   0
xl_dac4   l_dac4   l_dac4   vss vss sg13_lv_nmos w=2u l=0.5u
cw_dac4   ib_dac4   vss      50f
vs_dac5   ib_dac5   l_dac5   0
xl_dac5   l_dac5   l_dac5   vss vss sg13_lv_nmos w=2u l=0.5u
cw_dac5   ib_dac5   vss      50f
vs_dac6   ib_dac6   l_dac6   0
xl_dac6   l_dac6   l_dac6   vss vss sg13_lv_nmos w=2u l=0.5u
cw_dac6   ib_dac6   vss      50f
vs_dac7   ib_dac7   l_dac7   0
xl_dac7   l_dac7   l_dac7   vss vss sg13_lv_nmos w=2u l=0.5u
cw_dac7   ib_dac7   vss      50f
vs_pb0    ib_pb0    l_pb0    0
xl_pb0    l_pb0    l_pb0    vss vss sg13_lv_nmos w=2u l=0.5u
cw_pb0    ib_pb0    vss      50f
vs_pb1    ib_pb1    l_pb1    0
xl_pb1    l_pb1    l_pb1    vss vss sg13_lv_nmos w=2u l=0.5u
cw_pb1    ib_pb1    vss      50f
vs_pb2    ib_pb2    l_pb2    0
xl_pb2    l_pb2    l_pb2    vss vss sg13_lv_nmos w=2u l=0.5u
cw_pb2    ib_pb2    vss      50f
vs_pb3    ib_pb3    l_pb3    0
xl_pb3    l_pb3    l_pb3    vss vss sg13_lv_nmos w=2u l=0.5u
cw_pb3    ib_pb3    vss      50f
vs_pb4    ib_pb4    l_pb4    0
xl_pb4    l_pb4    l_pb4    vss vss sg13_lv_nmos w=2u l=0.5u
cw_pb4    ib_pb4    vss      50f
vs_pb5    ib_pb5    l_pb5    0
xl_pb5    l_pb5    l_pb5    vss vss sg13_lv_nmos w=2u l=0.5u
cw_pb5    ib_pb5    vss      50f
vs_pb6    ib_pb6    l_pb6    0
xl_pb6    l_pb6    l_pb6    vss vss sg13_lv_nmos w=2u l=0.5u
cw_pb6    ib_pb6    vss      50f
vs_pb7    ib_pb7    l_pb7    0
xl_pb7    l_pb7    l_pb7    vss vss sg13_lv_nmos w=2u l=0.5u
cw_pb7    ib_pb7    vss      50f
vs_camp0  ib_camp0  l_camp0  0
xl_camp0  l_camp0  l_camp0  vss vss sg13_lv_nmos w=2u l=0.5u
cw_camp0  ib_camp0  vss      50f
vs_camp1  ib_camp1  l_camp1  0
xl_camp1  l_camp1  l_camp1  vss vss sg13_lv_nmos w=2u l=0.5u
cw_camp1  ib_camp1  vss      50f
vs_int    ib_int    l_int    0
xl_int    l_int    l_int    vss vss sg13_lv_nmos w=2u l=0.5u
cw_int    ib_int    vss      50f
vs_div    ib_div    l_div    0
xl_div    l_div    l_div    vss vss sg13_lv_nmos w=2u l=0.5u
cw_div    ib_div    vss      50f

* nb: 500 unit legs of the taps, drains at the steering node
xleg     leg       nb   vss vss sg13_lv_nmos w=2u l=0.5u m=500
vleg     leg       vss  0.3

* vref: 500 unit steering gates with the channel on, the high side of their load
xsteer   steer     vref steer vss sg13_lv_nmos w=2u l=0.5u m=500
vsteer   steer     vss  0.3

* rppd of 20 squares, to express iref as a swing
xrmon    rmon      vss  vss rppd w=1u l=20u
vrmon    rmon      vss  1

*-------------------------------------------------------------------------------
* measurements
*-------------------------------------------------------------------------------
.control
save all @q.xbias.xq1.qnpn13g2[ic]

* A 0.5 ns step ceiling, because with 2 ns the fast-hot point stopped on "time
* step too small" in xq1 at 663 ns, where the reference starts on the vdd ramp.
tran 0.5n 3u 0 0.5n

set gated = ( dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 )
set halved = ( smp0 smp1 smp2 smp3 smp4 smp5 smp6 smp7 lat0 lat1 lat2 lat3 lat4 lat5 lat6 lat7 )
set data  = ( $gated $halved )
set clock = ( vic0 vic1 vic2 vic3 vic4 vic5 vic6 vic7 pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 camp0 camp1 int div )

* sample instants
let n_end  = length(time) - 1
let n_idle = 0
let n_on   = 0
let k = 0
while k < length(time)
  if time[k] < 1.55u
    let n_on = k
  end
  if time[k] < 2.35u
    let n_idle = k
  end
  let k = k + 1
end

* reference, nb, vref, supplies
let iref_ua     = 1e6 * @q.xbias.xq1.qnpn13g2[ic][n_end]
let iref_rppd_v = -iref_ua * 1e-6 / i(vrmon)[n_end]
let nb_v        = v(nb)[n_end]
let vref_v      = v(vref)[n_end]
let i_vdd_ma    = -1e3 * i(vvdd)[n_end]
let i_vdd_idle_ma = -1e3 * i(vvdd)[n_idle]
let i_vcc_ua    = 0 - 1e6 * i(vvcc)[n_end]
let nb_leg_ua   = -1e6 * i(vleg)[n_end] / 500

* spread, idle leakage, settling envelopes; drift_pct compares the two
* data-on instants, 1.55 us and 3 us, so the envelopes have a settled reference
let ib_min_ua = 1e3
let ib_max_ua = -1e3
let idle_max_ua = -1e3
let drift_pct = 0
let nb_idle_v = v(nb)[n_idle]
let final_leg = i(vleg)[n_end]
let env_data = abs(i(vleg) - final_leg) / abs(final_leg)
let final_leg_on = i(vleg)[n_on]
let env_all = abs(i(vleg) - final_leg_on) / abs(final_leg_on)
let final_vref_on = v(vref)[n_on]
let e = abs(v(vref) - final_vref_on) / final_vref_on
let env_all = (env_all + e + abs(env_all - e)) / 2
let env_clock = 0 * time
foreach out $data $clock
  let f = 1e6 * i(vs_{$out})[n_end]
  let ib_min_ua = (ib_min_ua + f - abs(ib_min_ua - f)) / 2
  let ib_max_ua = (ib_max_ua + f + abs(ib_max_ua - f)) / 2
  let f_on = i(vs_{$out})[n_on]
  let e = abs(i(vs_{$out}) - f_on) / f_on
  let env_all = (env_all + e + abs(env_all - e)) / 2
  let d = 100 * abs(1e6 * f_on - f) / f
  let drift_pct = (drift_pct + d + abs(drift_pct - d)) / 2
end
foreach out $data
  let f = i(vs_{$out})[n_end]
  let e = abs(i(vs_{$out}) - f) / f
  let env_data = (env_data + e + abs(env_data - e)) / 2
end
foreach out $gated
  let g = 1e6 * abs(i(vs_{$out})[n_idle])
  let idle_max_ua = (idle_max_ua + g + abs(idle_max_ua - g)) / 2
end

* idle legs: sampler and latch references and the taps' nb at half
let half_idle_min_ua = 1e3
let half_idle_max_ua = -1e3
foreach out $halved
  let g = 1e6 * i(vs_{$out})[n_idle]
  let half_idle_min_ua = (half_idle_min_ua + g - abs(half_idle_min_ua - g)) / 2
  let half_idle_max_ua = (half_idle_max_ua + g + abs(half_idle_max_ua - g)) / 2
end
let nb_leg_idle_ua = -1e6 * i(vleg)[n_idle] / 500
foreach out $clock
  let f = i(vs_{$out})[n_end]
  let e = abs(i(vs_{$out}) - f) / f
  let env_clock = (env_clock + e + abs(env_clock - e)) / 2
end

* restart after en_data rises at 2.4 us, start-up after vdd reaches 95 %
let vdd_final = v(vdd)[n_end]
meas tran t_vdd95 when v(vdd)=0.95*vdd_final rise=1
meas tran t_settle_on when env_all=0.05 fall=last from=500n to=1.55u
meas tran t_settle_wake when env_data=0.05 fall=last from=2.4u to=3u
meas tran clock_bump max env_clock from=1.55u to=3u
let restart_ns = (t_settle_wake - 2.4u) * 1e9
let startup_ns = (t_settle_on - t_vdd95) * 1e9
let clock_bump_pct = 100 * clock_bump

* device limits over the whole run
let vce_q1 = v(xbias.x)
let vce_q2 = v(xbias.z) - v(xbias.e2)
let vce = (vce_q1 + vce_q2 + abs(vce_q1 - vce_q2)) / 2
let vbe_q1 = -v(xbias.z)
let vbe_q2 = v(xbias.e2) - v(xbias.z)
let vbr = (vbe_q1 + vbe_q2 + abs(vbe_q1 - vbe_q2)) / 2
meas tran vce_max max vce
meas tran vbe_reverse_max max vbr
* every net that carries an sg13_lv terminal, vss included
let hi = 0 * time
let lo = 0 * time
foreach net vdd en_data en_clk nb vref leg steer xbias.x xbias.z xbias.pg xbias.s xbias.enb xbias.dd xbias.gd xbias.di xbias.gi xbias.dc xbias.gc xbias.vr
  let hi = (hi + v({$net}) + abs(hi - v({$net}))) / 2
  let lo = (lo + v({$net}) - abs(lo - v({$net}))) / 2
end
foreach out $data $clock
  let hi = (hi + v(ib_{$out}) + abs(hi - v(ib_{$out}))) / 2
  let lo = (lo + v(ib_{$out}) - abs(lo - v(ib_{$out}))) / 2
end
let spread = hi - lo
meas tran lv_max max spread

print iref_ua iref_rppd_v ib_min_ua ib_max_ua nb_v vref_v nb_leg_ua
print restart_ns startup_ns drift_pct clock_bump_pct idle_max_ua nb_idle_v
print half_idle_min_ua half_idle_max_ua nb_leg_idle_ua
print i_vdd_ma i_vdd_idle_ma i_vcc_ua
.endc
.end
