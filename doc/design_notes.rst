=====================================
Drole receive lane: design notes
=====================================

1 Signal path
=============

The data pad feeds eight switched-follower track-and-hold samplers. Each held
sample drives an emitter-degenerated V-to-I converter (VIC) whose collector
currents flow through two diode-connected npn13G2 devices hung from vcc. The
diode voltages are the mirror rails. Every tap is a translinear gain cell: an
npn13G2 pair whose bases sit on the rails of one VIC, so that its collector
currents copy the VIC's current ratio exactly, scaled by the pair's own tail.
The tail is a 4-bit binary current DAC. A sign bit steers the whole tail into
a straight or a crossed pair, and a leg whose bit is clear is steered into a
neutral pair at the summing node, so the summing-node common mode does not
depend on the codes. The four taps of a slice and its offset DAC sink current
from two load resistors to vcc, which are also the loads of the regenerative
current latch.

The tap weight is set by the tail current alone, so it is linear in the code
and independent of temperature. The cursor tap runs at code 15 with the sign
clear, so tap weights are in fifteenths of the cursor.

2 Level plan
============

All levels are at tt unless noted, and hold at slow_cold (vcc 2.375 V, -40 C,
highest VBE) and fast_cold (vcc 2.625 V, -40 C). VBE is about 0.89 V at -40 C,
0.85 V at 27 C and 0.73 V at 125 C for the currents used.

The table below gives the nominal level of every shared net.

=====================  ==============================  =====================================
Net                    Level                           Note
=====================  ==============================  =====================================
data and clock pads    vcc - 0.2 V common mode         +-0.2 V per side at DC, 50 mV less
                                                       common mode from the samplers' hold
                                                       pull-down
hold node (sampler     pad - VBE (0.8 mA, Nx = 2)      1.0 V at slow_cold, lowest input
outp/outn)
VIC emitters           hold node - VBE                 at least 0.15 V across each tail
rails (VIC railp/n)    vcc - VBE                       diode from vcc, 0.6 mA per side
tap pair emitters      rail - VBE                      about 0.65 V at slow_cold
summing nodes          vcc - 0.2 to vcc - 1.0 V        load resistors in the latch
trk and lat clocks     high vcc - 1.15 V, low          differential, 25 ps edges
                       vcc - 1.55 V
div8 phases            common mode vcc - 1.0 V,        4 complementary pairs
                       at least 300 mV per side
=====================  ==============================  =====================================

3 Clocking
==========

The divider's phases are numbered so that phase j (ph_j) rises at
T0 + 100 ps x j and stays high for 400 ps in every 800 ps period. ph_(j+4) is the
complement of ph_j. Slice k then works on the instants below.

================  ===============================  ===============================
Event             Time                             Formed from
================  ===============================  ===============================
sampler k tracks  T0 + 100k + 100 to T0 + 100k     ph_k AND ph_(k+1)
                  + 400 ps
sampler k holds   t_k = T0 + 100k + 400 ps, for    falling edge of ph_k
                  500 ps
latch k decides   t_k + 250 ps, holds 400 ps       mid-phase of ph_(k+6) and
                                                   ph_(k+7)
capture of d_k    rising edge of ck_k              ph_k through cml2cmos
================  ===============================  ===============================

Slice k takes its pre-cursor from VIC k+1, its cursor from VIC k and its two
post-cursors from VICs k-1 and k-2, indices modulo 8.

4 Block interfaces
==================

The table below lists every block, its ports in order and its budget at tt.
Currents marked ib are 50 uA reference currents that the bias block sources
into the block, where a diode-connected sg13_lv_nmos sinks them.

The unit current source is sg13_lv_nmos w=2u l=0.5u at 50 uA (VGS about
0.56 V at tt, saturated above 0.25 V). nb is the gate voltage of that unit
connected as a diode.

===========  =====  ==================================================  ====================================
Block        Count  Ports                                               Budget
===========  =====  ==================================================  ====================================
rx_term      3      padp padn outp outn vcc vss                         rsil 50 ohm per side to vcc, 200 fF
                                                                        of pad and ESD per side
sampler      8      inp inn trkp trkn outp outn ib vcc vss              0.8 mA track, 0.4 mA hold per side
vic          8      inp inn railp railn ib vcc vss                      0.6 mA per side, rails are diodes
                                                                        from vcc
tap          32     railp railn sump sumn neu b0 b1 b2 b3 sgn nb vref   50 uA unit, legs of 1, 2, 4 and 8
                    vss                                                 units
offset_dac   8      sump sumn o0 o1 o2 o3 o4 o5 ib vcc vdd vss          offset binary, LSB at most 6 mV
latch        8      sump sumn neu latp latn ib vcc vss                  load resistors, neutral pair,
                                                                        1.5 mA
cml2cmos     16     inp inn out vcc vdd vss                             0.5 mA
demux        1      d0..d7 ck0..ck7 q0..q31 clk312 en vdd vss           TSPC capture, divide by four
clk_amp      2      inp inn outp outn ib vcc vss                        3 mA, linear
interp       1      ip in qp qn outp outn c0..c5 ck en ib vcc vdd vss   5 mA, limiter to div8
div8         1      clkp clkn ph0..ph7 ib vcc vss                       four CML latches, 8 mA
phase_buf    8      ap an bp bn cp cn dp dn trkp trkn latp latn ib      track clock and mid-phase latch
                    vcc vss                                             clock
bias         1      en_data en_clk ... vcc vdd vss                      reference, nb and vref, gated groups
===========  =====  ==================================================  ====================================

5 Parts not yet built
=====================

The rules below bind the parts that are still on the pending list.

Idle. In idle the sampler, VIC, tap and latch currents stop. The sampler's
follower bases must then stay pulled down and a small VIC current must keep
flowing, so that neither the hold node nor the VIC emitters float up to the
pad. Otherwise the VIC tail drains reach about 1.5 V at tt and 1.9 V at the
fast-hot point, beyond the 1.32 V that an sg13_lv device may see. An idle and
wake transistor deck checks the device voltages at the fast-hot point.

Wake. The bias, sampler, VIC, tap and latch are simulated from idle to settled
at every corner, and the measured settling time of gain and offset is an input
of the model's wake run, so that the wake row sees the analog restart and not
only the logic's latency.

Margin scan. The code stepper keeps a signed count of interpolator turns, and
every scan returns to the trained code with zero net turns, because one turn
moves every slice by two bits. The logic bench checks the word framing after a
scan.

PRBS checker. Every all-zero 128-bit word counts as errored, for PRBS7 and
PRBS31, and centring and the margin scan use that count, because a
self-synchronising checker predicts zeros from zeros and would call a dead lane
error-free.

6 Design failures
=================

Each note gives what failed, in which run, its cause and the fix. Figures are
from schematic runs of the block benches at the corner named, unless a note
says otherwise.

Front end
---------

Sampler dump collectors. The dump devices first took their collectors from
vcc directly, and their VCE passed 1.4 V while the switch emitters sat near
vcc - 2 V. A diode-connected npn13G2 from vcc now feeds the dump node, which
keeps the VCE below 1.4 V.

Hold pull-down. The pull-down device took the follower base directly, and its
VCE fell to near zero at the hold edge. A cascode now takes the base, with its
own base on the midpoint of the split base resistor, which keeps its VCE near
one VBE at the hold edge and its VBC at 0.35 V in hold.

Still open. The pad common mode drops 57 mV at slow_hot against a 50 mV budget,
because the rsil termination rises with temperature; an rppd termination is
the next attempt. The track time constant is 20.6 ps at slow_hot against 20 ps.
At slow_cold the VIC tail falls to 0.123 V for a moment when tracking starts,
below its 0.15 V floor. These figures come from the front-end bench; none of
them has a row of its own yet.

Slice
-----

Latch offset. Undegenerated, the neutral pair left 60 mV rms of offset before
trim over 20 mismatch samples against a trim range of +-140 mV. 56 ohm in each
emitter brought it to 33 mV rms, and the latch bench's offset after trim is
at most 4.1 mV over its 20 samples at tt.

Regeneration. With larger regenerative devices the latch time constant was
27 ps. The smallest device, which sets most of the node capacitance, brought it
to 16 to 24 ps over the corners.

Summing-node common mode. The common mode moved 39 mV over the tap codes,
because a cleared leg's drain sat at a different voltage from a set one's. A
device at vref now holds each cleared leg's drain near the signal node, and the
common mode moves at most 15 mV.

Idle pairs. A tap pair without tail current let its emitters float up to the
rail, beyond 1.32 V on the sign switch at the fast-hot point. Equal rhigh
bleeds on both pairs keep them down and cancel in the output.

Reference for the tap switches. The straight sign switch needs its gate about
0.36 to 0.43 V above one unit VGS. The bias block's vref was raised to 0.95 to
0.99 V with a PMOS of three fingers, a longer rppd and a three-finger NMOS
diode.

Still open. A tap unit moves the latch input by 4.0 mV near the cursor against
2.9 mV on a small tap, so the weights are not linear in the code, and the
offset moves with the tap codes, so the trim must follow the LMS.

Clock path
----------

Interpolator sign switches. A sign switch that changed at full weight coupled
enough charge into its cascode emitter to hold the phase off for about 1 ns.
The sign now changes only at zero weight, and the switches are small. Each
tail keeps one unit, so that an idle pair and its cascode stay biased; the
straight and crossed pairs of a channel cancel it.

Code flops at power-up. The interpolator's retiming flops had no defined state
until the first clk312 edge, which comes only once the clock path runs.
Through the power-up the DAC sat at whatever code the flops settled to, or
between codes, and the first edge moved it to the code on its inputs in one
jump, where the interpolator is built for single steps. In the fast_cold
sampling run, run by hand on the circuit of commit 1b6bc5a under reltol 1e-3,
a stall came 0.4 ns after that first edge. The flops now flow through while
en_clk is low, both latches open, so that the DAC holds the code on its inputs
from power-up and across idle, and the first edge changes nothing. This did
not remove the lane bench's stalls (see Lane bench), and it costs accuracy at
the slow corners: the gating puts four gates between ck and the pass gates,
where two inverters stood, and in CI's sign-off run on commit 3f9a365 the
interpolator's INL was 8.73 ps at slow_hot and 12.8 ps at slow_cold, with 10
and 12 backward steps, against 3.06 and 7.25 ps and 0 and 8 steps without the
gating (sign-off run on commit 74750a8); at tt and fast_cold it was 1.23 and
1.41 ps, with no backward step. Gating at the old depth of two gates, run by
hand through signoff, gave 4.59 and 8.0007 ps with 3 and 11 backward steps,
still short at slow_cold. The row stays pending; a flop clock with the depth
and edge of the old inverters is the next attempt.

Divider bench stop. Run through signoff at tt on commit 1b6bc5a, all 21
divider decks, nominal and mismatch, ended on "time step too small" at their
stop time of 11.3 ns, a whole number of the 4 ps step ceiling, after all
their data was written, and signoff rightly voids such a run. The deck now
stops at 11.35 ns; rerun by hand, the nominal deck gave the same figures.

Divider under mismatch. Over 10 mismatch samples at tt the eight phases
departed from 100 ps spacing by up to 16.4 ps against 6 ps, and sample 6 found
no operating point. The cause is the DC offset of clk_amp and the
interpolator, which reaches div8 as a duty-cycle error. AC coupling or offset
cancellation ahead of div8 is the next attempt; the row stays pending.

CMOS
----

Demultiplexer levels. The TSPC capture flops pass their dynamic nodes above
vdd when the clock edge couples in, 1.40 to 1.56 V over the corners, beyond
the 1.32 V that an sg13_lv device may see. Static capture flops are the next
attempt.

Lane bench
----------

Operating point. The whole lane has no DC operating point at full supply: the
self-heating HBTs give NaN, the divider ring has no unique state and the bias
loop has two. The lane bench ramps vcc, then vdd, raises the clock path's
enable at 3 ns, and lets the bias block start. The far end's clock reaches the
pads as that power-up ends, at 53 ns at tt (58, 63 and 103 ns at fast_cold,
slow_cold and slow_hot), because its transmitters start one line delay
earlier. The data follows 1.2 ns after the clock.

Far-end start. The bench transmitters first rested at their low level and
then started the clock and the data. The clock's mean stepped by 400 mV, and
the channel's slow skin-effect tail left -25 to -40 mV of that step at the
clock pads 2 to 4 ns later, against a 200 mVppd clock. In the tt sampling run
that duty error spaced the sampling instants 75 and 125 ps apart in turn. The
transmitters now rest at differential zero, as a far end in electrical idle
does. The clock starts from rest under a tanh envelope 50 ps wide, and through
the channel alone its pads settle within 2 mV of zero mean about 0.5 ns after
it arrives (hand run of the transmitter and channels), so the data waits 1 ns
at rest after the clock's onset.

Data held off zero in the power-up. The sampling runs at fast_cold and
slow_hot stopped on "time step too small" at 16.7 and 37.4 ns. Slice 0's latch
sat with a balanced clock while the data pad was held at the ramp's low level,
and the rising bias pushed the held state to its tipping point. The data now
rests at differential zero until the clock pads have settled, in both runs.
On commit c2a0437 the fast_cold sampling run then ran through under reltol
1e-3, and the slow_hot one stalled later (see Stalls).

Time points. Under reltol 1e-4 the tt lane run of CI's sign-off run on commit
74750a8 took about 77 CPU minutes. Under PWL far-end sources and reltol 5e-4
the lane took about 110 CPU s per simulated ns once the far end ran, and the
transmitters and channels alone took nearly as many time points as the whole
deck. Every PWL corner of the far end
is a breakpoint at which ngspice restarts its step near 0.5 ps. The far-end
clocks are now B-sources, 0.5 + 0.5 e(t) tanh(3 sin(2 pi 5e9 t)) / tanh(3),
with 23.6 ps edges from 10 to 90 %, and the data and the sampling run's ramp
are tanh steps and rounded corners, so no breakpoint falls in the far end's
run. The data's tanh edges have the linear edges' 10 to 90 % time, and leave
1.5e-4 of a step half a UI away.

Compared span. A fixed warm-up after the clock could read words that held
bits sampled before the divider ran. Bits are now compared from the first word
whose oldest bit was sampled after the clock ran. The bench measures the
clock's arrival at the pads (half its final amplitude), takes the clock as
running 1 ns and one UI later or from the first latch decision after which
they come one a UI, whichever is later, and places every received bit on its
latch decision by the PRBS7 phase of both streams. The run stops 20.2 ns after
the expected settling of the clock pads, which leaves four compared words
whatever the word phase. The divider locks in any phase, so the code choice
works on the set of sampling instants and the comparison finds its offset by
correlation.

Word clock during the ramp. The slow_cold lane run of CI's sign-off run on
commit 74750a8 ended, but the bench read the word bus at every clk312 edge
from time zero, and the divide-by-four gave an edge at 1.9 ns while vdd was
still ramping and q0 sat at 0.56 V; the measurement rightly refused the level
and the bench gave no figures. The bench now reads only words once the clock
ran. Read again from that run's waveforms with the mended code, slow_cold
gave 14 errors in 160 bits with a 67 mV eye at the latch inputs and
33.4 pJ/bit.

Stalls. Runs stall with the step cut to 1e-22 s, each time naming another
npn13G2. Under PWL far-end clocks the tt lane run stalled at 55.68 ns, 0.6 ns
after the clock reached the pads, under reltol 1e-3, and 8 to 12 ps after a
clock corner had restarted the step. With the far end reaching the pads as the
power-up ends, the runs below stalled (schematic, hand runs of the bench's
decks or ``signoff sim signoff/drole.toml lane --corner NAME -j 1``).

The table below lists each stalled run with its setting.

=========  ========  ========  ===========================================  ==========
Corner     Run       Commit    Setting                                      Stall
=========  ========  ========  ===========================================  ==========
slow_hot   sampling  c2a0437   reltol 1e-3, PWL data                        101.76 ns
slow_hot   sampling  c2a0437   reltol 1e-3, 50 ps step ceiling, by hand     102.41 ns
tt         lane      4e7279e   reltol 1e-3, tanh clocks, PWL data           53.90 ns
tt         lane      4e7279e   same, clocks resting 8 mV off zero, by hand  53.79 ns
tt         lane      4e7279e   same, clocks without envelope, by hand       54.20 ns
tt         sampling  35f950c   reltol 5e-4, PWL data step at 54.2 ns        54.20 ns
=========  ========  ========  ===========================================  ==========

The slow_hot sampling run stalled while the clock was still in its channels,
so the clock path was not driven. It ran through under reltol 5e-4 by hand.
The tt stalls came 0.6 to 1 ns after the clock's arrival and as the data's
PWL corners started at the far end, and the tt sampling run under 5e-4 stalled
at the corner of its data step. The bench now runs both decks under reltol
5e-4 with no PWL corner in the far end. A stalled run fails the bench, because
signoff takes no figure from a command whose output records a stall.

Lane runs. Every run below is ``signoff sim signoff/drole.toml lane --corner
NAME -j 1`` on the schematic, and none stalled. The tt run (commit 42e5be4)
and the slow_hot run (commit 475fde8) hold the bench's present setting,
reltol 5e-4 in both runs and no PWL corner in the far end. The fast_cold run
(commit c2a0437) took reltol 1e-3 in both runs, tanh clocks and PWL data.

The table below gives the lane figures of those runs.

==================  ==========  ==========  ==========
Figure              tt          slow_hot    fast_cold
==================  ==========  ==========  ==========
errors, bits        0 of 160    0 of 160    0 of 160
eye_mv              70.5        85.9        53.6
energy_pj           40.6        33.7        48.5
clock_arrival_ns    53.32       103.32      58.31
clock_ran_ns        54.42       104.42      59.41
first_bit_ns        56.07       106.28      60.68
points_per_ns       332         295         303
sampling_cpu_s      323         400         307
cpu_s               2805        2621        3374
==================  ==========  ==========  ==========

A noiseless run of 160 bits shows that the lane carries data at its corner
and proves no error rate. No run met the budget of 30 CPU minutes a corner.
ngspice's CPU seconds were counted on a machine shared at a load of 8 to 11 on
8 cores, which slows each time point. The transmitters and channels set the
step: in the fast_cold run they took 302 time points per ns in the 2 ns in
which only they switched. Read by hand from that run's waveforms, the latch
decisions came one a UI from 58.42 ns, and the youngest bit of a word reached
clk312's rising edge 1.23 ns after its latch decision, so the run could stop
2.2 ns earlier and still read four compared words whatever the word phase.
slow_cold was run only as a trial on commit 26e820d, under reltol 1e-3 in
both runs with no PWL corner in the far end. Its sampling run ran through in
357 CPU s, and its lane run was stopped unfinished after 47 CPU minutes, with
no stall up to then.

Sampling spacing. With the sampling ramp 2.4 ns after the clock's arrival,
where it had been about 4.9 ns, the spacing error of the sampling run is
3.25 ps at tt (slice 7 early, commit 42e5be4), 3.51 ps at slow_hot (commit
475fde8) and 2.71 ps at fast_cold (commit c2a0437), against 0.50 ps at tt in
CI's sign-off run on commit 9416972. The clock path may still be settling
2.4 ns after the clock arrives. This is not resolved.
