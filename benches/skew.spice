* skew bench: divider behind the interpolator, every carry and the wrap
*-------------------------------------------------------------------------------
* skew.spice  divider edges through code steps under bit skew
*-------------------------------------------------------------------------------

*-------------------------------------------------------------------------------
* supplies and references
*-------------------------------------------------------------------------------
Vvcc   vcc  0    {vcc}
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
* Q starts 50 ps after I, as in the divider bench, so every pair starts near
* its average power and carries no thermal offset into the run.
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
* code and retiming clock
*-------------------------------------------------------------------------------
* The code counts up once per 1.75 ns ck period, 0 to 63 and back to 0, with
* the interp bench's timing: the bits move 250 ps after a rising edge, c0 first
* and c5 150 ps later, and the next rising edge retimes them. Code 0 is held
* one period longer than there, so the ring has settled before the first step.
* Bit b moves (b - 2.5) x bitskew after the bits' mid-point, so a bitskew of
* -30p keeps the 150 ps but moves c5 first.
.param bitskew=30p
Vc0    sc0  0    pulse(0 {vdd} {3075p - 2.5*bitskew} 80p 80p 1670p 3500p)
Rc0    sc0  c0   1k
Vc1    sc1  0    pulse(0 {vdd} {4825p - 1.5*bitskew} 80p 80p 3420p 7000p)
Rc1    sc1  c1   1k
Vc2    sc2  0    pulse(0 {vdd} {8325p - 0.5*bitskew} 80p 80p 6920p 14000p)
Rc2    sc2  c2   1k
Vc3    sc3  0    pulse(0 {vdd} {15325p + 0.5*bitskew} 80p 80p 13920p 28000p)
Rc3    sc3  c3   1k
Vc4    sc4  0    pulse(0 {vdd} {29325p + 1.5*bitskew} 80p 80p 27920p 56000p)
Rc4    sc4  c4   1k
Vc5    sc5  0    pulse(0 {vdd} {57325p + 2.5*bitskew} 80p 80p 55920p 112000p)
Rc5    sc5  c5   1k
Vck    sck  0    pulse(0 {vdd} 1000p 50p 50p 825p 1750p)
Rck    sck  ck   200

Xi     aip  ain  aqp  aqn  clkp clkn c0 c1 c2 c3 c4 c5 ck vdd ibi vcc vdd vss interp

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

* The ring has no reset. A 30 ps pull on ph0 tips latch 0 the same way in
* every run, as in the divider bench.
Ikick  ph0  0    pulse(0 1m 20p 10p 10p 30p 1)

.option gmin=1e-10 rshunt=1e9

*-------------------------------------------------------------------------------
* measurement
*-------------------------------------------------------------------------------
* benches/skew_post.py counts the edges and steps from these waveforms. It
* reads each code's phase edges from 0.9 ns after its retiming edge for one
* divider period, so the run ends 2.6 ns after the last code 0 is retimed.
.control
tran 1p 117350p 0 4p
set wr_singlescale
set wr_vecnames
set numdgt=10
wrdata skew_waves.txt v(sip) v(sin) v(clkp) v(clkn) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ck) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(vdd)
.endc
.end
