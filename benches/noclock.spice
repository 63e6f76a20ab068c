* noclock bench: clock path and divider with the forwarded clock at rest
*-------------------------------------------------------------------------------
* noclock.spice  div8 and clk312 frequency with no forwarded clock
*-------------------------------------------------------------------------------

*-------------------------------------------------------------------------------
* supplies and references
*-------------------------------------------------------------------------------
* The supplies ramp from zero as in the lane bench, vcc first, then vdd.
Vvcc   vcc  0    pwl(0 0 1n {vcc})
Vvdd   vdd  0    pwl(0 0 1n 0 2n {vdd})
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
* forwarded clock at rest, then running from 26 to 34 ns
*-------------------------------------------------------------------------------
* Each pad is driven through 50 ohm from vcc - 0.4 V, the transmitter's level
* at differential zero, so both pads of a pair sit at the same voltage while
* the clock rests. The clock's amplitude rises and falls in 200 ps, and Q lags
* I by 50 ps as in the divider bench.
Vrest  rest 0    pwl(0 0 1n {vcc-0.4})
Venv   env  0    pwl(0 0 26n 0 26.2n 1 34n 1 34.2n 0)
Bsip   sip  0    v = v(rest) + 0.081*v(env)*sin(2*pi*5e9*time)
Bsin   sin  0    v = v(rest) - 0.081*v(env)*sin(2*pi*5e9*time)
Bsqp   sqp  0    v = v(rest) + 0.081*v(env)*sin(2*pi*5e9*(time - 50p))
Bsqn   sqn  0    v = v(rest) - 0.081*v(env)*sin(2*pi*5e9*(time - 50p))
Rsip   sip  pip  50
Rsin   sin  pin  50
Rsqp   sqp  pqp  50
Rsqn   sqn  pqn  50
Xti    pip  pin  ri_p ri_n vcc vss rx_term
Xtq    pqp  pqn  rq_p rq_n vcc vss rx_term
Xai    ri_p ri_n aip  ain  iba  vcc vss clk_amp
Xaq    rq_p rq_n aqp  aqn  ibb  vcc vss clk_amp

*-------------------------------------------------------------------------------
* interpolator at code 8
*-------------------------------------------------------------------------------
* en rises at 3 ns as en_clk does in the lane. ck stays low, as the
* demultiplexer's divide-by-four leaves it while div8 is static.
Vc0    c0   0    0
Vc1    c1   0    0
Vc2    c2   0    0
Vc3    c3   0    pwl(0 0 1n 0 2n {vdd})
Vc4    c4   0    0
Vc5    c5   0    0
Vck    ck   0    0
Ven    en   0    pwl(0 0 3n 0 3.1n {vdd})

Xi     aip  ain  aqp  aqn  clkp clkn c0 c1 c2 c3 c4 c5 ck en ibi vcc vdd vss interp

*-------------------------------------------------------------------------------
* divider and phase buffers
*-------------------------------------------------------------------------------
Xd     clkp clkn ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ibd vcc vss div8

* Slice k takes A = (ph k, ph k+4), B = (ph k+1, ph k+5), C = (ph k+6, ph k+2)
* and D = (ph k+7, ph k+3).
Xpb0   ph0 ph4 ph1 ph5 ph6 ph2 ph7 ph3 trkp0 trkn0 latp0 latn0 ib0 vcc vss phase_buf
Xpb1   ph1 ph5 ph2 ph6 ph7 ph3 ph0 ph4 trkp1 trkn1 latp1 latn1 ib1 vcc vss phase_buf
Xpb2   ph2 ph6 ph3 ph7 ph0 ph4 ph1 ph5 trkp2 trkn2 latp2 latn2 ib2 vcc vss phase_buf
Xpb3   ph3 ph7 ph4 ph0 ph1 ph5 ph2 ph6 trkp3 trkn3 latp3 latn3 ib3 vcc vss phase_buf
Xpb4   ph4 ph0 ph5 ph1 ph2 ph6 ph3 ph7 trkp4 trkn4 latp4 latn4 ib4 vcc vss phase_buf
Xpb5   ph5 ph1 ph6 ph2 ph3 ph7 ph4 ph0 trkp5 trkn5 latp5 latn5 ib5 vcc vss phase_buf
Xpb6   ph6 ph2 ph7 ph3 ph4 ph0 ph5 ph1 trkp6 trkn6 latp6 latn6 ib6 vcc vss phase_buf
Xpb7   ph7 ph3 ph0 ph4 ph5 ph1 ph6 ph2 trkp7 trkn7 latp7 latn7 ib7 vcc vss phase_buf

*-------------------------------------------------------------------------------
* estimated loads, as in the divider bench
*-------------------------------------------------------------------------------
* two cml2cmos inputs on each phase
Cph0   ph0  0    10f
Cph1   ph1  0    10f
Cph2   ph2  0    10f
Cph3   ph3  0    10f
Cph4   ph4  0    10f
Cph5   ph5  0    10f
Cph6   ph6  0    10f
Cph7   ph7  0    10f

* track clock: four sampler switch bases and wire, latch clock: one pair and wire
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

*-------------------------------------------------------------------------------
* disturbances
*-------------------------------------------------------------------------------
* A schematic at rest can sit at its balance point for ever, where noise would
* tip it. A 30 ps pull on ph0 at 5 ns starts the ring if nothing holds it, and
* a 100 ps differential pulse of 50 mV at the I pads at 7 ns stands in for
* noise on the clock path.
Ikick  ph0  0    pulse(0 1m 5n 10p 10p 30p 1)
Ipadp  0    pip  pulse(0 1m 7n 20p 20p 100p 1)
Ipadn  pin  0    pulse(0 1m 7n 20p 20p 100p 1)

.option gmin=1e-10 rshunt=1e9

*-------------------------------------------------------------------------------
* measurement
*-------------------------------------------------------------------------------
* benches/noclock.py counts div8's cycles at rest from 10 to 25 ns, with the
* clock from 28 to 34 ns and after it stops from 36 to 44 ns.
.control
tran 1p 45n 0 4p
set wr_singlescale
set wr_vecnames
set numdgt=10
wrdata noclock_waves.txt v(pip) v(pin) v(clkp) v(clkn) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(vcc) v(vdd)
.endc
.end
