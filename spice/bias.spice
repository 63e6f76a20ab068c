* bias
*-------------------------------------------------------------------------------
* bias.spice  reference, gated bias groups
*-------------------------------------------------------------------------------
.subckt bias en_data en_clk ib_smp0 ib_smp1 ib_smp2 ib_smp3 ib_smp4 ib_smp5 ib_smp6
+ ib_smp7 ib_vic0 ib_vic1 ib_vic2 ib_vic3 ib_vic4 ib_vic5 ib_vic6 ib_vic7 ib_lat0 ib_lat1
+ ib_lat2 ib_lat3 ib_lat4 ib_lat5 ib_lat6 ib_lat7 ib_dac0 ib_dac1 ib_dac2 ib_dac3 ib_dac4
+ ib_dac5 ib_dac6 ib_dac7 ib_pb0 ib_pb1 ib_pb2 ib_pb3 ib_pb4 ib_pb5 ib_pb6 ib_pb7 ib_camp0
+ ib_camp1 ib_int ib_div nb vref vcc vdd vss

*-------------------------------------------------------------------------------
* reference core
*-------------------------------------------------------------------------------
* The loop through xm3 sets the collector current of xq1 equal to that of xp2,
* which xr1 (VBE) and xq2 with xr2 (delta-VBE) share. The sum over rppd is flat
* over temperature within 1 %, so a tail current times an rppd load holds over
* process and temperature.
xp1     x    pg   vdd vdd sg13_lv_pmos w=16u l=1u        $ as the outputs, VSG 0.67 V at slow_cold
xp2     z    pg   vdd vdd sg13_lv_pmos w=16u l=1u
xp3     pg   pg   vdd vdd sg13_lv_pmos w=16u l=1u
xm3     pg   x    vss vss sg13_lv_nmos w=2u l=0.5u       $ unit, keeps xq1 VCE at 0.52 to 0.61 V
xq1     x    z    vss vss npn13G2 Nx=1
xq2     z    z    e2  vss npn13G2 Nx=8                    $ area ratio 8
xr2     e2   vss  vss     rppd w=1u l=16.5u              $ delta-VBE part, about 15 uA
xr1     z    vss  vss     rppd w=1u l=100u               $ VBE part, ratio to xr2 sets the zero TC

* The current gain from xp2 to xq1 is about 8, which put the loop crossing
* near 1 GHz with a plain cap on x. The Miller cap brings it near 30 MHz.
xcm     x    z            cap_cmim w=45u l=45u           $ 3 pF

* start-up
xps     s    vss  vdd vdd sg13_lv_pmos w=0.15u l=10u     $ weak pull-up, below 1 uA
xns     s    z    vss vss sg13_lv_nmos w=1u l=0.5u
xms     pg   s    vss vss sg13_lv_nmos w=0.5u l=0.5u

*-------------------------------------------------------------------------------
* gated groups
*-------------------------------------------------------------------------------
* Each group has its own diode fed from x, so waking the data group leaves the
* core and the clock group undisturbed (below 1 %). The idle group runs while
* en_data is low and the data group while it is high.
xinv_p  enb  en_data vdd vdd sg13_lv_pmos w=1u l=0.13u
xinv_n  enb  en_data vss vss sg13_lv_nmos w=0.5u l=0.13u

* data group
xmd     dd   x    vss vss sg13_lv_nmos w=2u l=0.5u m=4   $ 200 uA slews gd within 30 ns
xsd     gd   en_data dd vss sg13_lv_nmos w=8u l=0.13u    $ switch in the drain keeps VGS of xmd equal to xm3
xpd     gd   gd   vdd vdd sg13_lv_pmos w=16u l=1u m=4
xud     gd   en_data vdd vdd sg13_lv_pmos w=1u l=0.13u

* idle group
xmi     di   x    vss vss sg13_lv_nmos w=2u l=0.5u m=2   $ 100 uA, as the clock group
xsi     gi   enb  di  vss sg13_lv_nmos w=8u l=0.13u
xpi     gi   gi   vdd vdd sg13_lv_pmos w=16u l=1u m=2
xui     gi   enb  vdd vdd sg13_lv_pmos w=1u l=0.13u

* clock group, also vref
xmc     dc   x    vss vss sg13_lv_nmos w=2u l=0.5u m=2
xsc     gc   en_clk dc vss sg13_lv_nmos w=8u l=0.13u
xpc     gc   gc   vdd vdd sg13_lv_pmos w=16u l=1u m=2
xuc     gc   en_clk vdd vdd sg13_lv_pmos w=1u l=0.13u

*-------------------------------------------------------------------------------
* nb and vref
*-------------------------------------------------------------------------------
xpnb    nb   gd   vdd vdd sg13_lv_pmos w=16u l=1u m=4    $ 200 uA, four times lower impedance
xnnb    nb   nb   vss vss sg13_lv_nmos w=2u l=0.5u m=4   $ unit density
xcnb    nb   vss          cap_cmim w=40u l=40u           $ 2.4 pF against drain coupling of the legs

* vref is the unit VGS plus about 0.4 V across an rppd. The product I*R is fixed
* by the core, so the unit legs keep their drain voltage as VGS moves. At the
* slow corners the mirror runs out of headroom under vdd and the step falls to
* 0.36 V, which the taps still tolerate.
xpvr    vref gc   vdd vdd sg13_lv_pmos w=16u l=1u m=3    $ 150 uA
xrvr    vref vr   vss     rppd w=1u l=11.9u              $ 3 kohm, 0.45 V at 150 uA
xnvr    vr   vr   vss vss sg13_lv_nmos w=2u l=0.5u m=3   $ unit density
xcvr    vref vss          cap_cmim w=40u l=40u

*-------------------------------------------------------------------------------
* idle legs
*-------------------------------------------------------------------------------
* In idle the samplers, the latches and the taps keep half their current. The
* path from the pads through the rails, the tap pairs and the latch hangs its
* nodes a VBE apart, and these currents hold the hold nodes, neu and the
* summing nodes near their active levels. With a fifth of nb the summing nodes
* rose to 128 mV below vcc at slow_cold and a tap pair saw 1.62 V of VCE.
xidle_smp0   ib_smp0  gi   vdd vdd sg13_lv_pmos w=8u l=1u    $ 25 uA, half an output
xidle_smp1   ib_smp1  gi   vdd vdd sg13_lv_pmos w=8u l=1u
xidle_smp2   ib_smp2  gi   vdd vdd sg13_lv_pmos w=8u l=1u
xidle_smp3   ib_smp3  gi   vdd vdd sg13_lv_pmos w=8u l=1u
xidle_smp4   ib_smp4  gi   vdd vdd sg13_lv_pmos w=8u l=1u
xidle_smp5   ib_smp5  gi   vdd vdd sg13_lv_pmos w=8u l=1u
xidle_smp6   ib_smp6  gi   vdd vdd sg13_lv_pmos w=8u l=1u
xidle_smp7   ib_smp7  gi   vdd vdd sg13_lv_pmos w=8u l=1u
xidle_lat0   ib_lat0  gi   vdd vdd sg13_lv_pmos w=8u l=1u
xidle_lat1   ib_lat1  gi   vdd vdd sg13_lv_pmos w=8u l=1u
xidle_lat2   ib_lat2  gi   vdd vdd sg13_lv_pmos w=8u l=1u
xidle_lat3   ib_lat3  gi   vdd vdd sg13_lv_pmos w=8u l=1u
xidle_lat4   ib_lat4  gi   vdd vdd sg13_lv_pmos w=8u l=1u
xidle_lat5   ib_lat5  gi   vdd vdd sg13_lv_pmos w=8u l=1u
xidle_lat6   ib_lat6  gi   vdd vdd sg13_lv_pmos w=8u l=1u
xidle_lat7   ib_lat7  gi   vdd vdd sg13_lv_pmos w=8u l=1u
* xidle_nb takes the 16u fingers of xpnb. A single 32u finger gave 37 uA at tt
* in the kit's model, a fifth of xpnb where half was meant.
xidle_nb     nb       gi   vdd vdd sg13_lv_pmos w=16u l=1u m=2   $ 100 uA, half of xpnb

*-------------------------------------------------------------------------------
* outputs
*-------------------------------------------------------------------------------
* w=16u l=1u stays saturated with the load diode at 0.75 V and vdd at 1.14 V.
* The VICs hang from the clock group and run in idle too: their collector
* current is what holds the mirror rails, and with it the emitters of every
* tap pair, a VBE below vcc. A VIC at a fifth of its current lifted an idle
* tap pair's emitters from 1.31 V to 1.36 V at the fast-hot point.
xo_smp0   ib_smp0   gd   vdd vdd sg13_lv_pmos w=16u l=1u
xo_smp1   ib_smp1   gd   vdd vdd sg13_lv_pmos w=16u l=1u
xo_smp2   ib_smp2   gd   vdd vdd sg13_lv_pmos w=16u l=1u
xo_smp3   ib_smp3   gd   vdd vdd sg13_lv_pmos w=16u l=1u
xo_smp4   ib_smp4   gd   vdd vdd sg13_lv_pmos w=16u l=1u
xo_smp5   ib_smp5   gd   vdd vdd sg13_lv_pmos w=16u l=1u
xo_smp6   ib_smp6   gd   vdd vdd sg13_lv_pmos w=16u l=1u
xo_smp7   ib_smp7   gd   vdd vdd sg13_lv_pmos w=16u l=1u
xo_vic0   ib_vic0   gc   vdd vdd sg13_lv_pmos w=16u l=1u
xo_vic1   ib_vic1   gc   vdd vdd sg13_lv_pmos w=16u l=1u
xo_vic2   ib_vic2   gc   vdd vdd sg13_lv_pmos w=16u l=1u
xo_vic3   ib_vic3   gc   vdd vdd sg13_lv_pmos w=16u l=1u
xo_vic4   ib_vic4   gc   vdd vdd sg13_lv_pmos w=16u l=1u
xo_vic5   ib_vic5   gc   vdd vdd sg13_lv_pmos w=16u l=1u
xo_vic6   ib_vic6   gc   vdd vdd sg13_lv_pmos w=16u l=1u
xo_vic7   ib_vic7   gc   vdd vdd sg13_lv_pmos w=16u l=1u
xo_lat0   ib_lat0   gd   vdd vdd sg13_lv_pmos w=16u l=1u
xo_lat1   ib_lat1   gd   vdd vdd sg13_lv_pmos w=16u l=1u
xo_lat2   ib_lat2   gd   vdd vdd sg13_lv_pmos w=16u l=1u
xo_lat3   ib_lat3   gd   vdd vdd sg13_lv_pmos w=16u l=1u
xo_lat4   ib_lat4   gd   vdd vdd sg13_lv_pmos w=16u l=1u
xo_lat5   ib_lat5   gd   vdd vdd sg13_lv_pmos w=16u l=1u
xo_lat6   ib_lat6   gd   vdd vdd sg13_lv_pmos w=16u l=1u
xo_lat7   ib_lat7   gd   vdd vdd sg13_lv_pmos w=16u l=1u
xo_dac0   ib_dac0   gd   vdd vdd sg13_lv_pmos w=16u l=1u
xo_dac1   ib_dac1   gd   vdd vdd sg13_lv_pmos w=16u l=1u
xo_dac2   ib_dac2   gd   vdd vdd sg13_lv_pmos w=16u l=1u
xo_dac3   ib_dac3   gd   vdd vdd sg13_lv_pmos w=16u l=1u
xo_dac4   ib_dac4   gd   vdd vdd sg13_lv_pmos w=16u l=1u
xo_dac5   ib_dac5   gd   vdd vdd sg13_lv_pmos w=16u l=1u
xo_dac6   ib_dac6   gd   vdd vdd sg13_lv_pmos w=16u l=1u
xo_dac7   ib_dac7   gd   vdd vdd sg13_lv_pmos w=16u l=1u

xo_pb0    ib_pb0    gc   vdd vdd sg13_lv_pmos w=16u l=1u
xo_pb1    ib_pb1    gc   vdd vdd sg13_lv_pmos w=16u l=1u
xo_pb2    ib_pb2    gc   vdd vdd sg13_lv_pmos w=16u l=1u
xo_pb3    ib_pb3    gc   vdd vdd sg13_lv_pmos w=16u l=1u
xo_pb4    ib_pb4    gc   vdd vdd sg13_lv_pmos w=16u l=1u
xo_pb5    ib_pb5    gc   vdd vdd sg13_lv_pmos w=16u l=1u
xo_pb6    ib_pb6    gc   vdd vdd sg13_lv_pmos w=16u l=1u
xo_pb7    ib_pb7    gc   vdd vdd sg13_lv_pmos w=16u l=1u
xo_camp0  ib_camp0  gc   vdd vdd sg13_lv_pmos w=16u l=1u
xo_camp1  ib_camp1  gc   vdd vdd sg13_lv_pmos w=16u l=1u
xo_int    ib_int    gc   vdd vdd sg13_lv_pmos w=16u l=1u
xo_div    ib_div    gc   vdd vdd sg13_lv_pmos w=16u l=1u

.ends bias
