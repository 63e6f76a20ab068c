* demux, behavioural
*-------------------------------------------------------------------------------
* demux.spice  behavioural stand-in, four-deep shift per slice
*-------------------------------------------------------------------------------
.subckt demux d0 d1 d2 d3 d4 d5 d6 d7 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ clk312 en vdd vss
ain [d0 d1 d2 d3 d4 d5 d6 d7 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7]
+ [x0 x1 x2 x3 x4 x5 x6 x7 k0 k1 k2 k3 k4 k5 k6 k7] adc_in
.model adc_in adc_bridge(in_low=0.5 in_high=0.7 rise_delay=1p fall_delay=1p)
.model ff d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=5p fall_delay=5p ic=0)

* four-deep shift register per slice, newest in s0
as00 x0 k0 null null s00 s00n ff
as10 s00 k0 null null s10 s10n ff
as20 s10 k0 null null s20 s20n ff
as30 s20 k0 null null s30 s30n ff
as01 x1 k1 null null s01 s01n ff
as11 s01 k1 null null s11 s11n ff
as21 s11 k1 null null s21 s21n ff
as31 s21 k1 null null s31 s31n ff
as02 x2 k2 null null s02 s02n ff
as12 s02 k2 null null s12 s12n ff
as22 s12 k2 null null s22 s22n ff
as32 s22 k2 null null s32 s32n ff
as03 x3 k3 null null s03 s03n ff
as13 s03 k3 null null s13 s13n ff
as23 s13 k3 null null s23 s23n ff
as33 s23 k3 null null s33 s33n ff
as04 x4 k4 null null s04 s04n ff
as14 s04 k4 null null s14 s14n ff
as24 s14 k4 null null s24 s24n ff
as34 s24 k4 null null s34 s34n ff
as05 x5 k5 null null s05 s05n ff
as15 s05 k5 null null s15 s15n ff
as25 s15 k5 null null s25 s25n ff
as35 s25 k5 null null s35 s35n ff
as06 x6 k6 null null s06 s06n ff
as16 s06 k6 null null s16 s16n ff
as26 s16 k6 null null s26 s26n ff
as36 s26 k6 null null s36 s36n ff
as07 x7 k7 null null s07 s07n ff
as17 s07 k7 null null s17 s17n ff
as27 s17 k7 null null s27 s27n ff
as37 s27 k7 null null s37 s37n ff

* word clock: divide ck7 by four
aw0 w1n k7 null null w0 w0n ff
aw1 w0 k7 null null w1 w1n ff

* output register just after the last slice's capture, q0 the earliest bit
awd w0 w0d late
.model late d_buffer(rise_delay=50p fall_delay=50p)
awc w0d w0dn late_inv
.model late_inv d_inverter(rise_delay=1p fall_delay=1p)
aq0 s30 w0d null null r0 r0n ff
aq8 s20 w0d null null r8 r8n ff
aq16 s10 w0d null null r16 r16n ff
aq24 s00 w0d null null r24 r24n ff
aq1 s31 w0d null null r1 r1n ff
aq9 s21 w0d null null r9 r9n ff
aq17 s11 w0d null null r17 r17n ff
aq25 s01 w0d null null r25 r25n ff
aq2 s32 w0d null null r2 r2n ff
aq10 s22 w0d null null r10 r10n ff
aq18 s12 w0d null null r18 r18n ff
aq26 s02 w0d null null r26 r26n ff
aq3 s33 w0d null null r3 r3n ff
aq11 s23 w0d null null r11 r11n ff
aq19 s13 w0d null null r19 r19n ff
aq27 s03 w0d null null r27 r27n ff
aq4 s34 w0d null null r4 r4n ff
aq12 s24 w0d null null r12 r12n ff
aq20 s14 w0d null null r20 r20n ff
aq28 s04 w0d null null r28 r28n ff
aq5 s35 w0d null null r5 r5n ff
aq13 s25 w0d null null r13 r13n ff
aq21 s15 w0d null null r21 r21n ff
aq29 s05 w0d null null r29 r29n ff
aq6 s36 w0d null null r6 r6n ff
aq14 s26 w0d null null r14 r14n ff
aq22 s16 w0d null null r22 r22n ff
aq30 s06 w0d null null r30 r30n ff
aq7 s37 w0d null null r7 r7n ff
aq15 s27 w0d null null r15 r15n ff
aq23 s17 w0d null null r23 r23n ff
aq31 s07 w0d null null r31 r31n ff
aout [r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24 r25 r26 r27 r28 r29 r30 r31 w0dn]
+ [q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 clk312] dac_out
.model dac_out dac_bridge(out_low=0 out_high=1.2 t_rise=20p t_fall=20p)
.ends demux
