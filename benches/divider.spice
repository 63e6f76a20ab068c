* divider bench: interpolator, div8 and eight phase buffers
*-------------------------------------------------------------------------------
* divider.spice  sampling-phase spacing and latch clock timing
*-------------------------------------------------------------------------------

*-------------------------------------------------------------------------------
* supplies and references
*-------------------------------------------------------------------------------
Vvcc   vcc  0    {vcc}
Vvcd   vcd  0    {vcc}
Vvcp   vcp  0    {vcc}
Vvdd   vdd  0    {vdd}
Vvss   vss  0    0
* bias block stand-in, 50 uA into each ib port
Iiba   vdd  iba  50u
Iibb   vdd  ibb  50u
Iibi   vdd  ibi  50u
Iibd   vdd  ibd  50u
Iib0   vdd  ib0  50u
Iib1   vdd  ib1  50u
Iib2   vdd  ib2  50u
Iib3   vdd  ib3  50u
Iib4   vdd  ib4  50u
Iib5   vdd  ib5  50u
Iib6   vdd  ib6  50u
Iib7   vdd  ib7  50u

*-------------------------------------------------------------------------------
* forwarded clock
*-------------------------------------------------------------------------------
* Each side is driven through 50 ohm from vcc - 0.4 V, so the pad sits at
* vcc - 0.2 V with 160 mVppd differential. Q lags I by 50 ps and starts 50 ps
* late, so both inputs are balanced at 0 ps and every pair starts near its
* average power. A limiter that starts switched carries a thermal offset for
* about 5 ns, which showed as 7 ps of clock duty-cycle error.
Vsip   sip  0    sin({vcc-0.4}  0.081 5g 0   0 0)
Vsin   sin  0    sin({vcc-0.4} -0.081 5g 0   0 0)
Vsqp   sqp  0    sin({vcc-0.4}  0.081 5g 50p 0 0)
Vsqn   sqn  0    sin({vcc-0.4} -0.081 5g 50p 0 0)
Rsip   sip  pip  50
Rsin   sin  pin  50
Rsqp   sqp  pqp  50
Rsqn   sqn  pqn  50
Xti    pip  pin  ri_p ri_n vcc vss rx_term
Xtq    pqp  pqn  rq_p rq_n vcc vss rx_term
Xai    ri_p ri_n aip  ain  iba  vcc vss clk_amp
Xaq    rq_p rq_n aqp  aqn  ibb  vcc vss clk_amp

*-------------------------------------------------------------------------------
* interpolator codes 8, 24, 40 and 56
*-------------------------------------------------------------------------------
* c3 is set and c0 to c2 clear throughout, so only c4 and c5 move. Codes are
* retimed on the ck rising edges at 0.1, 2.7, 5.3 and 7.9 ns. The bits move
* while ck is high, 50 ps before it falls, so a flop whose clock buffer is slow
* can take the new code no earlier than the falling edge, after the window.
Vc0    c0   0    0
Vc1    c1   0    0
Vc2    c2   0    0
Vc3    sc3  0    {vdd}
Rc3    sc3  c3   1k
Vc4    sc4  0    pwl(0 0 2400p 0 2430p {vdd} 5000p {vdd} 5030p 0 7600p 0 7630p {vdd})
Rc4    sc4  c4   1k
Vc5    sc5  0    pwl(0 0 5000p 0 5030p {vdd})
Rc5    sc5  c5   1k
Vck    sck  0    pwl(0 0 100p 0 130p {vdd} 2450p {vdd} 2480p 0 2700p 0 2730p {vdd}
+                    5050p {vdd} 5080p 0 5300p 0 5330p {vdd} 7650p {vdd} 7680p 0
+                    7900p 0 7930p {vdd})
Rck    sck  ck   200

Xi     aip  ain  aqp  aqn  clkp clkn c0 c1 c2 c3 c4 c5 ck vdd ibi vcc vdd vss interp

*-------------------------------------------------------------------------------
* divider and phase buffers
*-------------------------------------------------------------------------------
Xd     clkp clkn ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ibd vcd vss div8

* Slice k takes A = (ph k, ph k+4), B = (ph k+1, ph k+5), C = (ph k+6, ph k+2)
* and D = (ph k+7, ph k+3).
Xpb0   ph0 ph4 ph1 ph5 ph6 ph2 ph7 ph3 trkp0 trkn0 latp0 latn0 ib0 vcp vss phase_buf
Xpb1   ph1 ph5 ph2 ph6 ph7 ph3 ph0 ph4 trkp1 trkn1 latp1 latn1 ib1 vcp vss phase_buf
Xpb2   ph2 ph6 ph3 ph7 ph0 ph4 ph1 ph5 trkp2 trkn2 latp2 latn2 ib2 vcp vss phase_buf
Xpb3   ph3 ph7 ph4 ph0 ph1 ph5 ph2 ph6 trkp3 trkn3 latp3 latn3 ib3 vcp vss phase_buf
Xpb4   ph4 ph0 ph5 ph1 ph2 ph6 ph3 ph7 trkp4 trkn4 latp4 latn4 ib4 vcp vss phase_buf
Xpb5   ph5 ph1 ph6 ph2 ph3 ph7 ph4 ph0 trkp5 trkn5 latp5 latn5 ib5 vcp vss phase_buf
Xpb6   ph6 ph2 ph7 ph3 ph4 ph0 ph5 ph1 trkp6 trkn6 latp6 latn6 ib6 vcp vss phase_buf
Xpb7   ph7 ph3 ph0 ph4 ph5 ph1 ph6 ph2 trkp7 trkn7 latp7 latn7 ib7 vcp vss phase_buf

*-------------------------------------------------------------------------------
* estimated loads
*-------------------------------------------------------------------------------
* Each phase also drives two cml2cmos inputs (about 5 fF each). Its wire is the
* phase bus drawn in div8, so it comes with the extracted layout.
Cph0   ph0  0    10f
Cph1   ph1  0    10f
Cph2   ph2  0    10f
Cph3   ph3  0    10f
Cph4   ph4  0    10f
Cph5   ph5  0    10f
Cph6   ph6  0    10f
Cph7   ph7  0    10f

* track clock: four sampler switch bases (about 20 fF) and 30 fF of wire per side
* latch clock: the latch clock pair (about 10 fF) and 30 fF of wire per side
Ctp0   trkp0 0   50f
Ctn0   trkn0 0   50f
Clp0   latp0 0   40f
Cln0   latn0 0   40f
Ctp1   trkp1 0   50f
Ctn1   trkn1 0   50f
Clp1   latp1 0   40f
Cln1   latn1 0   40f
Ctp2   trkp2 0   50f
Ctn2   trkn2 0   50f
Clp2   latp2 0   40f
Cln2   latn2 0   40f
Ctp3   trkp3 0   50f
Ctn3   trkn3 0   50f
Clp3   latp3 0   40f
Cln3   latn3 0   40f
Ctp4   trkp4 0   50f
Ctn4   trkn4 0   50f
Clp4   latp4 0   40f
Cln4   latn4 0   40f
Ctp5   trkp5 0   50f
Ctn5   trkn5 0   50f
Clp5   latp5 0   40f
Cln5   latn5 0   40f
Ctp6   trkp6 0   50f
Ctn6   trkn6 0   50f
Clp6   latp6 0   40f
Cln6   latn6 0   40f
Ctp7   trkp7 0   50f
Ctn7   trkn7 0   50f
Clp7   latp7 0   40f
Cln7   latn7 0   40f

* The ring has no reset and its operating point is balanced, near its average
* power like the clock path. A 30 ps pull on ph0 tips latch 0 through its
* follower, so it resolves the same way in every run. An .ic on the latch leaves
* the operating point unsolved with the interpolator in the deck.
Ikick  ph0  0    pulse(0 1m 20p 10p 10p 30p 1)

* The clock path needs gmin and a shunt to reach its operating point at fast_cold.
.option gmin=1e-10 rshunt=1e9

*-------------------------------------------------------------------------------
* measurement
*-------------------------------------------------------------------------------
.control
* A 4 ps ceiling on the step gives the same spacing, to 0.01 ps, and the same
* latch-clock delay, to 0.2 ps, as 2 ps at tt, in 62 % of the CPU time.
* A stop at 11300p, a whole number of ceilings, ended every tt run on "time
* step too small" at the stop itself, with all its data written; 50 ps more
* ran through with the same figures.
tran 1p 11350p 0 4p

set phl = ( ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 )
let period = 800p

* Each window opens 1.5 ns after its code's retiming edge, once the DAC and the
* divider have settled, and spans one period. t_k is the first hold instant of
* slice k in the window, and spacing is taken modulo one period.
set codes = ( 8 24 40 56 )
let fails = 0
let spacing_error = 0
let lat_delay_min = 1
let lat_delay_max = 0
let lat_high_min = 1
let lat_high_max = 0
let crossings_min = 100
let crossings_max = 0
let windows = vector(4)
let windows[0] = 1600p
let windows[1] = 4200p
let windows[2] = 6800p
let windows[3] = 9400p
foreach c 0 1 2 3
  let w = windows[$c]
  foreach k 0 1 2 3 4 5 6 7
    meas tran t_{$c}_{$k} when v(trkp{$k})=v(trkn{$k}) fall=1 from=$&w
    let t = t_{$c}_{$k}
    meas tran ra_{$c}_{$k} when v(latp{$k})=v(latn{$k}) rise=1 from=$&t
    meas tran fa_{$c}_{$k} when v(latp{$k})=v(latn{$k}) fall=1 from=$&t
    let r = ra_{$c}_{$k}
    meas tran fb_{$c}_{$k} when v(latp{$k})=v(latn{$k}) fall=1 from=$&r
    let f = fb_{$c}_{$k}
    meas tran rb_{$c}_{$k} when v(latp{$k})=v(latn{$k}) rise=1 from=$&f
    let ok = 0
    let ok = t_{$c}_{$k} + ra_{$c}_{$k} + fa_{$c}_{$k} + fb_{$c}_{$k} + rb_{$c}_{$k} gt 0
    let fails = fails + 1 - ok
    let delay = r - t
    let high = f - r
    let lat_delay_min = (lat_delay_min + delay - abs(lat_delay_min - delay))/2
    let lat_delay_max = (lat_delay_max + delay + abs(lat_delay_max - delay))/2
    * the next code can reach a fall later than 1.2 ns into the window
    if f lt w + 1200p
      let lat_high_min = (lat_high_min + high - abs(lat_high_min - high))/2
      let lat_high_max = (lat_high_max + high + abs(lat_high_max - high))/2
    end
    * one rise and one fall in [t, t + period), extra crossings counted in pairs
    let n = 2 + 2*(fa_{$c}_{$k} lt r) + 2*(rb_{$c}_{$k} lt t + period)
    let crossings_min = (crossings_min + n - abs(crossings_min - n))/2
    let crossings_max = (crossings_max + n + abs(crossings_max - n))/2
  end
  let worst = 0
  foreach k 1 2 3 4 5 6 7 0
    let j = ($k + 7) - 8*floor(($k + 7)/8)
    set j = "$&j"
    let d = t_{$c}_{$k} - t_{$c}_{$j}
    let d = d - period*floor(d/period)
    let e = abs(d - 100p)
    let worst = (worst + e + abs(worst - e))/2
  end
  let spacing_error = (spacing_error + worst + abs(spacing_error - worst))/2
  let n = $c + 1
  set n = "$&n"
  let spacing_error_code$codes[$n]_ps = 1e12*worst
end

* clock input to ph0 and ph_k to the hold instant, last window
meas tran tck when v(clkp)=v(clkn) rise=1 from=9400p
meas tran tph0 when v(ph0)=v(ph4) rise=1 from=$&tck
meas tran tph0f when v(ph0)=v(ph4) fall=1 from=9400p
meas tran thold0 when v(trkp0)=v(trkn0) fall=1 from=$&tph0f
let ok = 0
let ok = tck + tph0 + tph0f + thold0 gt 0
let fails = fails + 1 - ok
let div_delay = tph0 - tck
let div_delay = div_delay - 200p*floor(div_delay/200p)
let div_delay_ps = 1e12*div_delay
let trk_delay_ps = 1e12*(thold0 - tph0f)
meas tran tc0 when v(ph6)=v(ph2) rise=1 from=9400p
meas tran td0 when v(ph7)=v(ph3) rise=1 from=$&tc0
meas tran tl0 when v(latp0)=v(latn0) rise=1 from=$&tc0
let ok = 0
let ok = tc0 + td0 + tl0 gt 0
let fails = fails + 1 - ok
let lat_path_delay_ps = 1e12*(tl0 - (tc0 + td0)/2)

*-------------------------------------------------------------------------------
* device limits, div8 and phase_buf
*-------------------------------------------------------------------------------
let vce_max = 0
let vbe_reverse_max = -10
let lv_max = 0

* div8 latches and followers
foreach i 0 1 2 3
  let m = $i + 3 - 4*floor(($i + 3)/4)
  set m = "$&m"
  let dp = v(xd.q{$m}p)
  let dn = v(xd.q{$m}n)
  let ed = v(xd.ed{$i})
  let eh = v(xd.eh{$i})
  let et = v(xd.et{$i})
  let qp = v(xd.q{$i}p)
  let qn = v(xd.q{$i}n)
  let vce = vecmax(qn - ed)
  let vce_max = (vce_max + vce + abs(vce_max - vce))/2
  let vce = vecmax(qp - ed)
  let vce_max = (vce_max + vce + abs(vce_max - vce))/2
  let vce = vecmax(qn - eh)
  let vce_max = (vce_max + vce + abs(vce_max - vce))/2
  let vce = vecmax(qp - eh)
  let vce_max = (vce_max + vce + abs(vce_max - vce))/2
  let vce = vecmax(ed - et)
  let vce_max = (vce_max + vce + abs(vce_max - vce))/2
  let vce = vecmax(eh - et)
  let vce_max = (vce_max + vce + abs(vce_max - vce))/2
  let vbr = vecmax(ed - dp)
  let vbe_reverse_max = (vbe_reverse_max + vbr + abs(vbe_reverse_max - vbr))/2
  let vbr = vecmax(ed - dn)
  let vbe_reverse_max = (vbe_reverse_max + vbr + abs(vbe_reverse_max - vbr))/2
  let vbr = vecmax(eh - qp)
  let vbe_reverse_max = (vbe_reverse_max + vbr + abs(vbe_reverse_max - vbr))/2
  let vbr = vecmax(eh - qn)
  let vbe_reverse_max = (vbe_reverse_max + vbr + abs(vbe_reverse_max - vbr))/2
  let vbr = vecmax(et - v(clkp))
  let vbe_reverse_max = (vbe_reverse_max + vbr + abs(vbe_reverse_max - vbr))/2
  let vbr = vecmax(et - v(clkn))
  let vbe_reverse_max = (vbe_reverse_max + vbr + abs(vbe_reverse_max - vbr))/2
  let lv = vecmax(et)
  let lv_max = (lv_max + lv + abs(lv_max - lv))/2
end
foreach j 0 1 2 3 4 5 6 7
  let i = $j - 4*floor($j/4)
  set i = "$&i"
  if $j < 4
    let q = v(xd.q{$i}p)
  else
    let q = v(xd.q{$i}n)
  end
  let vce = vecmax(v(vcd) - v(ph{$j}))
  let vce_max = (vce_max + vce + abs(vce_max - vce))/2
  let vbr = vecmax(v(ph{$j}) - q)
  let vbe_reverse_max = (vbe_reverse_max + vbr + abs(vbe_reverse_max - vbr))/2
end
let lv = vecmax(v(ibd))
let lv_max = (lv_max + lv + abs(lv_max - lv))/2

* phase buffers, the input phases looked up per slice
foreach k 0 1 2 3 4 5 6 7
  let n = $k + 1
  set n = "$&n"
  let a = v($phl[$n])
  let n = $k + 5
  set n = "$&n"
  let an = v($phl[$n])
  let n = $k + 2
  set n = "$&n"
  let b = v($phl[$n])
  let n = $k + 6
  set n = "$&n"
  let bn = v($phl[$n])
  let n = $k + 7
  set n = "$&n"
  let cp = v($phl[$n])
  let n = $k + 3
  set n = "$&n"
  let cn = v($phl[$n])
  let n = $k + 8
  set n = "$&n"
  let dp = v($phl[$n])
  let n = $k + 4
  set n = "$&n"
  let dn = v($phl[$n])
  let ap1 = v(xpb{$k}.ap1)
  let an1 = v(xpb{$k}.an1)
  let ea = v(xpb{$k}.ea)
  let tp = v(xpb{$k}.tp)
  let tn = v(xpb{$k}.tn)
  let eu = v(xpb{$k}.eu)
  let el = v(xpb{$k}.el)
  let xp = v(xpb{$k}.xp)
  let xn = v(xpb{$k}.xn)
  let yp = v(xpb{$k}.yp)
  let yn = v(xpb{$k}.yn)
  let sp = v(xpb{$k}.sp)
  let sn = v(xpb{$k}.sn)
  let ec1 = v(xpb{$k}.ec1)
  let ec2 = v(xpb{$k}.ec2)
  let ed1 = v(xpb{$k}.ed1)
  let ed2 = v(xpb{$k}.ed2)
  let lp = v(xpb{$k}.lp)
  let ln = v(xpb{$k}.ln)
  let em = v(xpb{$k}.em)
  let ce = v(xpb{$k}.ce)
  let trkp = v(trkp{$k})
  let trkn = v(trkn{$k})
  let latp = v(latp{$k})
  let latn = v(latn{$k})

  * collector, base, emitter of every npn13G2
  let vce = vecmax(an1 - ea)
  let vce_max = (vce_max + vce + abs(vce_max - vce))/2
  let vce = vecmax(ap1 - ea)
  let vce_max = (vce_max + vce + abs(vce_max - vce))/2
  let vce = vecmax(tp - xp)
  let vce_max = (vce_max + vce + abs(vce_max - vce))/2
  let vce = vecmax(tn - xn)
  let vce_max = (vce_max + vce + abs(vce_max - vce))/2
  let vce = vecmax(xn - eu)
  let vce_max = (vce_max + vce + abs(vce_max - vce))/2
  let vce = vecmax(xp - eu)
  let vce_max = (vce_max + vce + abs(vce_max - vce))/2
  let vce = vecmax(eu - el)
  let vce_max = (vce_max + vce + abs(vce_max - vce))/2
  let vce = vecmax(xp - el)
  let vce_max = (vce_max + vce + abs(vce_max - vce))/2
  let vce = vecmax(sn - ec1)
  let vce_max = (vce_max + vce + abs(vce_max - vce))/2
  let vce = vecmax(sp - ec2)
  let vce_max = (vce_max + vce + abs(vce_max - vce))/2
  let vce = vecmax(sn - ed1)
  let vce_max = (vce_max + vce + abs(vce_max - vce))/2
  let vce = vecmax(sp - ed2)
  let vce_max = (vce_max + vce + abs(vce_max - vce))/2
  let vce = vecmax(lp - yp)
  let vce_max = (vce_max + vce + abs(vce_max - vce))/2
  let vce = vecmax(ln - yn)
  let vce_max = (vce_max + vce + abs(vce_max - vce))/2
  let vce = vecmax(yn - em)
  let vce_max = (vce_max + vce + abs(vce_max - vce))/2
  let vce = vecmax(yp - em)
  let vce_max = (vce_max + vce + abs(vce_max - vce))/2
  let vce = vecmax(ce - trkp)
  let vce_max = (vce_max + vce + abs(vce_max - vce))/2
  let vce = vecmax(ce - trkn)
  let vce_max = (vce_max + vce + abs(vce_max - vce))/2
  let vce = vecmax(ce - latp)
  let vce_max = (vce_max + vce + abs(vce_max - vce))/2
  let vce = vecmax(ce - latn)
  let vce_max = (vce_max + vce + abs(vce_max - vce))/2

  let vbr = vecmax(ea - a)
  let vbe_reverse_max = (vbe_reverse_max + vbr + abs(vbe_reverse_max - vbr))/2
  let vbr = vecmax(ea - an)
  let vbe_reverse_max = (vbe_reverse_max + vbr + abs(vbe_reverse_max - vbr))/2
  let vbr = vecmax(eu - ap1)
  let vbe_reverse_max = (vbe_reverse_max + vbr + abs(vbe_reverse_max - vbr))/2
  let vbr = vecmax(eu - an1)
  let vbe_reverse_max = (vbe_reverse_max + vbr + abs(vbe_reverse_max - vbr))/2
  let vbr = vecmax(el - b)
  let vbe_reverse_max = (vbe_reverse_max + vbr + abs(vbe_reverse_max - vbr))/2
  let vbr = vecmax(el - bn)
  let vbe_reverse_max = (vbe_reverse_max + vbr + abs(vbe_reverse_max - vbr))/2
  foreach node xp xn yp yn
    let vbr = vecmax(v(xpb{$k}.{$node}) - v(xpb{$k}.cb))
    let vbe_reverse_max = (vbe_reverse_max + vbr + abs(vbe_reverse_max - vbr))/2
  end
  let vbr = vecmax(ec1 - cp)
  let vbe_reverse_max = (vbe_reverse_max + vbr + abs(vbe_reverse_max - vbr))/2
  let vbr = vecmax(ec2 - cn)
  let vbe_reverse_max = (vbe_reverse_max + vbr + abs(vbe_reverse_max - vbr))/2
  let vbr = vecmax(ed1 - dp)
  let vbe_reverse_max = (vbe_reverse_max + vbr + abs(vbe_reverse_max - vbr))/2
  let vbr = vecmax(ed2 - dn)
  let vbe_reverse_max = (vbe_reverse_max + vbr + abs(vbe_reverse_max - vbr))/2
  let vbr = vecmax(em - sp)
  let vbe_reverse_max = (vbe_reverse_max + vbr + abs(vbe_reverse_max - vbr))/2
  let vbr = vecmax(em - sn)
  let vbe_reverse_max = (vbe_reverse_max + vbr + abs(vbe_reverse_max - vbr))/2
  let vbr = vecmax(trkp - tp)
  let vbe_reverse_max = (vbe_reverse_max + vbr + abs(vbe_reverse_max - vbr))/2
  let vbr = vecmax(trkn - tn)
  let vbe_reverse_max = (vbe_reverse_max + vbr + abs(vbe_reverse_max - vbr))/2
  let vbr = vecmax(latp - lp)
  let vbe_reverse_max = (vbe_reverse_max + vbr + abs(vbe_reverse_max - vbr))/2
  let vbr = vecmax(latn - ln)
  let vbe_reverse_max = (vbe_reverse_max + vbr + abs(vbe_reverse_max - vbr))/2

  * sg13_lv tails, sources and bulks on vss, so the spread is max(d, g)
  let lv = vecmax(v(ib{$k}))
  let lv_max = (lv_max + lv + abs(lv_max - lv))/2
  foreach node ea el ec1 ec2 ed1 ed2 em
    let lv = vecmax(v(xpb{$k}.{$node}))
    let lv_max = (lv_max + lv + abs(lv_max - lv))/2
  end
end

* supply current, average over the last window
meas tran i_div8 avg i(Vvcd) from=9400p to=10200p
meas tran i_phase_bufs avg i(Vvcp) from=9400p to=10200p
let ok = 0
let ok = abs(i_div8) + abs(i_phase_bufs) gt 0
let fails = fails + 1 - ok
let i_div8_ma = -1000*i_div8
let i_phase_buf_ma = -1000*i_phase_bufs/8

* A failed measurement prints no figure, so the row cannot pass on stale values.
if fails > 0
  echo "error: $&fails measurements failed, no figures printed"
else
  let spacing_error_ps = 1e12*spacing_error
  let lat_delay_min_ps = 1e12*lat_delay_min
  let lat_delay_max_ps = 1e12*lat_delay_max
  let lat_high_min_ps = 1e12*lat_high_min
  let lat_high_max_ps = 1e12*lat_high_max
  let lat_crossings_min = crossings_min
  let lat_crossings_max = crossings_max
  print spacing_error_ps spacing_error_code8_ps spacing_error_code24_ps
  print spacing_error_code40_ps spacing_error_code56_ps
  print lat_delay_min_ps lat_delay_max_ps lat_crossings_min lat_crossings_max
  print lat_high_min_ps lat_high_max_ps div_delay_ps trk_delay_ps lat_path_delay_ps
  print vce_max vbe_reverse_max lv_max
  print i_div8_ma i_phase_buf_ma
end
.endc
.end
