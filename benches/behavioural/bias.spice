* bias, behavioural
*-------------------------------------------------------------------------------
* bias.spice  behavioural stand-in, ideal references
*-------------------------------------------------------------------------------
.subckt bias en_data en_clk
+ ib_smp0 ib_smp1 ib_smp2 ib_smp3 ib_smp4 ib_smp5 ib_smp6 ib_smp7
+ ib_vic0 ib_vic1 ib_vic2 ib_vic3 ib_vic4 ib_vic5 ib_vic6 ib_vic7
+ ib_lat0 ib_lat1 ib_lat2 ib_lat3 ib_lat4 ib_lat5 ib_lat6 ib_lat7
+ ib_dac0 ib_dac1 ib_dac2 ib_dac3 ib_dac4 ib_dac5 ib_dac6 ib_dac7
+ ib_pb0 ib_pb1 ib_pb2 ib_pb3 ib_pb4 ib_pb5 ib_pb6 ib_pb7
+ ib_camp0 ib_camp1 ib_int ib_div nb vref vcc vdd vss
vnb nb vss 0.56
vref vref vss 0.8
.ends bias
