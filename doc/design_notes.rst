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

Demultiplexer levels. The TSPC capture flops and output latches left nodes
floating for part of every period, and clock edges coupled into them drove
them past the rails, 1.40 to 1.56 V across an sg13_lv device over the
corners. Static flops with clocked keepers came next (commit 8c3ec96, demux
bench at tt). A keeper's stack node then floated in turn and was pumped to
1.45 V, and the NAND that gated the capture clock left its own stack node
floating with en low, 1.43 V across its ck device. Hand runs of a 9 ns cut of
the bench at fast_cold, where vdd is 1.26 V and only 60 mV of overshoot is
left below the rule, found the rest. Pass-gate charge took a master node
0.12 V above vdd until the node was given about 3 fF, and a keeper inverter
with only a pass gate behind it, or a clock inverter at a fanout near one,
overshot by 60 to 100 mV.

The demultiplexer now has no floating node. Each flop is a pass-gate master
and slave whose latch nodes carry a long-channel keeper that the pass gate
overrides. The word select drives its flop through an inverter, each capture
phase comes from its own converter through a pass gate that en opens, and the
clock inverters work at a fanout of two to four.

Keeper strength. Keepers of 0.3u/0.5u held the divider's flops so hard at
fast_cold that the divider never toggled. With 0.15u/0.7u keepers and 0.3u
pass gates into 5 fF, a master node took 250 ps to switch at tt and the
retimed load never rose (commit 107fbe9, 39 errors in 128 bits at tt). The
pass gates are now 0.5u into 3 fF.

Still open. An nmos keeper of the same size as the pmos keeper makes every
flop output fall 100 ps later than it rises, so the load signals stay high
for 915 ps of 800. At tt slice 6 then takes a changed select 213 ps before
its edge, and the bench counts 2 errors in 128 bits and 5 dips. Doubling the
nmos keepers' channel length left the bench without an operating point at tt
and slow_hot (commit 4875b25, reverted). At fast_cold the master nodes of the
divider's flops still take pass-gate charge to 1.344 V across a device. A
faster master with keepers trimmed for equal rise and fall is the next
attempt.

Word order. The first static version loaded slices 6 and 7 one period before
slices 0 to 5. That is not a rotation of the word, and the bench counted 13
and 14 errors in 128 bits. The slices now load in the order 0 to 7 within one
period, 0.7 to 1.4 ns after ck1, slices 0 and 1 on the registered decode of
the divide-by-four, slices 2 to 5 on a copy retimed on slice 5's capture clock
and slices 6 and 7 on a copy one divider period later.

Word-bus dips. The TSPC output latches left q floating while closed, and in
the tt lane run a bit that stayed 1 dipped to 0.25 V. The word is now held by
static flops that take their slice's four bits once in four periods and keep
q otherwise.

Word clock in idle. clk312 came from a flop on ck7 gated by en, so it stopped
in idle. It now comes from the divide-by-four on ck1, which no signal gates,
through a flop on the falling divider clock that places its edge about 1.4 ns
after the last word bit moves.

Results. The demux bench (``make demux CORNER=...``, schematic) drops en at
20.8 ns and runs to 32 ns. The logic is taken to sample the word bus from
1.0 ns before to 1.0 ns after the rising edge of clk312 at the
demultiplexer's pin, and a dip is a crossing of vdd/2 inside that window.
The table below gives the bench's figures for the circuit of commit dae9396,
which commit 2ae5ec5 restores. At slow_hot and slow_cold that circuit found no
operating point under gmin and source stepping, with the node shunt in
place, so those corners give no figure.

=========================================  ==========  ==========  ==========  ==========
Figure                                     tt          slow_hot    slow_cold   fast_cold
=========================================  ==========  ==========  ==========  ==========
Largest sg13_lv terminal difference (V)    1.302       none        none        1.344
Errors in the compared bits                2           none        none        0
Bits compared                              128         none        none        128
Dips inside the logic's window             5           none        none        0
Last bus change before clk312 (ns)         0.60        none        none        1.42
First bus change after clk312 (ns)         0.99        none        none        1.02
Lowest steady 1 (V)                        1.164       none        none        1.219
Highest steady 0 (V)                       0.046       none        none        0.054
Data setup to capture (ns)                 0.205       none        none        0.186
Data hold after capture (ns)               0.226       none        none        0.246
Load setup to capture (ns)                 0.209       none        none        0.293
Load hold after capture (ns)               0.140       none        none        0.101
clk312 with en low (MHz)                   312.5       none        none        312.5
Largest npn13G2 VCE in the converters (V)  1.374       none        none        1.432
=========================================  ==========  ==========  ==========  ==========

Lane bench
----------

Operating point. The whole lane has no DC operating point at full supply: the
self-heating HBTs give NaN, the divider ring has no unique state and the bias
loop has two. The lane bench ramps vcc, then vdd, raises the clock path's
enable at 3 ns, and starts the far end after 53 ns at tt (58, 63 and 103 ns
at fast_cold, slow_cold and slow_hot).

Time step. The lane stalled on "time step too small" under the trapezoidal
rule with its default truncation error; at tt, in the sampling run under gear
at 15.7 ns, in the lane run under the trapezoidal rule with a truncation error
of 1 at 14.7 ns, and in the lane run under second-order gear with reltol 1e-3
at 69 ns. A Newton iteration limit of 100 moved neither of two sampling-run
stalls that it was tried on. Under reltol 1e-4 the tt lane run of CI's
sign-off run on commit 74750a8 took about 77 CPU minutes, far beyond the CPU
budget. In hand runs of the tt lane deck (schematic, codes of that run),
reltol 1e-3 took half the time points of 1e-4 from 50 to 54 ns, and most of
the time went into the far end: from 50 to 52 ns, with the lane quiet and only
the transmitters and channels switching, the whole deck still took a time
point every 1.1 ps, and the transmitters and channels alone took nearly as
many; breakpoint-free tanh edges in place of the PWL corners cut that count
by only 3 %. The sampling run now runs second-order gear with reltol 1e-3 and
the lane run with reltol 5e-4, each with a 100 ps step ceiling, and a stall
fails the bench.

Far-end start. The bench transmitters first rested at their low level and
then started the clock and the data. The clock's mean stepped by 400 mV, and
the channel's slow skin-effect tail left -25 to -40 mV of that step at the
clock pads 2 to 4 ns later, against a 200 mVppd clock. In the tt sampling run
that duty error spaced the sampling instants 75 and 125 ps apart in turn. The
transmitters now rest at differential zero, as a far end in electrical idle
does, until their first edge.

Word clock during the ramp. The slow_cold lane run of CI's sign-off run on
commit 74750a8 ended, but the bench read the word bus at every clk312 edge
from time zero, and the divide-by-four gave an edge at 1.9 ns while vdd was
still ramping and q0 sat at 0.56 V; the measurement rightly refused the level
and the bench gave no figures. The bench now reads only words after the
warm-up. Read again from that run's waveforms with the mended code, slow_cold
gave 14 errors in 160 bits with a 67 mV eye at the latch inputs and
33.4 pJ/bit.

Stalls, still open. Runs still stall with the step cut to 1e-22 s, at points
that move with the settings, each naming another device. The slow_hot sampling
run stalled at 37.4 ns in the power-up, with the bias still settling and no
clock running, under gear with reltol 1e-3 and 1e-4, without the node shunt,
with a gmin of 1 pS and with a kick into two divider latches, all with a
100 ps ceiling, and under the trapezoidal rule at 35 ns; with a 50 ps ceiling
it ran through. The tt lane run stalled at 55.68 ns, 0.6 ns after the clock
reached the pads, under reltol 1e-3 with either ceiling, with an offset
current in the divider and with the line's breakpoint threshold at 1e9;
reltol 2e-3 stalled at 54.65 ns and trtol 5 at 56.58 ns, while reltol 5e-4
and chgtol 1e-15 ran through 57 ns. The cause is not found. In CI's sign-off run
on commit 3f9a365 the bench reran a stalled deck under other settings: the
sampling runs stalled at fast_cold and slow_hot and the lane runs at tt and
slow_hot, at the same instants as by hand, and every rerun ran through, with 0
errors at each corner. signoff takes no figure from a command whose output
records a stall, so it took none from those three corners, and the bench no
longer reruns.
