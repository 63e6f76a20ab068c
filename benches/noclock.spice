* divider without a forwarded clock: clock path, dcc and div8 with the pads at rest
*-------------------------------------------------------------------------------
* noclock.spice  div8 output frequency with no forwarded clock
*-------------------------------------------------------------------------------
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.include ../spice/rx_term.spice
.include ../spice/clk_amp.spice
.include ../spice/interp.spice
.include ../spice/dcc.spice
.include ../spice/div8.spice
.temp 27
.param vcc=2.5 vdd=1.2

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

*-------------------------------------------------------------------------------
* far end at rest
*-------------------------------------------------------------------------------
* Each pad is held through 50 ohm from vcc - 0.4 V, the transmitter's level at
* differential zero, so both pads sit at vcc - 0.2 V.
Vrest  rest 0    {vcc-0.4}
Rsip   rest pip  50
Rsin   rest pin  50
Rsqp   rest pqp  50
Rsqn   rest pqn  50
Xti    pip  pin  ri_p ri_n vcc vss rx_term
Xtq    pqp  pqn  rq_p rq_n vcc vss rx_term
Xai    ri_p ri_n aip  ain  iba  vcc vss clk_amp
Xaq    rq_p rq_n aqp  aqn  ibb  vcc vss clk_amp

* code 8, flowing through the retiming flops with en low
Vc3    c3   0    {vdd}
Xi     aip  ain  aqp  aqn  clkp clkn dcp dcn 0 0 0 c3 0 0 0 0 ibi vcc vdd vss interp
Xc     clkp clkn dcp  dcn  vcc  vss  dcc

*-------------------------------------------------------------------------------
* divider and estimated loads
*-------------------------------------------------------------------------------
Xd     clkp clkn ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ibd vcc vss div8
Cph0   ph0  0    50f
Cph1   ph1  0    50f
Cph2   ph2  0    50f
Cph3   ph3  0    50f
Cph4   ph4  0    50f
Cph5   ph5  0    50f
Cph6   ph6  0    50f
Cph7   ph7  0    50f

* The operating point is balanced, so a 30 ps pull on ph0 stands in for the
* noise that starts a real ring.
Ikick  ph0  0    pulse(0 1m 20p 10p 10p 30p 1)
.option gmin=1e-10 rshunt=1e9

*-------------------------------------------------------------------------------
* measurement
*-------------------------------------------------------------------------------
.control
tran 1p 8n 0 4p

* ph0 against ph4 from 3 ns, four periods if the ring runs
meas tran swing pp v(ph0) from=3n to=8n
meas tran clock_offset avg v(clkp) from=3n to=8n
meas tran clock_offset_n avg v(clkn) from=3n to=8n
let clock_offset_mv = 1000*(clock_offset - clock_offset_n)
print clock_offset_mv
if swing > 0.2
  meas tran first when v(ph0)=v(ph4) rise=1 from=3n
  meas tran fifth when v(ph0)=v(ph4) rise=5 from=3n
  let div8_mhz = 4e-6/(fifth - first)
  print div8_mhz
else
  echo "div8 holds still: ph0 moves less than 0.2 V from 3 to 8 ns"
end

set filetype=ascii
write noclock.raw
.endc
.end
