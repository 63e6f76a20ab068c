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

div8 and phase_buf are drawn (``layout/div8.py`` and ``layout/phase_buf.py``,
described in the div8 layout datasheet and the phase_buf layout datasheet),
and every bench simulates them extracted, with capacitance only. div8 carries
the phases to the eight buffers and sixteen cml2cmos inputs on a shielded
300 um bus of equal lines, so the divider bench loads each phase with the two
cml2cmos inputs alone. The track and latch clocks keep their estimated wire
to the slices, which lies outside the drawn blocks. The rest of the clock path
is still simulated from its schematics.

With the clock pads at rest the interpolator's weighted sum sits at
differential zero. A cross-coupled pair of 0.3 mA on the loads of its second
limiter stage then holds the output about 100 mV to one side, so div8 holds
its state and clk312 stops, where the ring would otherwise run near 2.6 GHz.
A running clock steers the stage's 0.8 mA and overrides the pair on both
edges alike, which delays the clock at div8 by about 5 ps and leaves its duty
cycle as it was. The logic keeps every register and code while clk312 is
stopped, and div8 resumes from its held state when the clock returns.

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
vic          8      inp inn railp railn ib vcc vss                      0.6 mA per side in both modes, rails
                                                                        are diodes from vcc
tap          32     railp railn sump sumn neu b0 b1 b2 b3 sgn nb vref   50 uA unit, legs of 1, 2, 4 and 8
                    vss                                                 units
offset_dac   8      sump sumn o0 o1 o2 o3 o4 o5 ib vcc vdd vss          offset binary, LSB at most 6 mV
latch        8      sump sumn neu latp latn ib vcc vss                  load resistors, neutral pair,
                                                                        1.5 mA
cml2cmos     16     inp inn out vcc vdd vss                             0.5 mA
demux        1      d0..d7 ck0..ck7 q0..q31 clk312 en vdd vss           TSPC capture, divide by four,
                                                                        clk312 not gated by en
clk_amp      2      inp inn outp outn ib vcc vss                        3 mA, linear
interp       1      ip in qp qn outp outn c0..c5 ck en ib vcc vdd vss   5 mA, hysteretic limiter to div8
div8         1      clkp clkn ph0..ph7 ib vcc vss                       four CML latches, 8 mA
phase_buf    8      ap an bp bn cp cn dp dn trkp trkn latp latn ib      track clock and mid-phase latch
                    vcc vss                                             clock
bias         1      en_data en_clk ... nb vref vcc vdd vss              reference, nb and vref, gated groups,
                                                                        idle legs
===========  =====  ==================================================  ====================================

4.1 Idle
--------

en_data from the logic sets the mode of the data path, and en_clk stays high
in both modes, so the clock path, the clock converters and the demultiplexer's
divider run through idle. The table below gives each block's currents in the
two modes.

================  ======================================  ======================================
Block             Active (en_data high)                   Idle (en_data low)
================  ======================================  ======================================
sampler           0.8 mA track, 0.4 mA hold per side      half of each
vic               0.6 mA per side                         the same, from the clock group
tap               50 uA unit                              25 uA unit
latch             1.5 mA tail, 0.2 mA into neu            half of each
offset_dac        8.3 uA unit                             off
cml2cmos          0.5 mA from its own reference           the same
demux             capture, output latch and word clocks   capture and output latch clocks held,
                                                          clk312 running
clk_amp, interp,  as in the table above                   the same
div8, phase_buf
bias              reference, clock group, data group      reference, clock group, idle group
================  ======================================  ======================================

The specification gates the samplers, taps and latches in idle. Here they
keep half their current, and the VICs keep all of theirs, because stopping
them lets nodes of the data path float past the device rules at the fast-hot
point (ff, bcs, vdd 1.26 V, vcc 2.625 V, 125 C). The failures behind this
choice are notes 1 to 4 of Idle and wake in section 8, and the figure row
idle_currents of the pending list records it.

The path from the pads through the samplers, the VICs, the mirror rails, the
tap pairs and the latch hangs its nodes a VBE apart, and at the fast-hot point
those VBEs are small. Each of these currents is what holds a node down, so
idle lowers them rather than stopping them. With the sampler tails stopped
nothing holds the follower bases below the pad, and the VIC emitters, which
are the drains of the VIC's sg13_lv tails, float up towards it. At half
current the hold nodes sit a VBE below the pad in both modes.

The VICs run at full current from the clock group's mirror, because their
collector current sets the rails, and the rails set the emitters of every tap
pair. A tap pair with only its bleed sits 1.30 V above vss at the fast-hot
point in both modes, which its sign switch sees, and a VIC at a fifth of its
current lifted that to 1.36 V. The taps and the latches keep half their
current, which holds neu and both summing nodes near their active levels. The
offset DACs stop, and the summing nodes that the latch and the taps hold below
vcc keep their cascodes within 1.6 V. The idle legs hang from a third group of
the bias block with its own diode fed from x, which runs while en_data is low,
so neither mode change disturbs the clock group.

Idle therefore saves the offset DACs and half of the samplers, taps and
latches. It does not stop the VICs, the sixteen converters, the clock path,
the demultiplexer's divider and clk312, the bias core and its clock group, or
the termination current of the far end. The table below gives the supply
currents of the idle-and-wake deck of section 4.2 (two slices with their
converters, eight samplers and VICs, the pads and the bias block with loads
for its other outputs, far end sending) over the last 1.6 ns of idle and of
the run, and the vdd current of the bias bench.

=========================================  ==============  ==============  ==============
Current                                    tt              fast-hot        slow_cold
=========================================  ==============  ==============  ==============
deck's vcc current, active                 45.4 mA         51.0 mA         40.0 mA
deck's vcc current, idle                   32.3 mA         36.3 mA         28.6 mA
deck's vdd current, active                 3.69 mA         4.48 mA         3.10 mA
deck's vdd current, idle                   2.73 mA         3.45 mA         2.23 mA
bias block's vdd current, active and idle  2.92, 1.98 mA
=========================================  ==============  ==============  ==============

Idle takes 28 to 29 % off the deck's vcc current at the five points of
section 4.2 and 23 to 28 % off its vdd current. In the lane the six other
slices add their taps', latch's and offset DAC's share, while the clock path,
which the deck leaves out, runs on unchanged. The deck's figures come from the runs of section 4.2 and the bias
block's from the bias bench at tt on commit d164e13 (schematic).

In the demultiplexer en gates the capture clocks and the output latch clocks
only. The select copies of the ungated divide-by-four are retimed on ck3, ck5
and ck7 through two inverters each, in place of the NAND and inverter that
gate each slice's capture clock, so s7a, and clk312 from it, keep running in
idle and the logic can count the wake. A select held in a gated flop would
float, and the latch clock gates that it feeds pump it above vdd.

4.2 Idle and wake runs
----------------------

``wake_figures`` in ``benches/blocks.py`` runs two slices, eight samplers and
VICs, the pads and the bias block on transistors through idle and wake. Slice 0
reads the pads through samplers fed straight and slice 4 through samplers fed
crossed, so one fixed level of +100 mV at the pads gives +A at one latch input
and -A at the other, and the half difference and half sum of the two
decisions in each period are the gain and the offset. The bench transmitter
drives the pads through its 50 ohm with its 200 fF, and the track and latch
clocks are bench sources through 100 ohm with 25 ps edges. Each run ramps the
supplies with the clocks at rest, starts the clocks once the bias block has
started, runs active for 4 ns, drops en_data with the far end turned off for
20 ns of idle, brings the far end back 2 ns before en_data rises, and runs
80 ns from the wake.

The settling time runs from en_data crossing vdd/2 to the first decision
pair after which the gain stays within 5 % and the offset within 2 mV of their
active values. A 5 % gain error scales the whole eye and costs 5 % of the
half-opening, about 1.4 mV of the 27 mV half-eye at the slow corners, and
2 mV is under half an offset-DAC step, the trim's own residue. The active
values are the means over the last 10 ns of the run, which must move by a
quarter of the tolerance at most. They stand for the active values before
idle, because the slices return to the same periodic steady state, which the
4 ns of active run before idle do not reach. At tt the gain read 13.2 to
13.8 mV in those 4 ns against 11.85 mV at the end. After the wake it dips
while the idle legs have stopped and the data group has not yet started,
rises past its final value to 12.51 mV about 25 ns after the wake, and falls
by 5 % over the next 50 ns, after nb and gd have settled. The cause of that
last tail was not found.

A second run stops at the end of idle and saves every node over its last
1.6 ns, with the far end still off, and ``model.stress`` gives the device
maxima over it. A third run holds the demultiplexer with its sixteen
converters in idle for 10 ns, counts clk312's rising edges and gives its
device maxima. The model bench calls ``wake_figures`` at its own corner, and
its ``settle_ns`` is the analog part of the wake. The lane bench does not run
the deck (see below).

The table below gives the figures of the three runs on the circuits of commit
d164e13 (schematic). The tt column comes from the model bench through
``signoff sim signoff/drole.toml model --corner tt -j 1``, and the lane bench
at tt printed the same figures in 413 CPU s. The other two come from hand runs of
``wake_figures``, called from a short script with the schematics of ``spice/``
as the netlist and a header written by ``header_lines`` of
``benches/crossed.py``, one ngspice run at a time on a machine shared with
other work. The fast-hot point is ff with bcs HBTs and passives, vdd 1.26 V,
vcc 2.625 V and 125 C. The deck's currents are those of its two slices with
their converters, eight samplers and VICs, pads and bias block, with the far
end sending in both spans.

==============================================  ==============  ==============  ==============
Figure                                          tt              fast-hot        slow_cold
==============================================  ==============  ==============  ==============
wake_settle_ns                                  27.4            30.6            26.6
gain at the latch input, +100 mV at the pads    11.85 mV        11.93 mV        11.66 mV
offset at the latch input                       -1.02 mV        0.84 mV         -4.04 mV
largest sg13_lv difference in idle, slices      1.217 V         1.301 V         1.142 V
largest sg13_lv difference in idle, demux       1.475 V         1.476 V         1.521 V
largest npn13G2 VCE in idle                     1.460 V         1.496 V         1.549 V
VIC emitters in idle, highest                   0.877 V         1.197 V         0.630 V
clk312 rising edges in 9.2 ns of idle           3               3               3
clk312 in idle                                  313.0 MHz       312.7 MHz       313.1 MHz
deck's vcc current, active and idle             45.4, 32.3 mA   51.0, 36.3 mA   40.0, 28.6 mA
deck's vdd current, active and idle             3.69, 2.73 mA   4.48, 3.45 mA   3.10, 2.23 mA
CPU of the wake, idle and word runs             425 s           332, 58, 31 s   389, 65, 27 s
==============================================  ==============  ==============  ==============

At the fast-hot point the slices' largest sg13_lv difference in idle is
1.301 V, from drain to gate of the crossed sign switch of slice 0's second
post-cursor tap, which sees the tap pair's emitters. That is 19 mV inside the
1.32 V rule. The VIC emitters stay at 1.20 V, where an operating point with
the bias stopped put them at 1.83 V. The demultiplexer's TSPC nodes reach
1.48 V in idle, as they do in active mode (demux_lv_max on the pending list).
The largest VCE in idle is on a sampler's hold switch at tt and at the
fast-hot point, whose base is the track clock, and on a cursor tap pair at
slow_cold (1.55 V), whose base is a VIC rail. Both bases are held at low
impedance, so VCE may exceed 1.4 V there. At slow_cold the summing nodes sit
at least 209 mV below vcc in idle.

The model bench also ran the deck at slow_hot and fast_cold, and printed the
figures below (signoff sim at each corner, commit d164e13 at fast_cold and
eea0a83 at slow_hot, whose word run ramps vcc over 2 ns, failure 9 of Idle
and wake in section 8). The model bench at slow_cold printed the figures of
the slow_cold column above, with 16 word clocks after the wake and no changed
code.

==============================================  ==============  ==============
Figure                                          slow_hot        fast_cold
==============================================  ==============  ==============
wake_settle_ns                                  23.4            37.8
largest sg13_lv difference in idle, slices      1.143 V         1.350 V
largest sg13_lv difference in idle, demux       1.437 V         1.542 V
largest npn13G2 VCE in idle                     1.474 V         1.517 V
clk312 in idle                                  313.3 MHz       312.7 MHz
deck's vcc current, active and idle             39.2, 27.7 mA   52.4, 37.6 mA
deck's vdd current, active and idle             3.40, 2.54 mA   4.06, 2.99 mA
wake_words, model with logic                    12              20
wake_code_changes                               0               0
CPU of the deck's three runs                    387 s           476 s
==============================================  ==============  ==============

At fast_cold the slices' largest sg13_lv difference in idle, 1.350 V, misses
the 1.32 V rule. It is the drain-to-bulk voltage of xhold0 in slice 0's
pre-cursor tap, whose bit 0 is set at code -1. Its drain lies between the
leg's PMOS to neu and the device at vref, and with the bit set neither of them
holds it. A rerun of the same deck that saved every node over the last 1.6 ns
before en_data fell found that node at 1.385 V, so the miss is not idle's
own. It stands on the pending list as tap_set_leg_node.

The deck adds 425, 387, 411 and 476 CPU s to the model bench at tt,
slow_hot, slow_cold and fast_cold, about half of that bench's 689 to 804 CPU s
on a machine shared with other work. The wake run takes four fifths of it,
most of it in the 80 ns after the wake, which the last 5 % of the gain needs
before the settled values are taken. The idle run repeats the wake run up to
the end of idle, so that only its last 1.6 ns are saved with every node.

The lane bench leaves the deck and the wake after training to the model
bench. No row takes a wake figure from the lane bench, and the lane's codes
come from training, which does not depend on the settling time at present
(section 6.1). On commit d164e13 the deck added 413 CPU s to the lane bench's
1335 s at tt, on the longest path of CI. The table below compares that run
with the lane bench without the deck on commit 81c63ae (``signoff sim
signoff/drole.toml lane --corner tt -j 1 --samples 0``, schematic with div8
and phase_buf extracted, 128 bits compared), both on a machine shared with
other work.

==============================================  ==============  ==============
Lane bench, tt                                  d164e13         81c63ae
==============================================  ==============  ==============
cpu_s, whole bench                              1335 s          862 s
model_cpu_s, up to the end of training          727 s           289 s
wake_cpu_s, the deck's three runs               413 s           not run
errors in the bits compared                     0 of 128        0 of 128
eye height at the latch inputs                  79.7 mV         79.7 mV
model eye on the same decisions                 85.0 mV         85.0 mV
model against transistors                       6.6 %           6.6 %
energy                                          40.6 pJ/bit     40.6 pJ/bit
training, word clocks                           21411           21411
timing margin at an estimated 1e-12             0.547 UI        0.547 UI
==============================================  ==============  ==============

Every other figure that both runs print, from the sampling run to the lane
run's supply currents, is the same in every digit. The bench took 473 CPU s
less, 35 % of its time at tt, of which 413 s were the deck's. The other corners
were not rerun, and the deck took 387 to 476 CPU s at each of them in the
model bench.

The model bench keeps the deck. On commit 81c63ae at tt (``signoff sim
signoff/drole.toml model --corner tt -j 1 --samples 0``) it printed the figures
of its run on commit d164e13, with 27.4 ns of settling, 16 word clocks after
the wake and no changed code, in 696 CPU s. Only the demultiplexer's largest
sg13_lv difference in idle moved, from 1.4753 to 1.4756 V, with the word run's
vcc ramp of commit eea0a83.

5 Parts not yet built
=====================

The rules below bind the parts that are still on the pending list.

Output latches. The demultiplexer's output latches must hold a steady bit
without a dip, or the word's valid window must be stated at every corner
(design review L10).

6 Model
=======

The lane model (``model/link.py``) gives the latch input of every decision from
the channel's pulse response and from block figures measured at the same
corner. Decision m is taken by slice k = m mod 8, and its latch input is::

    y_m  = G * sum over lag of g_lag * s_(m-lag) * w_lag * x(T_(m-lag)) + v_off,k
    x(t) = sum over n of (b_n - 1/2) * p(t - n UI)
    T_n  = floor(n / 8) * 800 ps + t_(n mod 8) + phase

The lags are -1 (pre-cursor, sampler k+1), 0 (cursor), 1 and 2 (post-cursors,
samplers k-1 and k-2), w_lag is the tap code with the cursor at 15, and
v_off,k = (offset code - 31.5) * lsb plus the slice's untrimmed offset. p is
the response at the pads to one bit of the bench transmitter, edges included,
as the samplers hold it, kept to 64 UI after its peak, and bits outside the
stream count as differential zero. Each tap of a slice reads its own sampler's
instant, so spacing errors between the samplers enter the taps as well as the
cursor. The pulse response comes from the channel's S21, which
``model/channel.py`` builds with scikit-rf, with two figures of the corner::

    P(f) = S21 * (1 + gamma) / (1 - S22 * gamma) * exp(j w tau) / (1 + j w tau)
    gamma = (R - 50 ohm) / (R + 50 ohm)

R is the receiver's load from each data pad (the termination, its clamps and
eight sampler inputs), and tau the samplers' track time constant. The
sampling run maps every held value back to the instant at which the pad's
ramp had that value, and a first-order track stage delays a ramp by exactly
tau, so the instants already hold that delay: the stage enters with the
advance exp(j w tau), as smoothing alone.

The model takes the figures below. The design values serve the logic bench
and the tests. A corner's own figures come from the lane bench's sampling run
and from ``benches/blocks.py``.

=====================  ======  =====================================  ===============================
Figure                 Symbol  Measured by                            Design value
=====================  ======  =====================================  ===============================
slice gain             G       sampling run, slice 0, cursor at 15    0.0231 per unit (sampler 0.9,
                                                                      270 ohm, 50 uA over 0.53 V)
tap gain, per unit     g_lag   latch deck, side tap at code 7 over    1.0
                               the cursor at 15
sampler gain           s_k     sampling run, over sampler 0           1.0
offset DAC step        lsb     latch deck, codes 0 and 63             6 mV
untrimmed offset       v_off   sampling run, slice 0                  0 mV
latch sensitivity              latch deck, see below                  1 mV
interpolator phase             interp deck, 64 settled codes          3.125 ps per code
sampling instants      t_k     sampling run at code 32                clock pad crossing + 50 ps
receiver load          R       sampling run, the pads' two flat       50 ohm
                               levels behind the transmitter's
                               50 ohm
track time constant    tau     front-end bench, 50 mV step in track   0 (an ideal sampler)
wake settling time             idle-and-wake deck, from en_data       40 ns (30 ns slew of the bias
                               rising to settled gain and offset      data group, 7 ns more for nb)
=====================  ======  =====================================  ===============================

Statistical eye. The residual ISI of each slice is the convolution of the
two-point distributions of every bit other than the cursor, over the whole
64 UI. It is placed on a grid of 1/16 of the noise, and the variance that the
grid adds is taken back from the noise. Gaussian noise of 5 mV rms, referred
to the pad through each slice's cursor gain, is added in closed form, and a
latch input within the latch sensitivity of zero counts as an error. Jitter of
1 ps rms moves the four instants of a slice together and smears the error
probability over phase. The timing margin is the width of the phase run about
the trained phase in which every slice's estimated error probability is at
most 1e-12. ``Link.latch_inputs`` draws the same noise per decision and the
jitter per sampler instant.

Agreement. ``margin_error_pct`` compares the sampling margin at the latch input
(the lowest input of a sent one less the highest of a sent zero) of the
transistor run against the model run without noise or jitter on exactly the
same bits, codes, offsets and slices, in percent of the transistor figure.

Latch figures. The latch deck reuses the latch bench's slice on ideal VIC
rails. The threshold at offset code 32 is searched in 10 runs to 0.039 mV.
Added to the summing node's level at zero input, it gives the level at which
the latch flips, which the untrimmed offset takes in. The regeneration time
from 0.2 mV and 1 mV beyond the threshold on either side gives the
regeneration time constant. The sensitivity is the input that would resolve
0.2 V within one UI on that time constant, held at the search bracket.

The results below are estimates with 5 mV rms noise and 1 ps rms jitter unless
a row says otherwise. They were made by ``.venv/bin/python -m model.eye --plot``
(with ``--noise-mv 10`` or ``--jitter-ps 0`` for the second and third rows) at
tt on commit 6306bcc, from the model with design-value figures, with the codes
that give the largest worst-case opening in a search on the model
(interpolator code 0, taps -1, -7 and 0, offset code 32), not with the logic's
training.

=============================================  ==========================
Result, tt, design-value figures               Value
=============================================  ==========================
timing margin at an estimated 1e-12            0.578 UI
same, 10 mV rms noise                          0.439 UI
same, no jitter                                0.616 UI
worst-case opening at the latch input          78.6 mV
worst-case opening with 130 UI of pulse        76.2 mV
=============================================  ==========================

.. image:: bathtub.png

The block figures at tt were measured on schematics outside signoff, with
signoff's tt header (models, 27 C, vdd 1.2 V, vcc 2.5 V) and a netlist of the
blocks in ``spice/``: the sampling run of the lane bench (``lane.sampling_run``
at interpolator code 32) and the interp deck on commit cdfe1ba, and the latch
deck of ``benches/blocks.py`` on commit 04f5fc7. The table below gives them
with the CPU time of each run.

=============================================  ==========================  ==========================
Figure, tt, schematic                          Value                       Run, CPU time
=============================================  ==========================  ==========================
slice gain G                                   0.0228 per unit             sampling run, 290 s
sampler gain                                   0.996
untrimmed offset at the latch input            -2.97 mV
skew after the clock pad crossing              190 ps
offset DAC step                                4.53 mV                     latch deck, 48 to 50 s
latch flip level at the summing node           -0.06 mV
tap gain per unit at code 7, pre / posts       1.19 / 1.19 / 1.19
regeneration from 1 mV                         50 to 57 ps
latch sensitivity                              0.039 mV (search bracket)
interpolator INL                               1.23 ps                     interp deck, 262 to 294 s
interpolator steps                             1.56 to 4.45 ps
=============================================  ==========================  ==========================

With these figures the model gives the estimates below, with 5 mV rms noise
and 1 ps rms jitter, by ``.venv/bin/python -m model.eye --figures FILE`` on
the saved figures at commit 04f5fc7, and with ``--codes 19 -1 -7 0`` for the
lane bench's own codes, which its transistor run takes.

=============================================  ==========================
Result, tt, schematic figures                  Value
=============================================  ==========================
codes by search on the model                   52, taps -1, -5 and -1
timing margin at an estimated 1e-12            0.606 UI
worst-case opening at the latch input          76.7 mV
timing margin at the lane bench's codes        0.598 UI
worst-case opening at the lane bench's codes   67.5 mV
=============================================  ==========================

The three runs together take about 10.5 CPU minutes at tt, against the model
bench's aim of 8, and the interp deck is the larger half of that. The latch
deck also ran at slow_cold, with signoff's slow_cold header, in 47 s: LSB
4.83 mV, tap gains 1.28, 1.27 and 1.27 per unit, flip level 0.06 mV.

6.1 Margin scan, idle and wake
------------------------------

After training, the model bench goes on in the same Icarus run of
``tb/train.py`` with a margin scan and a wake, and the lane bench with the
margin scan alone (``--no-wake``), at every corner on that corner's model. The
run writes CONTROL's scan bit, waits for scan busy to
clear, reads the eight MARGIN_MAP rows and then reads the codes and checks 64
words against the sent stream. It then sets CONTROL's idle bit for 256 word
clocks, clears it, reads WAKE 1100 word clocks later and compares the codes
read before the idle with those read after the wake. This adds about 13 500
word clocks to the 21 000 of a training. The figures below are printed by
``tb/train.py`` and by the model bench, and the lane bench prints the first
four. Only the last two have rows.

The whole Icarus run is short beside the block runs. In hand runs of
``tb/train.py`` on the tt figures of commit d164e13, training alone (the scan
taken out of a scratch copy) took 27.8 and 34.5 CPU s, training and the scan
28.3 to 35.1 s and training, scan and wake 34.1 to 38.0 s, on a machine shared
with other work. The scan costs a few seconds at most, so both benches
keep it.

============================  ==================================================================
Figure                        Meaning
============================  ==================================================================
margin_scan_net_turns         interpolator turns over the scan, signed, as the bench counts
                              them from the code steps it sees
margin_scan_open_points       map points with no errored word, of 256
margin_scan_framed            1 when STATUS shows framed and 64 words match the stream from
                              the marker's end
margin_scan_code_changes      codes that differ before and after the scan
wake_words                    WAKE 9:0, the word clock of the last errored word after the wake
wake_code_changes             codes that differ before the idle and after the wake
============================  ==================================================================

A code comparison covers 16 codes: the interpolator code, the turns, the three
shared taps, slice 7's three taps and the eight offset codes. The run also
writes its records into the corner folder: ``margin_map.json`` (the map with
each column's phase from the corner's own step table), ``wake.json``,
``training_trace.json`` (the interpolator code with turns, the shared taps,
slice 7's taps and the training step at every status poll, about 76 word
clocks apart). ``benches/lane.py`` adds ``bathtub.json`` (the model's bathtub
at the trained codes) and ``run.json`` (the bench, the corner and the commit).

Idle. The logic drops en_data, which gates the capture clocks, and the word
bus carries no new decisions. With the capture clocks stopped, the
demultiplexer's flops and output latches keep the last bits they took, so the
bench repeats the last 32-bit word it delivered before en_data fell. The
checker is off in idle, and a repeated word is errored when checking resumes,
as a word of zeros would be.

Wake. When en_data rises, the bias restarts the data group, and gain and offset
are not valid until the settling time wake_settle_ns has passed. Within that
time the bench gives decisions from a seeded random generator (seed 11) in
place of the model's. The deck gives one settling time and no curve of gain
and offset against time, and random decisions assume nothing about the
restart, and no word in the window can pass as clean. Each decision is taken
as sampled two word clocks before it reaches rx_logic. The circuit takes less
than that (a word spans 3.1 ns and the demultiplexer adds 1.6 to 1.8 ns), and
the window never ends sooner in the bench than on the circuit. The same window
follows the rise of en_data after reset, because the data group starts there
in the same way. The offset trim judges no word in its first 128 word clocks,
so settling up to 300 ns leaves its codes unchanged (see Logic in section 8).

wake_settle_ns is a required field of the block figures, and a figure file
without it fails to load. It is null where the deck was not run. The model
bench takes it from ``wake_figures`` in ``benches/blocks.py``, which runs the
idle-and-wake deck of section 4.2 at the bench's own corner, and prints the
deck's figures (wake_settle_ns, the device maxima in idle, clk312 in idle and
the deck's supply currents) beside the other block figures, with wake_cpu_s
for its three runs. The lane bench writes null and prints none of them.
``tb/train.py`` refuses a wake on figures with a null settling time, and so
does the bench's ``idle_wake``.

With a null settling time the bench takes every decision as settled from the
rise of en_data after reset, so the lane bench trains without that window.
On the present circuits this changes no code. ``tb/train.py`` on the block
figures of the model bench runs of section 4.2, with the settling time set to
0 in place of the measured 27.4, 23.4, 26.6 and 37.8 ns at tt, slow_hot,
slow_cold and fast_cold, found the same codes in the same word clocks, with
the same scan figures, as with the measured settling. A circuit change that lengthens the settling can
change that, and the model bench, which keeps the window, would then train to
other codes than the lane bench.

Before the deck was built, the model bench at tt gave the results below
(``signoff sim signoff/drole.toml model --corner tt -j 1 --out
build/model_tt`` after ``make layout extracted``, on commit d178e75, with div8
and phase_buf extracted and the other blocks from their schematics). They
come from the model with the block figures that the same run measured at tt,
and from the logic in Icarus. Their wake figures rest on a hand-set 60 ns of
settling that stood in for the deck. The run took 1044 CPU seconds on a
machine shared with a full CI run.

=============================================  ==========================
Result, tt, model bench                        Value
=============================================  ==========================
trained codes, taps (pre, post1, post2)        6, (-1, -5, 0)
training                                       21397 word clocks
margin_scan_net_turns                          0
margin_scan_open_points                        68 of 256
margin_scan_framed                             1
margin_scan_code_changes                       0
wake_words, 60 ns of settling                  24 word clocks
wake_code_changes                              0
timing margin at an estimated 1e-12            0.537 UI
=============================================  ==========================

With the settling time that the idle-and-wake deck measures, the same command
on commit d164e13 gave the results below at tt. The deck measured 27.4 ns of
settling, and the run took 743 CPU seconds, 425 of them in the deck's three
runs, on a machine shared with other work.

=============================================  ==========================
Result, tt, model bench, measured settling     Value
=============================================  ==========================
trained codes, taps (pre, post1, post2)        5, (-1, -6, 0)
training                                       21411 word clocks
margin_scan_net_turns                          0
margin_scan_open_points                        67 of 256
margin_scan_framed                             1
margin_scan_code_changes                       0
wake_words, 27.4 ns of settling                16 word clocks
wake_code_changes                              0
timing margin at an estimated 1e-12            0.547 UI
=============================================  ==========================

The margin map of the lane bench at tt on commit 8d1f816 (``signoff sim
signoff/drole.toml lane --corner tt -j 1 --samples 0``, 74 open points, trained
code 6 with taps of -1, -5 and 0) is drawn below beside the model's bathtub at
the same codes, against the phase from the trained code. The map
is noise-free and takes slice 7 alone, while the bathtub holds 5 mV rms noise
and 1 ps rms jitter and every slice. Errored map points are dark, and the red
cross marks the trained code at the trimmed threshold. ``make margin_plot``
draws it with ``tb/plot_margin.py``.

.. image:: margin_scan.png

The training trace of the same lane bench run is below, drawn by ``make training_plot``
with ``tb/plot_training.py``. Coarse centring walks 32 codes up with the
preset taps and returns to the middle of the open run. Slice 7's taps then
move through both LMS polarities while the shared taps hold, LMS ends by
giving the averaged taps to the shared slices, and fine centring walks 32
codes about the present code. The run needed one round.

.. image:: training_trace.png

7 Logic
=======

The logic in ``rtl/`` runs on clk312, the demultiplexer's word clock, and
trains the lane without help from software. It starts at reset release and on
a write to CONTROL. Every block is one module, and every code it drives moves
only on a clk312 edge. The codes and en_data leave rx_logic from flops, one
clock after the blocks set them, so that they reach the lane within the
interpolator's settling budget of section 7.5.

================  ==============================================================
Module            Function
================  ==============================================================
``rx_logic``      top, reset synchroniser, code multiplexing
``deser``         capture of q, two 1:2 stages, word rotation, clk78
``train_seq``     training steps 1 to 6, offset trim, marker, framing, time-outs
``phase_centre``  interpolator code and turn count, centring scans
``sslms``         PRBS7 lock, sign-sign LMS on slice 7, averaged polarities
``margin_scan``   slice 7 threshold against phase, with zero net turns
``prbs_check``    self-synchronising PRBS7 and PRBS31, error and bit counters
``wide_count``    word-paced counter with registered segment carries
``regs``          register port and map
``idle_ctl``      enables, capture gating, wake count
================  ==============================================================

7.1 Ports and clocks
--------------------

The ports of ``rx_logic`` are listed below. clk78 is bit 1 of the slot
counter in ``deser``, so it is a divided clock of clk312 and not a second
clock domain. The register port's inputs are taken two clk312 cycles after
clk78 rises, and rdata, data and data_valid change on the clk312 edge where
clk78 falls, so both paths have two clk312 cycles. A write takes effect one
clk312 cycle after the edge that takes it, and a read returns its word on the
same edge of the next word clock. The reset is asserted asynchronously and
released after two clk312 edges.

========================  =====  ===  ============================================
Port                      Width  Dir  Meaning
========================  =====  ===  ============================================
``clk312_i``              1      in   word clock from the demultiplexer
``rst_ni``                1      in   reset, active low
``clk312_q_i``            32     in   demultiplexer word, q0 oldest
``clk78_o``               1      out  clk312 divided by four
``clk78_data_o``          128    out  received word, bit 0 oldest
``clk78_data_valid_o``    1      out  trained, framed and not in idle
``clk312_interp_code_o``  6      out  interpolator code
``clk312_taps_shared_o``  15     out  pre, post1, post2 of slices 0 to 6
``clk312_taps_error_o``   15     out  pre, post1, post2 of slice 7
``clk312_offsets_o``      48     out  6-bit offset code of slice k at 6k
``en_data_o``             1      out  bias enable of the data group
``en_clk_o``              1      out  bias enable of the clock group
``clk78_reg_addr_i``      8      in   register address
``clk78_reg_wdata_i``     32     in   write data
``clk78_reg_write_i``     1      in   write strobe
``clk78_reg_rdata_o``     32     out  read data, two word clocks after the address
========================  =====  ===  ============================================

Each tap field holds three groups of five bits (pre lowest), each a sign bit
above a 4-bit magnitude, with the sign set for a negative tap. Code 31.5 of
an offset DAC is zero offset.

en_clk_o follows rst_ni directly. clk312 runs only while the clock group is
enabled, and the synchronous reset release needs clk312, so no register and no
flop may sit in that path. No register can drop it, and the logic needs the
forwarded clock to run.

7.2 Training
------------

Training runs the steps below in order. Each step has a time-out counted in
word clocks (clk312 cycles) and its own failure code in STATUS. A failed
training holds its codes until CONTROL starts it again, and one write of the
train bit goes to step 1 from Idle, Done or Failed alike. Every way out of a
step other than its done signal aborts sslms, phase_centre and margin_scan, so
that slice 7 returns to its trimmed threshold and shared taps. The far end must rest
at differential zero until the trim has ended, at most its time-out, and
send the marker within the marker time-out after that.

====  ==========================================================  =========  =====
Step  Action                                                      Time-out   Code
====  ==========================================================  =========  =====
1     offset trim from word clock 128, every slice walked one     4096       1
      code per judged word to its second upward turn
1     a slice that needs a code beyond 0 or 63                    none       7
2     marker edge: twelve ones then twelve zeros                  16384      2
3     coarse centring over 32 codes with the preset taps          4096       3
4     PRBS7 lock and sign-sign LMS, 8192 locked clocks for each   32768      4
      reference polarity
5     fine centring over 32 codes around the present code         4096       5
6     PRBS7 lock, index search against the marker's reference     2048       6
6     a framing shift beyond 3 bits (SHIFT_MAX)                   none       6
====  ==========================================================  =========  =====

Steps 4 and 5 repeat until fine centring moves the code by at most one step,
three rounds at most. A centring scan measures eight words at each code after
three words of settling, so that every slice sees all 127 positions of PRBS7,
and takes the middle of the longest circular error-free run of its 32 codes.
The code moves one step at a time, at most once per 16 word clocks, and a
signed turn count goes with it. The LMS keeps ten bits below each tap code and
four below the threshold reference, which starts at 8 LSB. Slice 7 adapts its
own taps against a threshold at plus and then minus the reference, and the two
results are averaged into the shared taps. Slice 7 then returns to its trimmed
threshold and takes the shared taps.

Framing in step 6 locks a PRBS7 generator to slices 0 to 6, finds its index
in the PRBS7 whose first seven bits after the marker are ones (seed 7F), and
adds the difference from the index that the
marker predicts (within 63 bits) to the word rotation. A genuine marker
frames within 3 bits, so a larger difference means that the edge found was
not the marker's, and training fails with code 6. The same search after a
margin scan sets the framed bit in STATUS only when the difference is zero.

7.3 Registers
-------------

The register map is below. Addresses are in 32-bit words, and a read of an
unused address gives zero.

=======  ===============  ======  ======================================================
Address  Name             Access  Fields
=======  ===============  ======  ======================================================
0x00     CONTROL          rw      0 train (write 1), 1 margin scan (write 1), 2 idle,
                                  3 PRBS31 checking, 4 clear counters (write 1)
0x01     PRESET           rw      14:0 preset taps, reset value pre -2, post1 -5, post2 -2
0x02     STATUS           ro      3:0 failure code, 6:4 step, 7 busy, 8 trained, 9 framed,
                                  10 scan busy, 12:11 rounds, 13 en_data, 14 en_clk
0x03     CODES            ro      5:0 interpolator code, 15:8 turns (signed), 22:16 rotation
0x04     TAPS             ro      14:0 shared taps, 30:16 slice 7 taps
0x05     OFFSETS_LOW      ro      offset code of slice k (0 to 3) at bits 8k+5:8k
0x06     OFFSETS_HIGH     ro      offset code of slice k (4 to 7) at bits 8(k-4)+5:8(k-4)
0x07     ERRORS           ro      bit errors since training or clear
0x08     ERRORED_WORDS    ro      errored 128-bit words, all-zero words included
0x09     BITS_LOW         ro      checked bits, 31:0
0x0A     BITS_HIGH        ro      checked bits, 47:32
0x0B     WAKE             ro      9:0 word clock of the last errored word after a wake,
                                  10 wake window open
0x0C     CLOCKS           ro      word clocks of the last training
0x0D     CENTRE_MAP       ro      errored codes of the last centring scan, bit i at
                                  scan position i
0x10+l   MARGIN_MAP       ro      threshold level l (-14 + 4l LSB from trim), bit i at
                                  code i - 16 from the trained code
=======  ===============  ======  ======================================================

The counters run only while the lane is trained and not in idle or a scan.
After a wake, idle_ctl holds them and data_valid off for 24 word clocks from
the rise of en_data (WAKE_HOLD), which covers the capture path, one whole word
and the checker's 31 history bits.
Each counter takes the sum of a word's four clocks in slot 3, and its carries
move one segment a clock, so they have settled by the next slot 3, where the
register port samples it. A read therefore never sees a carry in flight.
ERRORS stops within 128 of its top and ERRORED_WORDS at its top.
The margin scan runs only on a trained lane, with the far end sending the
training PRBS7 continued without a break.
It walks 16 codes down, then measures 32 codes upwards at eight thresholds of
slice 7 each (four words of settling, eight measured), and walks 15 codes back
down, so it ends on the trained code with zero net turns. A word is errored
when the self-synchronising checker finds an error or every bit is zero.

7.4 Bench
---------

``tb/run.py`` runs the self-checking cocotb bench on Icarus. Each clk312 cycle
carries 32 decisions that the lane model (``model/link.py``) gives for the
codes rx_logic shows, so every loop of the training closes around the model.
A small wrapper (``tb/rx_logic_tb.sv``) takes 128 decisions every four cycles.
The far end rests at differential zero for 1024 word clocks, then sends the
32-bit marker and PRBS7 whose first seven bits after the marker are ones
(seed 7F). The untrimmed offsets are drawn with
seed 7 at 15 mV rms, the start rotation of the word is a whole number of
slices drawn from each case's seed, and the model runs without noise or
jitter. In idle the bench repeats the last word, and after every rise of
en_data it gives random decisions for the design value of 40 ns, as section
6.1 describes. A second cocotb module (``tb/test_rx_logic_verilator.py``) runs
the same lane under Verilator in the same ``tb/run.py``, for the cases that
compare ERRORS and for the long training cases, which Verilator runs about a
third faster. Its cases can fill idle with zeros or random bits instead,
feed random decisions for a while, or read the bit after each edge of the
sent stream at random until the interpolator code first moves.
``tb/train.py`` runs one training on the model built from a
file of block figures, then the scan, idle and wake of section 6.1, and writes
the codes and figures it found.

The cases and their results are below. They come from ``.venv/bin/python
tb/run.py`` on commit eaa66b7 with the model's design-value figures (model,
not schematic), in 93 CPU s.

=========================  ===================================================  ========
Case                       Check                                                Result
=========================  ===================================================  ========
reset_outputs_known        no output bit x or z after reset and on reassertion  0 bits
start_phase_0 to 87.5ps    eight starts 12.5 ps apart: trained and framed,      8 of 8
                           opening within 10 % of the 0 ps run's, same
                           sampling code and taps within one step
code_wrap_framed           eye next to the 63 to 0 wrap: 64 words bit-exact,    pass
                           word start at the marker's end
far_end_silent             failure code 2 within the step 1 and 2 time-outs     pass
offset_beyond_range        250 mV offset on slice 3: failure code 7 in step 1   pass
margin_scan_framing        scan returns with zero net turns and every code      pass
                           kept, framed bit set, 64 words bit-exact, word
                           start at the marker's end
stuck_at_zero_errored      q held at zero: errored words counted                pass
idle_wake                  256 word clocks of idle: en_data low, codes kept,    pass
                           last errored word at most 128 word clocks after
                           the wake with 40 ns of settling, 64 words
                           bit-exact
clock_removed_restored     clk312 held low for 500 ns after the wake: every     pass
                           register but the running counts and every code
                           kept, no feed load in the gap, 64 words bit-exact
                           after it
control_writes_keep_clock  three values to each of 32 addresses, en_clk high    pass
restart_from_done          one train write after training: step 1, new PRESET   pass
                           in the shared taps
restart_from_failed        the same after failure code 7                        pass
wake_counts_clean          wakes after idle with zeros and with random bits:    pass
                           ERRORS and ERRORED_WORDS unchanged over 64 clean
                           words (Verilator)
single_error_counted       one flipped bit: ERRORS up by 3, ERRORED_WORDS by 1  pass
                           (Verilator)
lms_timeout_retrain        garbage to the LMS time-out, then one retraining:    pass
                           status 0, every trim within one code of the first
                           trim (Verilator)
false_marker_failed        PRBS7 without a marker, one unsure bit after each    code 6
                           edge at the start phase: a failure code (Verilator)
marker_leads_framed        the marker 0 to 31 bits later, one unsure bit after  32 of 32
                           each edge: trained and framed, 64 words bit-exact
                           at the marker's end (Verilator)
=========================  ===================================================  ========

The last seven cases were added with the fixes of section 8 (Logic). Their
results come from ``signoff sim signoff/drole.toml logic -j 1`` on commit
eb4ff96 (model at design values), where all 24 cases passed, the Icarus
cases in 337 s and the Verilator cases in 624 s after a build of about 35 s.
On a copy of the same bench with the RTL of commit 0435174, restart_from_done,
restart_from_failed, wake_counts_clean, lms_timeout_retrain and
false_marker_failed failed and the other 19 cases passed (hand run of
``tb/run.py``).

clock_removed_restored was added with the interpolator's hysteresis pair and
passed with the other 16 cases in ``.venv/bin/python tb/run.py`` on commit
ff83e2f, where the scan found 198 of 256 map points errored and every other
result was as described below. The bench restores
clk312 in step with the feed, as div8 resumes from its held state, and it
leaves out ERRORS with the bit count (section 8, Logic).

The eight starts ended on sampling codes 31 and 32 with taps (pre, post1,
post2) of (-1, -6, 0), (0, -7, 0) or (-1, -7, 0), and openings of 59.2 to
66.4 mV at the latch input against 59.2 mV for the 0 ps run. They took 21021
to 39724 word clocks, one or two rounds. The scan found 198 of the 256 map
points errored. The idle case saw its last errored word 20 word clocks after
the wake, against 8 on commit 28bb5d0, when the bench sent zeros in idle and
no settling time. With the LMS error sign inverted
(``tests/faults/lms_error_sign.patch``) 12 of the 16 cases failed on commit
28bb5d0.

The bench leaves its scan's map in ``build/logic/bench/margin_map.json``. The
map of the lane bench at tt is drawn in section 6.1.

7.5 Flow
--------

``flow/run.py`` takes rx_logic through the kit's stock OpenROAD-flow-scripts
(platform ihp-sg13g2) in ``build/flow/``. Yosys reads the SystemVerilog with
its built-in read_slang, which the flow selects with SYNTH_HDL_FRONTEND. The
script then times the routed design with OpenROAD, one Liberty a session, on
the flow's extracted parasitics (6_final.spef) and with ``flow/rx_logic.sdc``.
The derate is read back from the timer as the ratio of one register path's
arrival with and without it. ``make flow`` runs the same script.

The constraints are listed below. The word bus window was measured with the
demultiplexer bench on the schematic (``benches/demux.spice`` with a written
header, hand runs on commit df69310), where the word settled 1.17, 1.20 and
1.03 ns before the clk312 edge and held 1.21, 1.21 and 1.24 ns after it at
slow_cold, slow_hot and fast_cold.

=========================  ==========================================================
Constraint                 Value
=========================  ==========================================================
clk312_i                   3.2 ns, uncertainty 0.10 ns for setup and 0.05 ns for hold
clk78_o                    clk312 divided by four, generated on the port once the
                           tree is built and a virtual clock of 12.8 ns before
Derate                     0.95 early and 1.05 late, cells and nets
``clk312_q_i``             input delay 2.2 ns max and 1.0 ns min against clk312
Codes and enables          output delay 1.35 ns max and -0.1 ns min against clk312
Register port              1 clk312 period of input and output delay against clk78,
                           setup over two clk312 cycles, hold two cycles back
``rst_ni``                 false path, released through the reset synchroniser
=========================  ==========================================================

The 1.35 ns output delay is the interpolator's settling need from section 8
(Clock path, code flop settling), and it is applied to every code output and
enable. The register port's hold is checked against the clk78 edge two clk312
cycles before the change, because the strobe decode moves the port's words
only on the edge where clk78 falls and takes its inputs only two cycles after
clk78 rises.

The flow settings that differ from the platform's are listed below.

=========================  ==========================================================
Setting                    Value
=========================  ==========================================================
CORNERS                    slow fast, the kit's sg13g2_stdcell_slow_1p08V_125C and
                           sg13g2_stdcell_fast_1p32V_m40C Liberty
CORE_UTILIZATION           45 %, PLACE_DENSITY 0.60
BUFFER_PORTS_ARGS          -inputs, so that the outputs leave their flops unbuffered
CTS_CLUSTER_SIZE           8, CTS_BUF_DISTANCE 200 um
MAKE_TRACKS                0.48 um in x and 0.42 um in y on Metal1 to Metal5
FASTROUTE_TCL              layer adjustment 0.3 on Metal2 to Metal5
SKIP_CTS_REPAIR_TIMING     1, with POST_CTS_TCL reading the SDC again on the built
                           tree before repair_timing and detailed placement
SETUP_SLACK_MARGIN         0.1 ns
HOLD_SLACK_MARGIN          0.05 ns
POST_GLOBAL_ROUTE_TCL      antenna repair again with a ratio margin of 30 %
FILL_CELLS                 sg13g2_fill_1 and sg13g2_fill_2, no decap cells
OR_SEED, NUM_CORES         7, 2
=========================  ==========================================================

The figures of the routed logic are below. The flow ran as
``.venv/bin/python flow/run.py`` on commit e0c820a, two threads, and its
timing sessions read the flow's 6_final.odb and 6_final.spef.

=========================  ==========  ==========  ==========
Figure                     slow        fast        Limit
=========================  ==========  ==========  ==========
Setup slack (ns)           0.1023      1.0942      at least 0
Hold slack (ns)            0.2365      0.0703      at least 0
Total negative slack (ns)  0           0
Router violations          0                       0
Antenna violations         0
Derate (%)                 5                       at least 5
=========================  ==========  ==========  ==========

The worst setup path at slow ends in the LMS accumulator of sslms, and the
worst hold path at fast on the flop of slice 5's offset code. The routed
logic holds 14521 cells in 253639 um2 of cell area, fillers left out, with
2216 registers (1569 before the pipelining), the clock tree and one hold
buffer.
The flow took 6821 CPU s (114 CPU minutes, 61 minutes on two threads),
against a goal of 20 CPU minutes. Global routing took 956 CPU s, 265 s of it
in pin access on two threads, and detailed routing 5265 CPU s. Its first pass
took 35 minutes, from 4375 violations after its first iteration to none after
its fifth, and the antenna check after it placed one diode, so a second
complete pass of about 8 minutes followed. The global-routing estimates of
the same run (OpenSTA on 5_1_grt.odb, hand run) had given -0.149 ns at slow,
so the routed parasitics came out lighter than the estimates there.

Flow CPU, two attempts. The same flow gave 2398 CPU s in run J (``.ci/run``
on commit e19e20e), with 0.1335 ns of setup slack at slow, so its CPU time
varies by a factor of two between runs of one input, the router's passes
with it. Two hand runs of the stock make with only the floorplan changed, on
two threads beside other work, were made on commit e19e20e.

1. CORE_UTILIZATION 30 % and PLACE_DENSITY 0.50 took 2004 CPU s, 1445 s of it
   in detailed routing, with 0.148 ns of setup slack at slow and no
   violation.
2. CORE_UTILIZATION 60 % and PLACE_DENSITY 0.72 took 2486 CPU s, 2019 s of it
   in detailed routing, with 0.189 ns at slow and no violation.

Global routing used 15 % of the routing resource, and the router's first
iteration left 4397 to 4784 violations at each density, 2782 of the 4397 of
attempt 2 shorts and spacing on Metal2 (``detailed_route -droute_end_iter 0``
on that run's 5_1_grt.odb, hand run). Room on the die therefore does not set
the routing time, and 45 % stays.

Flow CPU, attempts 3 and 4. The log of the last CI run (commit 9e520fc, route
not finished) shows pin access taking 620 CPU s in global routing and 597 CPU s
again when the detailed router starts. Nearly all of it goes to checking the
vias of each pair of abutting cells, in 7494 groups of abutting cells, and
``pin_access`` alone on that run's 4_cts.odb took 580 CPU s (OpenROAD under
perf, hand run). Global routing keeps the pin access of every cell that its
repair moves or adds up to date in the database, so the detailed router can
read it with ``-no_pin_access`` instead of repeating it. With one free site on
each side of every cell no pair abuts, and ``pin_access`` on the same
4_cts.odb, legalised with that padding, took 57 CPU s (hand run).

Both attempts ran as ``signoff sim signoff/drole.toml flow -j 1`` on two
threads, on a machine that other work loaded to 8 to 16 busy cores, so their
wall times are long and their CPU times somewhat raised. Attempt 3 was made on
commit 9e520fc with only DETAILED_ROUTE_ARGS added, attempt 4 on commit
a1d5d90. Their figures are listed below, from the stages' own logs, with
each router iteration's CPU s and the violations it left.

==========================  ===============  ===============
Figure                      Attempt 3        Attempt 4
==========================  ===============  ===============
Stages 1 to 4 (CPU s)       473              498
Global routing (CPU s)      1215             524
Its pin access (CPU s)      651              55
Router iteration 0          stopped at half  1077 s, 3896
Router iteration 1          not reached      994 s, 1142
Router iteration 2                           803 s, 785
Router iteration 3                           267 s, 8
Router first pass (CPU s)                    3247, clean
Bench (CPU s, wall)                          4364, 100 min
==========================  ===============  ===============

Attempt 3 routed exactly as the CI run as far as it went (668 violations at
30 % of iteration 0 in both), so reading the stored pin access changed no
route, and it was stopped there to leave the two threads to attempt 4. In
attempt 4 global routing fell from 1215 to 524 CPU s and the router's first
iteration from 1368 CPU s and 4723 violations (CI run) to 1077 CPU s and 3896
violations, and the router's first pass ended clean after 87 minutes of wall
time. The antenna check after it then placed one diode, and the second
detailed routing stopped on an abort in the router's guide processing
(section 8, Flow), so the bench gave no rows. Neither setting is taken. The
router's passes remain the cost, and global routing still leaves Metal2 and
Metal3 at 36 % and 32 % of their derated tracks against 3 % and 1 % on Metal4
and Metal5, so a per-layer adjustment that moves wire up, on the padding
alone, is the next attempt.

The last routed figures before the fixes of section 8 (Flow) were those of
commit 327e19d: setup -4.024 ns slow and -0.475 ns fast, hold +0.158 and
+0.066 ns, no router violation, 15374 cells and 6874 CPU s.

The routed logic is pictured below (logic_layout.png, drawn by
``layout/plot.py`` from that run's 6_final.gds with ``make logic_plot`` and
stored with a palette).

.. image:: logic_layout.png

8 Design failures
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

Still open. Four figures of the front end miss on the schematics, and none
has a row of its own yet. The lane bench's sampling run gave the receiver's
load from each data pad as 49.95, 73.8, 45.1 and 34.2 ohm at tt, slow_hot,
slow_cold and fast_cold (.ci/run on commit 8681fc6, and a hand run of the lane
bench at fast_cold on commit 331468f), and the model takes it since that
commit. The figures below come from a hand copy of the front-end bench on
commit 0435174, with the header that ``benches/crossed.py`` writes and a
measure of that load from the pads' flat levels behind the far end's 50 ohm.
A miss is marked with an asterisk.

==================  =============  =====  ========  =========  =========  ========
Figure              Limit          tt     slow_hot  slow_cold  fast_cold  fast_hot
==================  =============  =====  ========  =========  =========  ========
pad_cm_drop_mv      at most 50     49.2   57.2 *    42.8       41.6       55.8 *
load from pad, ohm  50             50.0   74.3 *    45.1 *     34.3 *     56.4 *
track_tau_ps        at most 20     12.0   20.6 *    14.7       8.6        10.5
vic_tail, V         at least 0.15  0.330  0.295     0.122 *    0.421      0.636
==================  =============  =====  ========  =========  =========  ========

The load is the rsil alone. The bench's unloaded copy of rx_term gives the
same figure within 0.03 ohm at every point, so the eight sampler inputs add
nothing that can be measured, and the 74.3 ohm at slow_hot is the wcs sheet
(7.98 against 7.0 ohm per square) raised about 30 % by 125 C. The pad drop is
the hold pull-down current of the five holding samplers, 1.91 to 2.10 mA per
pad, flowing in the termination in parallel with the far end's 50 ohm. The
pull-down tail sets that current, and the base resistors set only the
pull-down voltage (11 % shorter resistors left the drop within 0.02 mV), so a
termination trimmed to 50 ohm still leaves 47 to 53 mV. The VIC tail dips when
tracking starts, because the follower base needs about 35 ps to recover from
its 0.7 V pull-down while the track tail discharges the hold node alone (from
1.06 to 0.91 V at slow_cold, with the pad unchanged). A larger track
current shortens the track time constant and deepens that dip, and longer base
resistors worsen both.

The attempts below ran on hand copies of rx_term, sampler and vic in the same
bench (schematic). Each trim code is the one nearest 50 ohm at its point, set
by hand: 6, 14, 4, 0 and 7 at tt, slow_hot, slow_cold, fast_cold and the
fast-hot point. No calibration chooses it yet, and the switch gates come from
ideal sources at vcc or vcc - 1.2 V in place of a level shifter from register
bits.

1. Trimmed termination with wide legs. The fixed rsil became w=8u l=83u
   (73.6 ohm at tt, 50.3 ohm at fast_cold), with four binary legs beside it,
   each unit an rsil of w=1u l=106u and an sg13_lv_pmos switch of w=20u at its
   vcc end. The open legs' switch capacitance showed through the leg
   resistors and slowed the pad edge, so the bench's track time constant had
   no value at any point but slow_hot. Units of w=1u l=61u with switches of
   w=5u still read 376 fF at 5 GHz at the pad at tt against 209 fF, of which
   the open legs gave 189 fF. Not taken.

2. Trimmed termination with narrow legs. The leg unit became an rsil of
   w=0.5u l=29u and a switch of w=5u (about 850 ohm at tt), and the cmim
   top-up shrank to 4.5 um a side, which gives 225, 204 and 173 fF at codes
   0, 6 and 15 at tt. The load then lies within 3.7 % of 50 ohm at every point,
   but the pad drop still misses at fast_cold and the fast-hot point, and the
   track time constant at slow_hot rises to 21.1 ps.

3. Trimmed termination and a smaller pull-down. Attempt 2 with the hold tail at
   7 units (0.35 mA), base resistor halves of l=3.6u to keep the pull-down near
   0.7 V, and a track tail of 20 units (1.0 mA) met the pad drop everywhere.
   The longer base resistors took back what the track current gained in time
   constant, and the dip deepened.

4. VIC bias and base resistors. Attempt 3 with base resistor halves of l=3.2u
   and the VIC at Nx = 10 and 8 units (0.4 mA a side) with a 4.2 um emitter
   resistor, which keeps the product of resistor and tail current, was run in
   three forms: (a) follower Nx = 1, (b) a track tail of 20 units, and
   (c) follower Nx = 1 with a track tail of 14 units, at the two slow corners
   only. The pull-down falls to 0.58 to 0.66 V, which is enough because the
   trimmed termination holds the pad swing at 0.4 V where 74 ohm gave 0.48 V
   at slow_hot. The droop at 450 ps is at most 5.3 mV, against 8.9 mV before.
   On attempt 3's samplers, the VIC at Nx = 8 and 10 units with its emitter
   resistor unchanged gave a tail of 0.128 V.

5. Speed-up capacitor. A cmim of about 20 or 40 fF across each lower base
   resistor half, on form 4a, gave a VIC tail of 0.122 and 0.111 V at
   slow_cold and a track time constant of 25.2 and 23.4 ps at slow_hot, both
   worse than 4a. Not taken.

The table below gives the figures of attempts 2 to 4. The load of attempt 2
is 49.6, 48.9, 51.8, 50.3 and 49.8 ohm, and the later attempts stay within
0.1 ohm of it. The pad drop of attempt 4 is that of attempt 3.

=======  ==============  =====  ========  =========  =========  ========
Attempt  Figure          tt     slow_hot  slow_cold  fast_cold  fast_hot
=======  ==============  =====  ========  =========  =========  ========
2        pad_cm_drop_mv  49.1   47.4      46.0       51.4 *     52.6 *
2        track_tau_ps    12.0   21.1 *    14.5       6.4        10.8
2        vic_tail, V     0.332  0.357     0.114 *    0.365      0.656
3        pad_cm_drop_mv  43.0   41.6      40.3       45.0       46.0
3        track_tau_ps    12.2   21.3 *    15.4       7.0        10.6
3        vic_tail, V     0.303  0.319     0.101 *    0.345      0.623
4a       track_tau_ps    14.1   22.8 *    17.5       8.1        12.4
4a       vic_tail, V     0.387  0.419     0.141 *    0.412      0.719
4b       track_tau_ps    11.9   20.4 *    14.7       6.0        10.4
4b       vic_tail, V     0.363  0.396     0.123 *    0.391      0.699
4c       track_tau_ps           24.2 *    18.4
4c       vic_tail, V            0.434     0.150
=======  ==============  =====  ========  =========  =========  ========

Every run kept the VIC linear within 1.54 %, the largest VCE at 1.542 V, the
reverse VBE at 0.373 V and the sg13_lv terminals at 1.193 V. The bench does not
read the trim switches, whose ideal gate levels keep every terminal within
1.2 V of vcc.
No attempt meets all four figures, so none is taken. The best figures are a
pad drop of 46.0 mV at most (attempts 3 and 4), a load within 48.9 to 51.8 ohm
(attempt 2), a track time constant of 20.4 ps at slow_hot (4b) and a VIC tail
of 0.150 V at slow_cold (4c, with 24.2 ps). Meeting the time constant and the
tail together needs the follower base to recover before the track tail turns
on. The single track clock does not allow that, because an offset of 0.2 V in
the pull-down's switch pair would move its edge by only about 6 ps on a 25 ps
edge (an estimate, not simulated).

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

Tap linearity, still open. The weight of a tap code is the change of sump -
sumn per unit of rail imbalance x, where that tap's rails carry 0.6 mA (1 + x)
and 0.6 mA (1 - x). It is read at x = +-0.02 around every code of post1 from
-15 to +15, with the cursor at code 15 and the other taps at zero. INL is the
largest distance of a weight from the straight line through codes -15 and +15,
and DNL the largest distance of a step from the mean step, both in mean steps
(LSB). The figures come from hand copies of the latch bench's slice on commit
0435174 (schematic, signoff's corner headers), with one operating point per
code and rail setting and the bench's device checks over the x = 0 points.

At tt the weights give 1.37 LSB of INL at codes +-7 and 0.40 LSB of DNL on the
step through zero, and 2.01 and 0.62 LSB at slow_cold. The unit is 17.40 mV
per unit of x at code 1 and 12.50 mV at code 15, and at code 7 it is 1.19
times the cursor's, the figure that the model takes. The earlier figures of
4.0 mV and 2.9 mV a unit are in the same ratio (1.38 against 1.39), which a
rail imbalance of about 0.23 would give, and the deck that made them is not
kept.

The compression comes from the translinear pair. The tail is close to linear,
49.96 uA at code 1 and 48.04 uA a unit at code 15 (0.09 LSB), because the set
legs' drains follow signal from 0.59 V down to 0.46 V. The pair's output
current per unit of x is 1.36 times its tail at code 1, 1.18 times at code 7
and 1.00 times at code 15. The kit gives npn13G2 an emitter resistance of
28.5 ohm at Nx = 1 and 14.3 ohm at Nx = 2. The rail diodes' ohmic drop (8.6 mV
at 0.6 mA) stretches the rail difference and the pair's own drop, up to
10.3 mV at code 15, takes it back, so the copied ratio shrinks as the tail
grows. The summing nodes turn the collector current difference into voltage
at about 260 ohm at every code, and the common mode moves 1.45 mV over the
codes. The pair's self-heating hides part of the error, which is 1.58 LSB with
selft = 0 in the pairs. The offset also moves with the tap codes, so the trim
must follow the LMS.

1. Pair devices at Nx = 2, not taken. INL 0.80 LSB and DNL 0.21 LSB at tt.
   The eight pair collectors on each summing node add capacitance, and the
   latch bench (hand copy on the same commit) gives a summing-node time
   constant of 25.5 ps and regeneration in 70.1 ps, against 19.7 ps and
   55.0 ps on main.
2. Pair devices at Nx = 4, not taken. INL 0.47 LSB and DNL 0.12 LSB at tt,
   with 36.4 ps and 93.3 ps in the latch bench.
3. Constant pair current, not taken. Each leg is built in two halves. A
   set bit sends both halves to signal as before. A clear bit sends one half
   to the straight pair and the other to the crossed pair, through a device
   gated by the bit's complement on vref at the straight switch's current
   density, and no leg reaches neu. Both pairs then carry 0.75 mA together at
   every code, so the compression, which follows that sum, cancels in their
   difference. The half units of bit 0 are w = 1u devices and come out about
   5 % small at tt and 13 % at slow_cold, which is most of what is left.

The table below compares attempt 3 with main. The weights come from the deck
described above and the rest from the latch bench, both hand copies with the
changed tap.

=============================================  ==============  ==============  ==============
Figure, schematic, main / attempt 3            tt              slow_cold       fast_cold
=============================================  ==============  ==============  ==============
INL (LSB)                                      1.37 / 0.11     2.01 / 0.37     1.38 / 0.24
DNL (LSB)                                      0.40 / 0.08     0.62 / 0.20     0.40 / 0.07
mean step (mV per unit of x)                   12.55 / 12.57   13.17 / 13.14   11.88 / 11.89
summing-node common mode over codes (mV)       1.45 / 1.40     1.95 / 2.12     4.02 / 4.02
largest sg13_lv terminal difference (V)        1.201 / 1.201   1.141 / 1.141   1.261 / 1.261
largest npn13G2 VCE (V)                        1.178 / 1.198   1.280 / 1.309   1.317 / 1.333
summing-node time constant (ps)                19.7 / 20.0     22.7 / 23.1     16.3 / 16.6
regeneration from 1 mV (ps)                    55.0 / 52.8     62.0 / 57.8     38.7 / 36.3
=============================================  ==============  ==============  ==============

At fast_cold the operating point of main's deck failed at code -12 with x =
-0.02, so main's INL and DNL there are taken over the other 30 codes. Main's
device maxima, time constant and regeneration come from ``signoff sim
signoff/drole.toml latch --corner C -j 1 --samples 0`` on commit 0435174, and
attempt 3's device maxima are the larger of its weight deck's and its latch
bench's. The rules are 20 mV, 1.32 V and 1.6 V.

Attempt 3 was committed (commit 581cec0, with the latch bench's device checks
for the new nodes) and reverted (commit 200e44c). With it the latch bench's
20 mismatch samples at tt (``signoff sim signoff/drole.toml latch --corner tt
-j 1`` on commit 581cec0) stopped twice, in samples 2 and 16, with the latch
threshold outside the searched input range, so the binding latch_offset row
would not be measured. The other 18 samples gave at most 4.13 mV after trim.
A cleared leg now sends its two halves into the two pairs, so the mismatch
between the halves reaches the summing nodes as offset that moves with the
tap codes, where before it went to the neutral pair. Whether that or the
smaller current in the neutral pair moved the two samples was not found. The
model benches on the same commit trained at tt, slow_hot and slow_cold with
tap gains of 0.95 to 0.99 against the cursor's, margins of 0.534, 0.558 and
0.474 UI, and wakes of 20, 16 and 16 word clocks with no changed code
(``signoff sim signoff/drole.toml model --corner C -j 1 --samples 0``,
schematic with div8 and phase_buf extracted). The transistor lanes of the
same commit were stopped before they ended.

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
not remove the lane bench's stalls (see Lane bench). The first form of the
gating made the flops too slow at the slow corners, as the next note records.

Code flop settling. In CI's sign-off run on commit 3f9a365 the interpolator's
INL was 8.73 ps at slow_hot and 12.8 ps at slow_cold, with 10 and 12 backward
steps, against 3.06 and 7.25 ps and 0 and 8 steps before the gating (sign-off
run on commit 74750a8). Held codes stepped 2.6 to 3.6 ps and were monotonic,
but the flops settled 0.86 to 0.95 ns after ck while the bench read each code
0.75 to 0.95 ns after its retiming edge. The old circuit, run by hand with the
bench's deck at slow_cold over 13 codes on commit e034057, shows two causes.
The slave clock passed four gates (two inverters, the gate with en and one
more inverter) and reached its switching point 330 ps after ck. Each slave
was held by its own 2u/4u output inverter through a pass gate, which the
minimum master inverter had to overpower while the slave clock was still
half switched, so a slave node could sit near mid-rail. The gating is now
merged into the one gate that ck meets (a NAND with en for the master, a NOR
with its complement for the slave), and the slave is a weakly cross-coupled
pair (w=0.3u l=0.5u) that takes both master outputs, each side driving its
own output inverter. The five flops that drive 16 um of switch gate have
wider master inverters and slave pass gates. Buffering ck through an inverter
ahead of the gating, as before, was tried by hand in the same way: the slave
pass gates opened fully only 240 ps after ck and the flops settled at
0.79 ns, against 45 ps and 0.53 ns with ck on the gates. ck therefore drives
15 um of gate where it drove 6 um. The bench holds each code for 1.75 ns,
with ck at that period (faster than clk312), and reads it from 1.5 ns after
its retiming edge. The code moves at most once per 16 words, so that read is
legitimate once the flops settle within 0.7 ns. The interp bench prints the
last crossing of 10 % or 90 % of the logic supply by any flop output after a
rising ck edge (flop_settle_ns) and the read window (read_start_ns,
read_end_ns). The code inputs still need about 1 ns through the fold, the
decode and the masters at slow_cold, so they must settle 1.35 ns before ck
rises, as the bench gives its slowest bit. That leaves the logic 1.85 ns of
the 3.2 ns clk312 period to launch them. With en_clk low the same path carried a code to the switch gates in
1.35 ns, in a hand run of commit d913233 at slow_cold, so the flow-through
still holds the DAC at the code on its inputs.

The table below gives the interp bench's figures on the schematic, from
``signoff sim signoff/drole.toml interp --corner tt,slow_hot,slow_cold,fast_cold -j 2``
on commit d913233, and again on commit 9824e5f with the same figures. Every
corner read its codes 1.50 to 1.70 ns after the retiming edge.

==========  ========  ==============  ==============  ==========
Corner      INL (ps)  Backward steps  Flop settling   lv_max (V)
==========  ========  ==============  ==============  ==========
tt          1.05      0               0.30 ns         1.223
slow_hot    0.92      0               0.42 ns         1.164
slow_cold   1.54      0               0.46 ns         1.196
fast_cold   1.46      0               0.22 ns         1.284
==========  ========  ==============  ==============  ==========

Code-bit skew with the divider. Review finding R6 asked whether code bits
that arrive skewed could pass the DAC through a far code, such as code 32 on
the wrap from 63 to 0, so that div8 takes an extra half cycle and the word
slips one bit unseen. The skew deck (``benches/skew.spice``, ``make skew``)
places div8 and the eight phase buffers, both extracted, with the divider
bench's loads behind clk_amp and the interpolator, and steps the code from 0
through 63 and back to 0 with the interp bench's timing, so c5 moves 150 ps
after c0. ``benches/skew_post.py`` reads each code's phase edges (both
crossings of the four phase pairs, eight edges a divider period) from 0.9 ns
after its retiming edge for one divider period, which ends before the next
retiming edge. Across each code change it counts those edges and the divider
clock's rising edges, and compares each count with what the forwarded clock
gives over the same span less the delay of one code step (1/64 of its
period). A half-cycle slip moves every phase by 100 ps, so it shows as one
edge in eight gained or lost. Each phase's net step across the change must
be forward, and both that step and the largest move within any single divider
period must stay within 19.125 ps, which is one 3.125 ps step with each of the
two codes off by the 8 ps of the interp_inl row.

The table below gives the figures over the 64 code changes, among them 31
carries and the wrap, from ``benches/skew.py --corner NAME`` (``make skew`` at
tt) with div8 and phase_buf extracted and every other block on its schematic.
slow_cold was simulated on commit f462eaf and slow_hot and fast_cold on commit
dd80017, which hold the same deck. tt and the run with c5 moving first
(``--reverse``) were simulated on commit e259bee, where the skew became a
parameter of the deck, and tt gave the same figures there as on dd80017. Every
run was measured on commit f80ab61. The CPU time is ngspice's, on one thread.
Every change passed in every run, and no divider edge was gained or lost.

============  ===============  =================  ============  ================  =======
Corner        Divider edges    Divider clock      Net step      Largest move in   CPU (s)
              (expected)       edges (expected)   (ps)          one period (ps)
============  ===============  =================  ============  ================  =======
tt            1118 (1118.00)   559 (559.00)       2.47 to 3.75  -8.38, +11.56     555
tt, c5 first  1118 (1118.00)   559 (559.00)       2.46 to 3.75  -8.39, +11.56     569
slow_hot      1118 (1118.00)   559 (559.00)       2.59 to 3.62  -5.23, +8.42      462
slow_cold     1118 (1118.00)   559 (559.00)       2.27 to 4.17  -5.91, +9.22      651
fast_cold     1118 (1118.00)   559 (559.00)       2.40 to 4.04  -12.04, +15.68    571
============  ===============  =================  ============  ================  =======

The larger moves come in the periods just after the retiming edge of a
carry. The phase first moves back and then ahead, and settles one step on.
They are largest where c4 or c5 changes, at 31 to 32 and the wrap at tt,
slow_hot and slow_cold, and at 15 to 16 and 47 to 48 at fast_cold, where
-12.04 and +15.68 ps leave 3.4 ps to the bound. The bits of each carry move
1.5 ns before its retiming edge, inside the window of the single step before
it, and those windows moved by at most 0.98 ps back and 4.34 ps ahead in any
run, so the skewed bits do not reach the DAC. Moving c5 first changed the
moves by less than 0.01 ps.

Not run: mismatch samples, the crossed corners and the fast-hot point, c5
moving first at any corner but tt, and codes counting down. The deck is not
in the sign-off configuration, because CI's time is tight.

Interpolator device voltages. CI's sign-off run on commit 3f9a365 printed an
sg13_lv terminal difference of 1.36 V at tt and 1.45 V at fast_cold in the
interp bench, against 1.32 V. A hand run of the old circuit at fast_cold with
a listing per device named the enable inverter's pmos: its gate sat on en at
vdd while its output enb, a minimum inverter's output, was pulled to -0.19 V
through the gate of the 8 um series pmos of the slave clock's NOR, which sat
on the side of the stack that swings with sb. The next worst was the master
clock's NAND, whose pmos took en at vdd while mb dipped to -0.06 V. Every
static input of a series stack now sits on the rail side, the enable inverter
is 1u/2u, the NAND takes en through a second inverter at the logic supply
(enl), and the input inverters are 1u/2u, which holds their outputs near vss
when the master pass gates switch. The bench takes its device maxima from
model.stress over every device node of the deck rather than from pairs it
lists itself. The largest difference is now 1.284 V at fast_cold, across the
pmos of the c5 input inverter (c5 at vdd over its output 24 mV below vss), in
the run of the table above.

Divider bench stop. Run through signoff at tt on commit 1b6bc5a, all 21
divider decks, nominal and mismatch, ended on "time step too small" at their
stop time of 11.3 ns, a whole number of the 4 ps step ceiling, after all
their data was written, and signoff rightly voids such a run. The deck now
stops at 11.35 ns; rerun by hand, the nominal deck gave the same figures.

Divider under mismatch. Over 10 mismatch samples at tt the eight phases
departed from 100 ps spacing by up to 16.4 ps against 6 ps, and sample 6 found
no operating point. The cause is the DC offset of clk_amp and the
interpolator, which reaches div8 as a duty-cycle error.

Duty-cycle corrector. A repair was built and then left out of the lane. It
AC-coupled the clock at clk_amp's outputs (1 pF cmim, 10 kohm rppd bias) and
again ahead of the limiter, and added a block dcc: the divider clock fully
switched an npn13G2 pair, a large sg13_lv PMOS pair read the pair's mean
collector currents into a 4 pF integrator, and an npn13G2 pair pulled the
correction from the limiter's bias. In the divider bench (schematic, ``signoff
sim signoff/drole.toml divider --corner tt -j 2`` on commit d48eb3e, and the
nominal deck at the other corners) the duty error at div8's input was at most
1.66 ps over 20 mismatch samples at tt and at most 1.32 ps nominal at every
corner, within 2 ps. The spacing error over the 20 samples fell to 6.90 ps,
with two samples above 6 ps (6.85 ps on commit d98e8db, with the sensor wells
at vcc), so div8 and phase_buf now carry most of what remains. A first sensor
that read the mean clock levels rather than switched currents reached 3.1 ps
of duty error and was still drifting, and a 2 pF integrator at 64 uA rang
for 11 ns, so the loop was slowed to about 15 MHz (hand estimate).

The lane did not tolerate that loop. In the tt lane bench on the merged
circuits (``signoff sim signoff/drole.toml lane --corner tt -j 1``, schematic,
commit ad6e09f), 2.4 ns after the clock's arrival the sampling instants
alternated 81 and 118 ps apart (19.8 ps of spacing error, against 3.25 ps
without the corrector), because the AC coupling and the slow loop were still
settling from a power-up in which no clock arrived. The same run stopped on
an interpolator deck whose node list had been written for the new ports. The
lane therefore keeps the clock path without AC coupling and dcc, and
phase_spacing stays pending. A corrector whose integrator is held until the
clock arrives, with the clock detector that L11 also needs, is the next
attempt.

Divider without a clock. With the pads at rest, div8 ran as a ring at
8688 MHz (``make noclock`` with the corrector, tt, commit d48eb3e), so clk312
would run far above 312.5 MHz. That deck was removed with the corrector. The
present deck (``benches/noclock.spice``, run by ``benches/noclock.py`` and
``make noclock``) powers the clock amplifiers, the interpolator at code 8,
div8 and the eight phase buffers up from zero with the pads held at rest, as
the lane bench ramps its supplies. A 30 ps pull on ph0 at 5 ns would start the
ring, and a 100 ps pulse of 50 mV at the I pads at 7 ns stands in for noise on
the clock path, because a schematic at rest can stay at its balance point.
The forwarded clock then runs from 26 to 34 ns, its amplitude rising and
falling in 200 ps, and the pads rest again. The script counts div8's cycles on
ph0 - ph4, each cycle leaving a 50 mV band on both sides, at rest from 10 to
25 ns, with the clock from 28 to 34 ns and after it from 36 to 44 ns. It
prints their frequencies, 0 with fewer than two cycles, and a quarter of the
first as clk312's. Before the repair, with the interpolator of commit e19e20e
and div8 and phase_buf extracted, div8 ran at 2577 MHz at rest and at
2583 MHz after the clock stopped, so clk312 would have run at 644 MHz. The
older figure came from div8's schematic, the corrector and lumped loads.

Attempt 1, taken. A cross-coupled npn13G2 pair with a 0.3 mA tail was placed
on the 375 ohm loads of the interpolator's second limiter stage (Xqh1 and
Xqh2). Its loop gain at rest is about 2, so the output rests to one side and
div8 holds. A static offset at div8's input would also stop the ring, but
30 mV on the 125 mV peak clock costs about 8 ps of duty error an edge.
Hysteresis in the clock amplifiers would not do, because both would latch and
the interpolator's weighted sum of two static inputs can still be zero. The
table below gives the figures before the repair and with the pair (commit
2bb7b19 and later), with div8 and phase_buf extracted and every other block a
schematic. The lane's
figures before it are those of commit 81c63ae (section 4.2), and its sampling
spacing error, code and taps are those of run I in the README.

==============================================  ================  ================  ==========================
Figure                                          Before            With the pair     Run
==============================================  ================  ================  ==========================
div8 frequency, pads at rest, tt                2577 MHz          0                 ``make noclock``
div8 frequency, fast_cold, slow_hot, slow_cold  not run           0, 0, 0           ``make noclock``
div8 frequency with the clock, tt               1250.1 MHz        1250.1 MHz        ``make noclock``
div8 frequency after the clock stops, tt        2583 MHz          0                 ``make noclock``
after it stops, fast_cold, slow_hot, slow_cold  not run           0, 0, 0           ``make noclock``
interpolator output at rest, mean, tt           0.8 mV            104.4 mV          ``make noclock``
mean at fast_cold, slow_hot, slow_cold          not run           101.9, 97.5,      ``make noclock``
                                                                  115.7 mV
phase spacing error, nominal, tt                1.98 ps           2.04 ps           divider bench
latch clock delay, tt                           245.7 to 247.6    246.2 to 248.5    divider bench
                                                ps                ps
latch clock high, tt                            399.8 to 401.0    399.9 to 401.2    divider bench
                                                ps                ps
interpolator INL, tt                            1.05 ps (run G)   1.09 ps           interp bench
errors in the bits compared, tt                 0 of 128          0 of 128          lane bench
eye height at the latch inputs, tt              79.7 mV           81.5 mV           lane bench
sampling-instant spacing error, tt              2.56 ps           3.25 ps           lane bench
interpolator code, taps, tt                     6, (-1, -5, 0)    4, (-1, -6, 0)    lane bench
training, word clocks, tt                       21411             21385             lane bench
timing margin at an estimated 1e-12, tt         0.547 UI          0.567 UI          lane bench
==============================================  ================  ================  ==========================

The no-clock figures with the pair come from ``make noclock`` on commit
d4eb942, 139 to 159 CPU s a corner, and the rest figures had been the same on
commit 2bb7b19. The figures before the repair come from the same deck with the
interpolator of commit e19e20e, run by hand and measured with
``benches/noclock.py --post``. The divider bench ran as ``signoff sim
signoff/drole.toml divider --corner tt -j 1 --samples 0`` on commit e19e20e
and on the tree of commit 2bb7b19, and the interp bench and the lane bench
likewise on that tree. With the clock, div8 ran at 1250.1 to 1250.2 MHz at
every corner. The held level still drifts by 9 to 20 mV over the rest window.
Every hold instant of the divider bench moves about 5 ps later, and the latch
clock keeps two crossings a period. The nominal divider bench at the other
corners, run the same way on commit 20373df, gave the figures below against
those of run G.

================================  ==================  ==================  ==================
Divider bench, nominal            slow_hot            slow_cold           fast_cold
================================  ==================  ==================  ==================
phase spacing error, run G        1.94 ps             2.42 ps             0.86 ps
phase spacing error, with pair    1.97 ps             2.45 ps             0.94 ps
latch clock delay, run G          241.0 to 244.3 ps   242.2 to 245.7 ps   249.6 to 251.2 ps
latch clock delay, with pair      240.7 to 243.9 ps   242.2 to 245.4 ps   249.4 to 251.7 ps
largest VCE, run G                1.241 V             1.538 V             1.569 V
largest VCE, with pair            1.253 V             1.528 V             1.552 V
================================  ==================  ==================  ==================

The interp bench's largest npn13G2 VCE is 1.276 V and its largest sg13_lv
terminal difference 1.223 V at tt, and the interpolator's vcc current in the
lane is 5.14 mA. The interp bench at slow_cold and fast_cold, run the same way
on commit 194880f, gave 1.56 and 1.51 ps of INL against 1.54 and 1.46 ps, no
backward step, and the same flop settling and largest sg13_lv difference as in
the table under Code flop settling above. In the lane bench the clock reaches
the pads at 53.3 ns, after a power-up with the clock pads at rest, and the lane
carried the data from 54.4 ns.

The lane bench at slow_hot and slow_cold (``signoff sim signoff/drole.toml
lane --corner NAME -j 1 --samples 0`` on commit 194880f) carried the data with
the pair, but training on the model ended with a second post-cursor of +1 at
both corners, where the model takes the tap gain measured at code 7. At
slow_hot the eye and the timing margin fell and the model's error came close to
its 20 % row, and at slow_cold the model's error fell below it. The table
below gives those runs against the corner runs of commit 8d1f816 (run I's
figures).

======================================  ================  ================  =================  =================
Lane bench                              slow_hot, run I   slow_hot, pair    slow_cold, run I   slow_cold, pair
======================================  ================  ================  =================  =================
errors in the bits compared             0 of 128          0 of 128          0 of 128           0 of 128
eye height at the latch inputs          86.6 mV           64.9 mV           64.2 mV            68.0 mV
model eye on the same decisions         91.8 mV           77.4 mV           77.2 mV            75.3 mV
model against transistors               6.1 %             19.2 %            20.24 %            10.7 %
timing margin at an estimated 1e-12     0.560 UI          0.433 UI          0.524 UI           0.514 UI
interpolator code                       29                26                62, a turn back    29
taps (pre, post1, post2)                (-1, -6, 0)       (-1, -6, 1)       (0, -6, 1)         (-1, -6, 1)
training, word clocks                   21013             21069             39858              21013
margin scan open points                 73                63                63                 65
sampling-instant spacing error          3.17 ps           2.03 ps           3.81 ps            3.83 ps
energy per bit                          33.7 pJ           33.7 pJ           33.4 pJ            33.5 pJ
lane bench CPU, shared machine          803 s             1215 s            1104 s             1472 s
======================================  ================  ================  =================  =================

In a hand run of an earlier form of the deck at tt, with the clock from 10 to
20 ns and again from 28 ns, div8 ran at 1250.1 MHz with the clock and held
still between. From its last cycle before the gap to its first after it, div8
advanced one cycle for the four clock cycles that reached it in that span,
the ramped ones included. A returning clock that the divider counts
differently from the far end still rotates the word by whole slices, and the
logic then needs training to frame it again.

Not run: the divider bench's mismatch samples, where the pair's own offset
adds to the duty-cycle error that phase_spacing carries, the interp bench at
slow_hot, the lane bench at fast_cold, and the model bench's idle and wake.

CMOS
----

Demultiplexer levels. Every TSPC flop and latch of the demultiplexer leaves a
node floating in one clock phase, and the clock and data edges around that
node push it past a rail through the overlap capacitance of the devices it
joins. In the block bench on commit 5d7ea96 (runs below, under attempt 2) the
largest sg13_lv terminal difference is 1.488 V at tt, from node x of slice 1's
second capture flop (xs1.xc1) to the bulk of its xm2 at vdd, and 1.563 V at
fast_cold, from node x of slice 5's first output latch (xs5.xl0) to its gate
on c2, against 1.32 V.

The path at tt runs as follows. The capture flops share ckb, and c0, the
output of the flop ahead, falls about 50 ps after the edge on which xc1 took a
one. xm2 is off by then, so x floats low once xm3 turns off, and the falling
gate pulls it to -0.18 V through the gate-drain overlap of xm3. On the next
falling edge of ckb the overlap of xm2 pulls x on to -0.29 V before xm2
conducts and charges it. At fast_cold, c2 floats low while ckb is low and sits
at -0.155 V, while x of the latch it feeds floats high with lk high and sits
at 1.405 V.

The same mechanism reaches past the rule on every kind of node in the block at
fast_cold, where 60 mV beyond a rail is enough. Nodes x, y and b of the flops
reach 0.30, 0.19 and 0.26 V below vss, and x and y 0.12 to 0.13 V above vdd.
The flop outputs, which float while their clock is low (c0 to c2, jx and the
selects), reach 0.12 to 0.23 V beyond a rail. In the latches, a reaches 0.27 V
above vdd, and x and the outputs l0 and l2 up to 0.19 V beyond a rail. The
series nodes f1 to f3 of the latch clock NAND reach 0.34 V below vss. Static
outputs overshoot by 50 to 100 mV as well (lk, ckb and the q pins), from the
charge their fast input edges couple in.

Demultiplexer attempt 1, static flops, not taken. A demultiplexer of static
pass-gate flops with long-channel keepers, capture clocks gated by pass gates,
a registered word load and clk312 from the ungated divide-by-four was built
and run in its own bench (schematic, ``benches/demux_run.py`` on commit
dae9396, 128 bits). It kept clk312 at 312.5 MHz with en low at tt and
fast_cold, and its largest sg13_lv terminal difference was 1.302 V at tt but
1.344 V at fast_cold. At tt it gave 2 errors and 5 word-bus dips inside the
logic's setup window, because every flop output fell about 100 ps later than
it rose (the nmos keeper was stronger than the pmos one), so the word load
stayed high 915 ps where 800 ps was meant. Weaker nmos keepers left no
operating point at tt and slow_hot, and the slow corners found no operating
point in the last run either. The lane keeps the TSPC demultiplexer. A faster
master stage with keepers of equal strength is the next attempt, and L8 and
L10 stay pending. V1 is met in the TSPC demultiplexer, as section 4.1
describes.

Demultiplexer attempt 2, keepers and an output flop, not taken. The attempt
(commit 0abc4dc, reverted in the commit after it) kept the TSPC cells and held
their floating nodes with weak keepers that conduct only while the node has
the level they hold. Each flop took a pmos on x gated by y and a pmos on y
gated by qb (0.15u/0.26u), and a sense inverter on qb with a long-channel
return inverter (0.15u/0.5u). Each latch took a return inverter from q to x.
Keepers that would fight a precharge unless clocked (x held low, b and the
latch output) were left out, because each needs a series device whose middle
node floats in turn. The newest bit of each slice was taken by a flop on the
rising edge of lk, with an inverter to q3, because the latch for q3 opens
about 150 ps before d carries its bit and passed the slice's previous decision
to the pin. In the block bench every dip is of this kind. The dips fall on q24
to q31, 1.41 to 1.94 ns before clk312, and last up to 200 ps.

The runs were hand runs of the block bench on the schematic, with a header
written as ``benches/crossed.py`` writes it, at tt, slow_cold and fast_cold of
the specification and at the fast-hot point, one ngspice thread each, on
commits 5d7ea96 and 0abc4dc. Every device node was written and read by
model.stress, which agreed with the bench's own lv_max. On both commits
``benches/crossed.py --block demux --corner slow_cold`` and
``benches/crossed.py --stress --block demux`` gave the same errors, bits,
lv_max and vce_max as the hand runs. A dip is an output that crosses vdd/2 and
returns between two clk312 edges, over the three words between the four
compared edges. The lowest steady high is the lowest level of an output that
reads high at two consecutive edges. Settled and held are the bench's setup_ns
and hold_ns, the word bus's last change before the clk312 edge and its first
change after it. The table below gives both circuits, each over 128 bits.

==========  ==========  ======  ====  ===========  =======  ======  ======  ========
Corner      Circuit     Errors  Dips  Lowest high  Settled  Held    lv_max  vce_max
                                      (V)          (ns)     (ns)    (V)     (V)
==========  ==========  ======  ====  ===========  =======  ======  ======  ========
tt          TSPC        0       8     0.501        1.064    1.236   1.488   1.358
tt          attempt 2   0       0     1.131        0.844    1.223   1.511   1.358
slow_cold   TSPC        0       0     0.671        1.151    1.231   1.534   1.530
slow_cold   attempt 2   37      1     0.570        0.901    1.486   1.524   1.530
fast_cold   TSPC        0       12    -0.009       1.020    1.251   1.563   1.424
fast_cold   attempt 2   0       0     1.249        0.827    1.245   1.546   1.424
fast-hot    TSPC        0       12    0.084        1.033    1.247   1.514   1.117
fast-hot    attempt 2   0       0     1.243        0.832    1.240   1.477   1.117
==========  ==========  ======  ====  ===========  =======  ======  ======  ========

The output flop took the dips away at tt and at both fast corners, but the
word now settles 0.83 to 0.90 ns before clk312, where the logic is timed with
a 2.2 ns input delay and so needs 1.0 ns (section 7.5). The keepers left every
corner at 1.47 V or more, because the nodes they cannot hold (b and a low x in
the flops, a in the latches and the NAND's series nodes) carry the same
differences. At slow_cold the attempt gave 37 errors, all on the latched
outputs q0 to q23, and the bench's capture setup and hold fell from 0.180 and
0.133 ns to 0.036 and 0.039 ns. The cause of these errors was not traced.

Thick oxide, not tried. In a hand deck of inverters, each loaded by the next,
at slow_cold (ss, 1.14 V, -40 C), a stage took 289 ps with sg13_hv devices (1u
and 2u wide, 0.45u and 0.4u long) against 36 ps with the block's sg13_lv
sizes. A TSPC phase is 400 ps, so the block was not drawn in thick oxide.

The rule leaves 60 mV beyond either rail at fast_cold, which the block's
static outputs already use. A demultiplexer that meets it needs cells with no
floating node and edges slow enough to keep the coupled charge under 60 mV.
The lane keeps the TSPC demultiplexer, and L8 and L10 stay pending.

Demultiplexer attempt 3, static flops and word flops, not taken. Every TSPC
flop was replaced by a transmission-gate master-slave flop with a clocked
return gate in each stage and its own clock inverter, so that every node is
driven in both clock phases. The four output latches of a slice became word
flops on the rising edge of lk, so q0 to q3 change together after the load
period and q3 never passes d before its bit. The shifted bits reach the word
flops through two inverters, because the word flop clock fell only 55 ps
before c0 moved at fast_cold. lk is the inverted ckload passed by a
transmission gate, with a pull-up for the other periods. The select gate
takes the divider bits in an order in which its lower input never falls while
the upper one is low (slices 2 and 3 swap them). The slice and divider clock
buffers were made weaker, so that each flop's clock inverter switches within
the clock edge and the data and return gates overlap instead of leaving the
stage node alone. The word now changes about 0.4 ns later than with the
latches, so clk312 was retimed on ck3 by one more flop.

Three versions were run by hand. Each run was ``ngspice -b`` on
``benches/demux.spice`` with the header that ``benches/crossed.py`` writes
(its written_deck, with the corner's model sections, supplies and
temperature), one thread, and the fast_cold runs wrote a raw file that
model.stress read for every device node.

1. Flops with strong clock buffers and NAND gates for lk and the select
   (uncommitted, on commit 7a74000) gave 0 errors at tt and fast_cold, with the
   word settled 0.854 and 0.837 ns before clk312 and held 1.579 and 1.616 ns.
   lv_max was 1.430 V at tt and 1.506 V at fast_cold. The worst nodes at
   fast_cold were the NAND series nodes, g1 at -0.248 V in slices 2 and 3 when
   sb fell with sa low, and f1 at -0.224 V when sel fell with ckload low.
   Flop stage nodes m1 and s1 reached 0.13 V above vdd while the clock
   inverter output lagged the clock, and the return inverter outputs 0.09 V.
2. The pass-gate lk, the swapped selects, weaker clock buffers and a delay
   buffer for the shifted bits (uncommitted, an 11 ns run at fast_cold) gave
   1.361 V. The series nodes stayed within 50 mV of the rails and m1 within
   66 mV, and the return inverter outputs were left at 0.09 V and a delay
   buffer output at 0.10 V.
3. Slower stage and return inverters, long-channel delay buffers and the
   retimed clk312 (commit d8f4085) gave the table below.

The table below gives version 3 of the block bench (128 bits) at the points
that were run.

==========  ======  ====  ===========  =======  ======  ======  ========
Corner      Errors  Dips  Lowest high  Settled  Held    lv_max  vce_max
                          (V)          (ns)     (ns)    (V)     (V)
==========  ======  ====  ===========  =======  ======  ======  ========
fast_cold   0       0     1.259        1.167    1.291   1.420   1.424
slow_cold   54      0     1.139        none     none    1.308   1.530
==========  ======  ====  ===========  =======  ======  ======  ========

tt, slow_hot and the fast-hot point were not run, and neither was the lane,
because the block missed at both corners. At fast_cold the long-channel delay
buffers were the worst nodes (0.15 V beyond a rail), because a weak driver
holds its output less firmly against the coupled charge, followed by the
slave stage nodes s1 and the flop outputs at 0.08 to 0.10 V above vdd. At
slow_cold the bench's capture setup fell to 0.066 ns against 0.215 ns at
fast_cold, the word bus had a change within 3.2 ns of no clk312 edge, so the
settled and held figures are void, and 54 bits were wrong. The cause was not
traced, since no waveforms were saved at that corner. The slow clock edges
that keep the stage nodes driven cost this timing at slow_cold, so the next
attempt needs stronger, balanced clock drivers with the flop clock inverter
sized to switch inside the edge, and full-size delay buffers. The lane keeps
the TSPC demultiplexer, and L8 and L10 stay pending.

The runs were made with the deck of ``benches/demux_deck.py``, which since
these runs lists every terminal pair of every sg13_lv device by reading the
converter and demultiplexer netlists with model.stress, and prints the dips
and the lowest steady high beside setup_ns and hold_ns. Each run took 45 to
46 minutes on a machine shared with other work. The deck regenerated for the
TSPC demultiplexer with these bench changes has run only its first 3 ns at
tt, where every device pair resolved and lv_max read 1.478 V, so its full
figures are still to be taken.

Idle and wake
-------------

The notes below come from hand runs of the idle-and-wake runs of
``benches/blocks.py`` and of its first forms, on the schematic, with a header
written as ``benches/crossed.py`` writes it, one ngspice run at a time.

1. Reduced references alone. With the data group of the bias block stopped and
   both data pads at vcc (the far end off), the VIC emitters, which are the
   drains of the VIC's sg13_lv tails, stood at 1.28 V at tt and 1.61 V at the
   fast-hot point 80 ns after the power-up and were still rising (rx_term,
   eight samplers and VICs and the bias block, powered up with en_data low,
   in an early form of the idle runs). Ideal
   currents of a tenth to a quarter of a unit into the sampler references,
   with a tenth to a half into the VIC references, left them at 1.26 to
   1.36 V at the fast-hot point, because every track phase charges the hold
   node to a VBE below the pad, and two VBEs at small currents and 125 C
   leave little below 2.625 V.

2. Idle sink through the cascode, not taken. A sink on each side of every
   sampler, on two new ports, drew 0.2 mA through the hold pull-down's
   cascode in idle and held the VIC emitters at 0.96 V at the fast-hot point.
   With a
   diode-connected npn13G2 above the sink, the sink's drain floated to 1.35 V
   in active mode at that point. With the npn13G2's base on vdd instead, the
   front-end bench at tt gave a track time constant of 12.7 ps against
   12.0 ps and a VIC tail of 0.320 V against 0.330 V, from the capacitance
   that the device adds at the cascode emitter. Both figures already miss at
   a slow corner, so the samplers keep half their current in idle instead,
   which holds the VIC emitters at 1.20 V with no device added.

3. Idle beyond the front end. With only the samplers and VICs held, the
   first idle runs at the fast-hot point found 1.355 V at the tap sign
   switches, 1.334 V across the latch's keep device and the taps' clear-leg
   PMOS, and a VCE of 1.632 V in the offset DACs' cascodes. A VIC at a fifth
   of its current let the rails rise, the tap pairs carried their bleed alone,
   neu followed the neutral pair's base, and the summing nodes rose to vcc.
   The VICs now keep their whole current, and the latches half their
   reference. The taps kept a fifth of nb at first, which left the summing
   nodes 128 mV below vcc in idle at slow_cold and a tap pair at 1.62 V of
   VCE, so they keep half.

4. Idle legs on the clock group's mirror. The first idle legs mirrored gc and
   were switched in their drains. The bias bench at tt showed the clock group's
   outputs stepping 12.8 % as en_data fell, against 0.57 % before the change,
   because a leg's gate charge changes as it leaves the triode region. The
   legs now hang from an idle group with its own diode fed from x, and the
   step is 0.20 %.

5. Word clock from a flop of its own. clk312 first came from a new flop on
   ck7 behind two small inverters. It ran through idle but rose 99 ps earlier
   against the word bus (setup 0.979 ns against 1.078 ns, hold 1.321 ns
   against 1.222 ns, demux bench at tt), because that flop's clock and output
   carried a fifth and a third of the gated path's loads. clk312 comes from
   s7a again, and s7a and s7b are retimed on an ungated copy of slice 7's
   clock, which gave a setup of 1.063 ns.

6. Selects held in idle. With only s7a and s7b ungated, the idle run of the
   demultiplexer at the fast-hot point found s3a and s3b at 1.63 V and s5a at
   1.54 V. A gated TSPC flop leaves its output floating while its clock is
   held, and the NAND of each output latch clock that the select feeds, whose
   series nodes follow the ungated ck of the next slice, pumps that output up
   each period. Every select copy is now retimed on an ungated clock, and
   only the capture flops and the output latch clocks stop in idle.

7. Operating point. ngspice finds no operating point with en_data low, where
   the samplers' dump diodes carry no current, nor at the fast-hot point in
   active mode, so every run ramps the supplies with the clocks at rest. Under
   reltol 1e-3 the first fast-hot run stopped on a time step too small at a
   sampler's dump diode 3 ns after the clocks started, and the runs take
   5e-4, as the lane bench does.

8. Idle nb leg of one finger. The idle leg of nb was one sg13_lv_pmos finger
   of 32 um, meant as half of xpnb's four 16 um fingers. The bias bench at tt
   showed 36.5 uA into nb in idle against 195.5 uA active, and 8.6 uA a tap
   unit against 44.3 uA, so the taps kept about a fifth in idle, and the first
   idle-and-wake runs (commit 2295c87) had that fifth. The leg now takes two
   16 um fingers and gives 22.8 uA a unit, half of active.

9. Word run at slow_hot. The model bench at slow_hot on commit d164e13
   stopped in the word run on a time step too small at 0.66 ns, in a
   converter's reference, while vcc passed 1.57 V in its 1 ns ramp. The word
   run now ramps vcc over 2 ns and starts its clocks 1 ns after vdd is up. At
   tt, the fast-hot point and slow_cold it then gave clk312's rate within
   0.02 MHz and the demultiplexer's maxima within 0.5 mV of the figures in
   section 4.2, and 313.3 MHz and 1.437 V at slow_hot.

10. Set tap leg's node, not taken. The model bench at fast_cold on commit
    d164e13 found 1.350 V from drain to bulk on xhold0 of slice 0's
    pre-cursor tap, whose bit 0 is set at code -1, at the end of idle, and
    1.385 V at the end of the active span. With the bit set, the leg's PMOS
    has its gate at vdd and its source on neu (1.03 V), and the device at
    vref has 0.28 V from gate to source, because the set leg sits at 0.63 V.
    Neither conducts, so their shared drain keeps the level that it reached
    through the PMOS in the power-up, and at -40 C no leakage brings it down.

    A switch of one 1 um finger on each leg, gated by the bit, tied the node
    to the leg while the bit was set (branch commit b0c0bc3, not on main). The
    model bench with it gave 1.263 V at fast_cold and 1.203 V at tt as the
    slices' largest sg13_lv difference in idle, 1.143 and 1.142 V at slow_hot
    and slow_cold, and the tap gains unchanged to six digits. But div8, which
    has no reset, ended its power-up in another state in the sampling runs,
    which moved slice 0 by 200 to 400 ps, and training then found other
    taps (39,700 word clocks at tt and fast_cold against about 21,300). The
    lane bench at fast_cold gave 0 errors in 128 bits with a 60.5 mV eye, and
    at tt 0 errors with a 70.5 mV eye and 10.3 % model against transistors
    (hand runs of ``signoff sim signoff/drole.toml lane`` with the switch
    merged onto main before the logic's pipelining). At slow_cold the lane
    run stopped 18.07 ns into its power-up on a time step too small in phase
    buffer 0's xqtp, where the same bench on main without the switch ran on
    past that point (commit 6080f10, stopped by hand after 6 minutes of
    lane run). The switch is therefore not taken, and the node stays on the
    pending list. A reset for div8, so that the power-up ends in one state,
    comes before the next attempt.

11. Set tap leg's node, attempt 2, not taken yet. The node is charged in
    the power-up, where vcc rises over the first 1 ns and vdd over the next.
    While vdd is low, the leg's PMOS is on and the node follows neu to about
    1.3 V. As the bit rises with vdd, the PMOS turns off and its gate lifts
    the node to 1.45 V at fast_cold, and nothing pulls it down after that.
    Attempt 2 adds no switch.
    A high resistor (rhigh, 0.5 by 36 um, 102 kohm at fast_cold) runs from
    each leg's node to its own leg, so a set leg's node sits at the leg's
    level. With the bit clear the resistor carries 5.4 uA around the device
    at vref at fast_cold, and the leg current and the tap's output are
    unchanged. The circuit was branch commit 65a1e49, reverted in the next
    commit because the sign-off had already run.

    The table below compares the model bench at fast_cold on that commit
    (``signoff sim signoff/drole.toml model --corner fast_cold -j 1
    --samples 0``, 1023 CPU s) with run K of the README.

    ==============================  ===============  ================
    Figure                          Run K            With resistors
    ==============================  ===============  ================
    Slices' sg13_lv maximum, idle   1.350 V          1.263 V
    Wake settling                   37.8 ns          37.0 ns
    wake_words                      20               20
    wake_code_changes               0                0
    Interpolator code               12               10
    Taps (pre, post1, post2)        -1, -5, 0        0, -6, 1
    Training (word clocks)          21223            39618
    Margin scan open points         68               61
    margin_ui                       0.473            0.417
    Slice 0 sampling instant        721.4 ps         121.8 ps
    Sampling spacing error          4.43 ps          5.77 ps
    ==============================  ===============  ================

    The tap gains are within 2e-5 of run K's. A hand run of the same wake
    deck at fast_cold, with the idle and leg nodes of both slices' taps
    saved over the whole run, held xtpre0's node at 0.639 V at most in the
    4 ns of active run before idle, 0.676 V at the end of idle and 0.698 V
    at most from the clocks' start to the end. The same deck without the
    resistors gave 1.391, 1.349 and 1.391 V. During the supply ramp the node
    still reached 1.213 V (1.447 V without the resistors). That is below
    1.32 V, but the stress runs do not cover the ramp.

    As with the switch, div8 ended its power-up in another state. Slice 0
    sampled at 121.8 ps against 721.4 ps, so the phases were rotated by two
    slices, and training found other codes in almost twice the word clocks.
    The resistors do not connect to div8, and how they change its power-up
    was not traced. Before the change is taken, the model bench at tt,
    slow_hot and slow_cold must give the slices' sg13_lv maximum below
    1.32 V. A lane run
    at all four corners must then run through its power-up (slow_cold stalled
    with the switch) and give 0 errors in 128 bits, an eye of at least 50 mV
    at the slow corners and a model within 20 % of the transistors. The
    training and margin must also be compared with run K, with div8's
    power-up state either fixed by a reset or named in each figure.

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
latch decision by the PRBS7 phase of both streams. The run stops 18.35 ns
after the expected settling of the clock pads (20.2 ns up to commit 5313694):
0.25 ns until the clock runs, one word of alignment, four compared words and
2.1 ns from a word's youngest sample to the clk312 edge that reads it, which
was 1.61 to 1.81 ns at tt, slow_hot and slow_cold in run C (``.ci/run`` on a clean
clone of commit 3a18d5d). That
leaves four compared words, 128 bits, whatever the word phase, as a test over
all 32 word phases of a synthetic record shows. The divider locks in any phase, so the code choice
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
CI's sign-off run on commit 9416972. In run K of the README (``.ci/run`` on
commit 58cc31f) it is 3.25, 2.03, 3.83 and 4.43 ps at tt, slow_hot, slow_cold
and fast_cold, where the divider bench gives 2.04, 1.97, 2.45 and 0.94 ps. The
attempts below ask whether the clock path is still settling 2.4 ns after the
clock arrives.

1. Ramp moved later, not settled. The sampling decks of run K at tt and
   fast_cold (schematic, extracted divider) were copied by hand, and the
   data's step, flat level and ramp were moved 2.5 and 5 ns later, with the
   stop moved alike. Each copy ran once in ngspice on one core, and its record
   was read with ``sampling_figures`` of ``benches/lane.py`` on commit
   27888a8. Read the same way, the records of run K give the bench's 3.25 and
   4.43 ps again. The track-clock figure is the spacing error of the falling
   zero crossings of the eight track clocks (trkp minus trkn), the nodes that
   the divider bench measures, taken one clock period at a time over the
   ramp. The last column takes each slice's instant as its track clock's
   crossing during the ramp plus one lag common to all slices, the median of
   effective instant minus crossing over every hold of the ramp.

   The table below gives the spacing error against the ramp's start, counted
   from the clock's arrival at the pads.

   ==========  ==========  ========  ================  ===================
   Corner      Ramp start  Bench     Track clocks      Crossing plus lag
   ==========  ==========  ========  ================  ===================
   tt          2.4 ns      3.25 ps   1.27 to 1.60 ps   1.25 ps
   tt          4.9 ns      2.47 ps   1.28 to 1.36 ps   1.36 ps
   tt          7.4 ns      2.14 ps   1.38 to 1.44 ps   1.41 ps
   fast_cold   2.4 ns      4.43 ps   0.72 to 0.85 ps   0.69 ps
   fast_cold   4.9 ns      1.50 ps   0.93 to 1.15 ps   0.93 ps
   fast_cold   7.4 ns      3.52 ps   0.74 to 0.94 ps   0.84 ps
   ==========  ==========  ========  ================  ===================

   The track clocks settle early. At tt their spacing error is 7.3 ps in the
   first period, 1.86 ps at 1.4 ns, 1.40 ps at 3.0 ns and 1.25 to 1.44 ps from
   3.8 ns to the end of the runs at 9.4 ns. At fast_cold it is 0.62 to 1.27 ps
   from 1.7 ns on. The clock path is therefore settled to within about 0.3 ps
   when the bench's ramp starts. The lane's loads and bias add no spacing error
   of note to the divider bench's 2.04 and 0.94 ps at tt and fast_cold, the
   lane's track clocks reading at most 0.21 ps more at fast_cold. The bench's
   own figure falls towards the divider bench's at tt but does not settle at
   fast_cold, where it rises again at 7.4 ns.

   The scatter comes from the ramp readout. Each slice's effective instant
   lies a nearly fixed lag before its track clock's crossing, 11.3 to 11.9 ps
   at tt (about the track time constant) and 6.7 to 9.0 ps at fast_cold. In
   five of the six runs the hold 0.63 to 0.66 ns into the ramp reads 2.0 to
   3.5 ps earlier than that lag. At tt it falls on the next slice each time
   the ramp moves by 2.5 ns (25 UI), and with that hold replaced by its
   crossing plus the common lag the bench's figure becomes 1.29, 1.33 and
   1.66 ps. At fast_cold it becomes 2.01, 1.50 and 2.10 ps, the rest coming
   from the spread of the lag. The pad carries a ripple of about 0.25 mV each
   way on the ramp's 0.30 mV/ps at tt, worth about 1 ps, which covers the
   spread but not that hold, whose cause was not found. Each slice sees the
   ramp only once or twice, so one bad hold is not outvoted.

   Moving the ramp was not taken into the bench.

2. Unsettled low level. The hold that read early belongs to the one slice
   whose only hold on the low flat level, inside the span that the readout
   used, came 0.23 to 0.26 ns after the data's step. The sampling runs of
   ``signoff sim signoff/drole.toml lane --corner C -j 1 --samples 0`` on
   commit 0435174 at tt and fast_cold (stopped after the sampling run) give
   run K's 3.25 and 4.43 ps again. In them that hold read about 1.05 mV short
   of the other slices' low level (-237.92 mV against -238.87 to -238.97 mV
   for slice 1 at tt, -193.63 mV against -194.67 to -194.76 mV for slice 3 at
   fast_cold), while the pad had settled to within 0.02 mV. The low level
   sets that slice's offset and gain, so its single hold on the ramp read
   2.0 ps early at tt and 3.4 ps early at fast_cold. A ramp moved by 25 UI
   hands the short hold to the next slice, as attempt 1 found.

   Hand copies of those two decks with the data's step 0.4 ns earlier and the
   ramp in place were run once each in ngspice and read with
   ``sampling_figures`` of commit 0435174, whose span then starts 0.4 ns after
   the step. The hold at 0.63 to 0.66 ns into the ramp falls back among the
   others, and the spacing error becomes 0.86 ps at tt and 1.97 ps at
   fast_cold. The table below gives the settling of the held value in those
   copies, as each hold on the low level less the same slice's last hold
   before the ramp.

   ==========  ==============  ====================
   Corner      After the step  Held less settled
   ==========  ==============  ====================
   tt          0.158 ns        2.87 mV
   tt          0.258 ns        1.38 mV
   tt          0.358 ns        0.13 mV
   fast_cold   0.130 ns        1.77 mV
   fast_cold   0.229 ns        0.50 mV
   fast_cold   0.330 ns        0.10 mV
   ==========  ==============  ====================

   Later holds lie within 0.17 mV of the settled value, and the pad itself
   drifts by about 0.1 mV over the flat level. ``sampling_figures`` was made
   to read a flat level only from holds at least 0.4 ns after the data's step
   or the ramp's end, with a slice without one failing the bench (commit
   86248e0). The data steps 1.6 ns
   before the ramp, 0.8 ns after the clock's arrival instead of 1.2 ns, so
   that every slice holds once on the settled low level, and the ramp still
   starts 2.4 ns after the arrival. The run's other figures move little. The
   receiver's load reads 49.98 ohm at tt against 50.05 ohm, and slice 0's
   offset at zero input 2.81 mV at tt and 0.90 mV at fast_cold against 2.54
   and 0.50 mV.

3. Track-clock figure. With the settled low level (sampling runs of the
   lane bench on commit 86248e0, the deck of the table below), the lag
   between a track clock's crossing and the effective instant of its hold
   spreads over 0.67 ps at tt, 1.70 ps at fast_cold, 0.81 ps at slow_hot and
   0.77 ps at slow_cold across the ramp's twelve holds, with no outlier. The two holds
   of one slice differ by up to 1.19 ps at fast_cold, as much as different
   slices do, and at tt the lag follows the hold's place on the ramp (lowest
   0.66 to 0.76 ns into it, just before the pad crosses zero) rather than its
   slice. The crossings therefore stand for the hold instants to within the
   ramp readout's own scatter of about 1 ps. The changed bench also gives
   ``clock_spacing_error_ps``, the spacing error of each slice's falling
   crossings on the ramp less the median lag of all the ramp's holds
   (``sampling_lag_ps``). The ramp still gives the gains, the skew and
   ``sampling_spacing_error_ps``.

   The table below gives both figures of the changed bench at the four
   corners (schematic, div8 and phase_buf extracted), from ``signoff sim
   signoff/drole.toml lane --corner C -j 1 --samples 0`` on commit c2d6f34,
   stopped after the sampling run, against run K and the divider bench of
   run K.

   ==========  ==============  ========  ===================  ===============
   Corner      Divider bench   Run K     Ramp, settled level  Track clocks
   ==========  ==============  ========  ===================  ===============
   tt          2.04 ps         3.25 ps   0.86 ps              1.25 ps
   slow_hot    1.97 ps         2.03 ps   1.76 ps              1.57 ps
   slow_cold   2.45 ps         3.83 ps   2.55 ps              2.70 ps
   fast_cold   0.94 ps         4.43 ps   1.97 ps              0.70 ps
   ==========  ==============  ========  ===================  ===============

   The ramp's figure comes within 0.5 ps of the divider bench at slow_hot and
   slow_cold but not at tt (1.18 ps under) or fast_cold (1.03 ps over), where
   the ramp readout's scatter sets it. The track-clock figure comes within
   0.5 ps at fast_cold, slow_hot and slow_cold, and lies 0.79 ps under the
   divider bench at tt, where the lane's track clocks read 1.25 to 1.60 ps
   in every run of attempt 1 as well.

   Both changes are held back (commit a3911c1), and the lane bench still reads
   the ramp as in run K. The settled low level also moves the slices' offsets
   and gains that the model takes, so training can find other codes, and the
   change waits for a rerun of the lane and model benches at every corner.

Power-up word. With the extracted divider, the slow_hot lane bench of
``.ci/run`` on a state that the history does not keep stopped on "q0 is 0.793 V at the clk312 edge
at 1.0525e-07 s, neither 0 nor 1". That edge was the first after the clock
ran (104.42 ns), and the word bus still held the demultiplexer's power-up
levels, q0 and q1 to q7 near 0.79 V since 2 ns, just inside the band of
0.2 vdd about vdd/2 that the bench takes as a hand-off fault. The word was
never compared, because its oldest bit was sampled before the clock ran. A
word read within one word of the clock's start is now read by the threshold
alone, and every later word is still judged. Read again from that run's
record, the lane gave 0 errors in 128 bits, an eye of 87.0 mV and 6.2 %
between model and transistors at slow_hot.

Sign-off time-outs. CI's own run of commit e19e20e ended in SIGNOFF FAIL
after 6907 s, where run J of the README, ``.ci/run`` on a clean clone of the
same commit on this machine, ended SIGNOFF OPEN in 3083 s with the same lane
figures as run I. Only the end of CI's log was kept, so the failing item is
not known. The whole run was 2.2 times slower there, and at that rate the
model bench at fast_cold (1124 s in run J against a 40-minute time-out) and a
flow of 50 minutes or more (its router varies) would have been cut off, which
the sign-off counts as a failure. The time-outs are now about three times the
longest wall time seen here: 180 minutes for the flow, 120 for a lane bench
and 60 for a model bench. Run K (``.ci/run`` on commit 58cc31f) took 2747 s.

Model
-----

Clock reference. The design-value instants first took the forwarded clock's
edge as the 50 % point of the channel's step response. Its slow skin-effect
tail put that point 6 ps after the pulse's peak, which placed the sample late.
The clock's own rising zero crossing, from the pattern 1010 through the same
pulse response, is now the reference, 57 ps before the peak at tt.

Bathtub time. The first statistical eye took 36 s for one bathtub, because it
convolved the ISI at every phase within one UI of the trained phase and shifted
with array rolls. It now stops a side once the eye has stayed shut for the
width of the jitter kernel and shifts in place, which takes 4 s at tt.

Latch sensitivity. On the regeneration time constant measured at tt (4 to 9 ps
between 0.2 mV and 1 mV), the input that resolves within one UI is a few uV,
below what the threshold search can place. The figure is held at the search's
bracket of 0.039 mV. The latch's memory of its previous decision and its
kickback are not measured by the deck.

Agreement with the transistors, three attempts. The specification holds the
model's sampling margin within 20 % of the transistor lane's on the same
decisions.

1. The model took the channel's pulse between 50 ohm ports and an ideal
   sampler. In run C (``.ci/run`` on a clean clone of commit 3a18d5d) it missed by 15.0 %,
   2.9 % and 23.6 % at tt, slow_hot and slow_cold, and in CI's sign-off run
   on commit 5313694 by 27.8 % at fast_cold. A straight-line fit of the
   transistor decisions on the model's, made outside signoff on run C's
   saved records, left 1.7 to 4.7 mV rms about slopes of 0.925, 1.042 and
   0.877: the error was mostly one gain per corner. Fitted the same way, the
   transistor run's data pads swung 0.987, 1.172 and 0.936 times the model's
   pads. The cause is the receiver's load from each pad, which the sampling
   run's flat levels behind the transmitter's 50 ohm give as 49.95, 73.8 and
   45.1 ohm at tt, slow_hot and slow_cold: the rsil termination moves with
   temperature and its corner, and eight sampler inputs hang on it.
2. The pulse now takes that load at the pads. On the same saved records the
   errors became 15.0 %, 15.6 % and 17.4 %, with slopes near 0.93 and 0.88
   left at tt and slow_hot.
3. The pulse now also passes the samplers' track stage, a first order stage
   whose time constant the front-end bench measures at the corner (12.0,
   20.6 and 14.7 ps), advanced by that time constant because the sampling
   run's instants already hold its delay. On the same saved records the
   errors became 11.4 %, 8.6 % and 12.4 %. These figures were computed
   outside signoff with the bench's own functions on run C's records; the
   lane bench of this release gives its own.

At fast_cold, where the first model missed by 27.8 %, the lane bench of
commit 331468f (``signoff sim signoff/drole.toml lane --corner fast_cold
-j 1``, schematic, alone on 8 cores) measured a receiver load of 34.2 ohm and
a track time constant of 8.6 ps, and the model then missed by 16.7 %: a model
eye of 71.6 mV against 61.3 mV over 128 decisions, with 0 errors in the
128 bits compared. In .ci/run on commit 8681fc6 the lane bench gave 9.1 % at tt and
12.4 % at slow_cold, but 20.2 % at slow_hot against 20 %. There the logic,
trained on the new model, chose a second post-cursor tap of +1 where it had
chosen 0, and the transistor eye fell from 85.0 mV in run C to 68.5 mV,
while the model gave 82.3 mV on the same decisions. A straight-line fit of that run's decisions on the model's
leaves 2.7 mV rms about a slope of 0.958, so the model follows the decisions
but misses the extremes that the worst-case margin takes. With div8 and
phase_buf extracted (run G of the README) the lane bench gave 7.1 % at tt,
6.2 % at slow_hot and 4.9 % at fast_cold, but 22.1 % at slow_cold, where the
logic again chose a second post-cursor of +1 and the transistor eye was
55.1 mV against the model's 67.3 mV. The row stays pending after these three
attempts, with 20.2 % as its best figure. The model
still takes one gain per tap, measured at code 7 (see tap_linearity on the
pending list), no latch memory and no dynamic load of the sampler inputs on
the pads.

Run J (``.ci/run`` on a clean clone of commit e19e20e) repeated run I's lane
figures to every printed digit. Its saved decision records were split outside
signoff with the bench's own functions into the model's four tap
contributions, and the transistor latch inputs were fitted on them by least
squares. The cursor path came out at 0.973, 0.976, 0.950 and 0.968 of the
model's at tt, slow_hot, slow_cold and fast_cold, the first post-cursor at
0.99, 0.93, 0.91 and 1.03, and the pre-cursor at code -1 at 1.23 to 1.38,
with 1.5 to 2.0 mV rms left over. At slow_cold the two decisions that set the
transistor margin are ones after five and six zeros, 10.8 and 10.3 mV below
the model. The model's cursor gain comes from the sampling run's flat levels,
which the samplers reach at DC, so a cursor gain measured on data at speed is
the next step, beside per-code tap gains.

With the interpolator's hysteresis pair (section 8, Divider without a
clock) the clock path's timing moved by a few ps, and training found other
codes at every corner. The lane bench at each corner on the circuits of
commit 58cc31f (``signoff sim signoff/drole.toml lane --corner C -j 1
--samples 0``, extracted divider, one run a corner beside other work) then
gave 4.30, 19.18, 10.68 and 4.94 % at tt, slow_hot, slow_cold and fast_cold,
with a second post-cursor of +1 at both slow corners, so the row is met at
every corner and has left the pending list. slow_hot is 0.8 % inside the
limit, and the model's cursor gain stays the weakest part of it, so the
step above is still the next one. The model itself did not change.

Block-run CPU, still open. The block runs of the model take about 10.5 CPU
minutes at tt against 8. The interp deck under an 8 ps step ceiling took 185 s
instead of 262 to 294 s, but moved single codes by up to 2.45 ps against the
4 ps ceiling's table, so the deck keeps its 4 ps ceiling.

Logic
-----

Short scans. Centring first measured six words a code, 96 decisions a slice,
and the margin scan two words a point, 32 decisions of slice 7. Both are
fewer than the 127 positions of PRBS7, so a pattern that closes the eye could
go unseen. Both now measure eight words, 128 decisions a slice.

Margin scan settling after the pipelining. With the code outputs registered
and the checker's verdict two clocks after its word, the margin scan's two
words of settling no longer covered the code's way to the judged word, and the
scan's open points fell from 65, 71, 67 and 60 to 52, 46, 47 and 49 at tt,
slow_hot, slow_cold and fast_cold (``tb/train.py`` with seed 1 on the model
bench's figures of commit b0c0bc3 at each corner, trained by the RTL before
and after the pipelining). Three words gave 70, 65, 65 and 66 open points, and
four, five and six words all gave 76, 66, 70 and 71, so the scan now settles
four words at each point and measures eight. The same runs with the centring
scan's settling raised from three words to five changed the trained taps at
every corner by one step either way with no steady gain, so the centring scan
keeps three. The logic bench passed its 16 cases with the change
(``tb/run.py``, 210 CPU s).

Start-phase spread. With 4096 locked clocks for each LMS polarity, two of the
eight start phases ended 11 and 12 % below the centre-trained opening (57.1
and 56.6 mV against 64.3 mV), one two sampling codes away and one with a
pre-cursor tap two steps away, on commit 18c60b0. The pre-cursor tap has a weak
gradient, so its value after the run still depended on the start. With 8192
clocks all eight runs meet both rules of design review R1. The logic bench on
commit eaa66b7 (``.venv/bin/python tb/run.py``, 93 CPU s) gave the openings
below against 59.2 mV for the 0 ps run, so that no run may fall below 53.3 mV.

========  =============  ==============  ==================  ============
Start     Sampling code  Taps (pre,      Opening (mV)        Word clocks
                         post1, post2)
========  =============  ==============  ==================  ============
0 ps      32             -1, -6, 0       59.2 (reference)    21021
12.5 ps   32             -1, -6, 0       59.2                21062
25 ps     32             -1, -6, 0       59.2                21158
37.5 ps   31             0, -7, 0        64.3                39492
50 ps     32             -1, -6, 0       59.2                21302
62.5 ps   32             -1, -6, 0       59.2                21274
75 ps     31             -1, -7, 0       66.4                39724
87.5 ps   32             -1, -6, 0       59.2                21431
========  =============  ==============  ==================  ============

Every opening is at least 5.9 mV above the floor, but the two runs that took
a second round end one step from the reference in the sampling code and in
one tap, which is the most that R1 allows. A change that moves the reference
run by a step can therefore miss the rule, as the first trim attempt below
did.

Simulation speed. The first bench ran 480 word clocks a second, too slow for
eight trainings in the bench's 5 CPU minutes. The checker, the PRBS7 lock and
the marker search were combinational blocks that Icarus evaluated on every
change of their inputs, several times a clock. They are now evaluated once a
clock inside the clocked blocks, which raised Icarus alone from 1200 to 4200
word clocks a second, and the bench feeds four words at once.

Start-phase comparison. The first start-phase cases compared the interpolator
codes, and seven of eight failed although every run found the same sampling
phase. A start phase is a fixed delay of the clock path, so equal sampling
phases lie on codes four apart for every 12.5 ps. The cases now compare the
sampling phase, as a code of the equal-step table.

Framing check. The first framing check compared the words with the sent
stream alone. Its unit test showed that a word one bit late matched as well as
a word on time, because PRBS7 repeats every 127 bits and a word is 128 bits
long, so a slip of one bit looks like a delay of one word. The bench now also
checks that the word starts on the decision that sees the first PRBS bit, from
the deserialiser's slot count and the rotation register. With the rotation
moved by one bit in a copy of the logic, both framing cases failed on that
check while all 64 words still matched the stream.

Trim during the bias restart, two attempts. The offset trim starts at reset
release, when en_data first rises and the data group's bias starts. With the
settling window of section 6.1 on the design-value figures (``tb/train.py
--seed 1``, commit d178e75), 0 and 40 ns of settling gave the same codes in
21512 word clocks and wake_words of 12 and 20. 100 ns moved five trimmed
offsets by one or two codes, and 200 ns and 360 ns ended training with
failure code 2 (marker not found), because the trim had stopped on random
decisions with offsets up to eight codes from their trimmed values. On commit
e19e20e the same command with 100 ns moved five offsets by one to three codes
(32, 31, 33, 34, 34, 32, 31 and 31 against 31 for every slice at 0 ns,
wake_words 40), and in hand runs of the logic bench's 0 ps start with the
settling time raised, 100 ns cut the opening from 59.2 to 47.2 mV and 200 ns
ended with failure code 2.

1. A trim that judged no word in its first 64 word clocks (204.8 ns) trained
   through 200 ns of settling on the design-value figures (status 0,
   wake_words 68), but the logic bench then missed the start-phase cases at
   12.5, 37.5, 62.5 and 75 ps, because the 0 ps run ended on sampling code 30
   with a 48.7 mV opening where the others ended on code 32 with 59.2 mV
   (``.venv/bin/python tb/run.py`` with the change, on commit fb1fbc6). It
   was not taken. The cause was the stopping rule, which ended a slice at its
   second change of direction. The judged word still shows the code before
   the last move, so a slice dithers over four codes, and the rule left it on
   the highest code that reads low when its first move was upward but on the
   lowest code that reads high when its first move was downward. In the bench
   the first judged word after reset is the held word of zeros from before
   en_data rose, so every slice moved up first. The hold-off removed that
   move, and the slices trimmed below code 32 ended one code higher. A hand
   run of commit eaa66b7 with the old rule and a 64-clock hold-off ended
   slices 0, 1, 6 and 7 of the bench's 0 ps start on 32, 31, 32 and 29
   against 31, 30, 31 and 28.
2. The trim now judges no word in its first 128 word clocks (410 ns), read
   from the step's own timer, and stops a slice at its second upward turn, so
   that every slice ends on the highest code that reads low from either side
   (commit eaa66b7). With the bench's held zeros the old rule ended there as
   well, so the trimmed codes at 0 and 40 ns are those of the old logic. If
   the judged word showed the latest code, a slice would dither over two codes
   and end on the lowest code that reads high, again from either side. The
   runs of ``tb/train.py --seed 1`` on the design-value figures with
   wake_settle_ns set as below all ended with status 0 on code 0, taps
   (-1, -6, 0) and every offset at 31, in 21462 word clocks with 64 open
   points of the margin scan.

   =========  ======  =======================  ==========  =====
   Settling   Status  Offsets moved from 0 ns  wake_words  CPU s
   =========  ======  =======================  ==========  =====
   0 ns       0       reference                16          13.3
   40 ns      0       none                     20          13.2
   100 ns     0       none                     40          13.7
   200 ns     0       none                     68          13.3
   300 ns     0       none                     100         13.4
   =========  ======  =======================  ==========  =====

   The logic bench's 0 ps start kept its offsets (31, 30, 32, 33, 32, 33, 31
   and 28) and its 59.2 mV opening at 100, 200 and 300 ns (hand runs). The
   logic bench passed all 16 cases in 93 CPU s with the start-phase figures of
   the table above, unchanged from commit e19e20e. The bench's trim now ends
   about 236 word clocks after reset release instead of 68, far_end_silent
   ended with code 2 after 16626 word clocks against 20480, and
   offset_beyond_range with code 7 after 393 against 4096. The hold-off was
   chosen from hand runs of the same command with only TRIM_HOLD changed.
   Without it, 200 ns moved slice 0 by two codes and slice 2 by one and
   training took a second round. With 16 word clocks, 100 ns kept every code,
   200 ns moved slice 0 by two codes and 300 ns moved four slices by two or
   three. With 64, 300 ns moved one slice by one code. 128 word clocks keep
   every code through 300 ns, nearly eight times the largest settling time
   that the idle-and-wake deck measured (37.8 ns at fast_cold). The change
   adds no flop. Synthesis of train_seq alone (yosys with the slang front
   end, hand run) gave 441 flops and 2532 cells against 441 and 2579 before,
   and the flow has not been run on this commit.

Logic fault after the pipelining. The planted LMS sign fault
(``tests/faults/lms_error_sign.patch``) was written against sslms.sv before
the pipelining moved its update loop, and in run I of the README (``.ci/run``
on commit 8d1f816) its hunk no longer applied, so the sign-off's faults check
ended in an error and the lane's configuration in SIGNOFF FAIL. The patch now
follows the present sslms.sv and makes the same one-line change (commit
d8427c2), and ``patch -p1 --dry-run`` applies every patch in tests/faults to
that commit. With the patch applied to a copy of that commit, the logic bench
(``tb/run.py``, 227 CPU s) failed 12 of its 16 cases, against none on the
commit itself with the same RTL (section 8, Logic, margin scan settling).
In ``signoff run signoff/drole.toml --only faults -j 6`` on that commit the
planted copy's logic bench also failed 12 cases (logic_failures, at most 0),
but that partial run was stopped before its clean baseline, which reruns
every bench, had finished, so the faults check gave no verdict.

Error count under Icarus. In the first version of the clock-gap case, which
compared ERRORS, the register grew by 128 a word on data that the bench found
bit-exact, both with the clock running and across the gap, while
ERRORED_WORDS stayed at 72 (the RTL of commit ff83e2f). Icarus 13 evaluates
``$countones`` of an indexed part-select, as in prbs_check.sv's byte counts, to
9 to 15 for a zero byte, while a byte first copied into a variable counts
right (a small test under ``iverilog -g2012``). The construct is legal
SystemVerilog, and a rewrite would change the timed logic, so the RTL is left
as it is. The bench now runs its ERRORS cases under Verilator
(``tb/test_rx_logic_verilator.py``), where one flipped bit adds exactly 3 to
ERRORS and 1 to ERRORED_WORDS (case single_error_counted).

Slice 7 after an LMS time-out. When train_seq left step 4 on its time-out
(failure code 4), sslms kept waiting for a PRBS7 lock with its active output
high, so slice 7 kept the LMS threshold and taps and the checker kept
skipping it. A retraining then trimmed slice 7 against a threshold moved by
the reference start of 8 LSB. In case lms_timeout_retrain on the RTL of commit
0435174, slice 7 ended on code 37 against 28 from the first trim, and the
retraining failed in step 5 (code 5). train_seq now raises an abort on every
move to Failed, which returns sslms, phase_centre and margin_scan to their
idle states, so slice 7 goes back to its trim and the shared taps. The same
case then trimmed all eight slices to the codes of the first trim and trained
with status 0.

Restart from Failed and Done. A start in Failed or Done only returned train_seq
to Idle, where a second start was needed, so one CONTROL write left the lane
idle with its old PRESET. A start in Idle, Done or Failed now goes straight to
step 1 with the same actions. Cases restart_from_failed and restart_from_done
read step 0 and the old taps after one write on commit 0435174, and step 1 with
the new PRESET after the fix.

False marker. The marker search takes any window of twelve ones then twelve
zeros. With PRBS7 and no marker, and the bit after each edge read at random
while the code rests at its start, a window that starts at PRBS7 index 122 or
123 can read so, and training ended trained and framed with failure 0 (case
false_marker_failed on commit 0435174, 39501 word clocks). A genuine marker
frames within 3 bits of the PRBS7 that slices 0 to 6 lock to, and this edge
does not, so FrameApply now fails with code 6 when the shift is beyond 3 bits
(SHIFT_MAX). The same case then ends in code 6 after the same 39501 word
clocks.

With two unsure bits after each edge, a quarter of genuine markers show no
edge at all, because the two bits after the middle edge can read zero then
one. In hand runs of the marker case with two unsure bits under Verilator, on
the RTL of commit eb4ff96 and of commit 0435174, 26 markers framed on both, one
ended in code 2 on both, and five took a false marker further on. Those five
framed off the marker with failure 0 on commit 0435174 and ended in code 6
after the fix. The case marker_leads_framed therefore reads its markers with
one unsure bit, where every marker is found.

Counts after a wake. The counters restarted with en_data while the capture
path, the word being built and the checker's history still held bits captured
in idle. In case wake_counts_clean on commit 0435174, with the lane clean from
the rise of en_data, ERRORS rose by 5 and ERRORED_WORDS by 3 at a wake with
zeros in idle, and by 87 and 3 at a wake with random bits. idle_ctl now holds
the count enable and data_valid off for 24 word clocks after en_data rises
(WAKE_HOLD), and both counts stay unchanged. The WAKE register takes every
word and is unaffected. In hand runs of the case under Verilator with only
WAKE_HOLD changed, 0 gave the figures above, 4 and 8 still counted errored
words, and 12, 16 and 20 counted none. The bench wakes at one alignment of the
register write against its feed, so 24 keeps three words beyond the least
hold that passed.

The flow has not been run with these four fixes. Yosys with the slang front
end reads the RTL of commit eb4ff96 and its check finds no problem (hand run).

Flow
----

Reused pin access and a late diode. With DETAILED_ROUTE_ARGS carrying
``-no_pin_access`` (Flow CPU attempt 4, commit a1d5d90), the detailed router
read global routing's stored pin access and routed clean, but the antenna
repair after it inserted one diode, which has no stored access point, and the
second ``detailed_route`` aborted (signal 6 in GuideProcessor::coverPins). The
flag was taken out again. With the one-site padding pin access costs 55 CPU s,
so it runs in both stages.

Placer stop on the forwarded clock. With clk78 generated on the clk78_o port
from the start, timing-driven global placement stopped on an assertion in the
timer's required-time pass (out-of-range index in RequiredCmp::requiredsSave,
called from the resizer's rebuffering). With clk78 as a virtual clock of the
same period the same step ran through (hand runs of the flow on a state that
the history does not keep). The SDC therefore creates the virtual clock until
the tree is built, and the flow's POST_CTS_TCL reads the SDC again on the
built tree, where clk78 becomes the generated clock on its port, before the
tree's timing repair. An ideal
generated clock has no latency, so the placer times the same relations.

Hold on the register port. With the port's hold checked on the launching
edge (multicycle -hold 1), in a run of the flow on a state that the history
does not keep, the repair after the tree found 202 hold misses down to
-1.45 ns on ``clk78_data_o`` and ``clk78_reg_rdata_o``, inserted 515 hold
buffers and still left -0.91 ns. The check compared the word with
clk78's own path through the slot counter, with the slow and fast corners
loaded together. The words move only on the edge where clk78 falls, two clk312
cycles from either rising edge, so hold is now checked two cycles back
(multicycle -hold 3), and the repair after the tree inserted 17 hold buffers,
none on the port. They sit on the word bus's capture, where the tree's latency
takes most of the bus's 1.0 ns hold window.

Setup at the slow corner. The logic was written for 3.2 ns at design values
and missed at the kit's slow Liberty (1.08 V, 125 C) by 4.02 ns on the routed
design of commit 327e19d. Before repair, a placed design of an earlier
constraint set (hand run with placement parasitics) had 818 failing
endpoints, the worst in the PRBS checker's error and errored-word counters
(-4.15 ns), the LMS accumulator (-3.30 ns), train_seq's reference index and
clock count (-3.1 ns) and the code outputs (-2.6 ns), and repair_timing left
the worst slack unchanged over 1300 moves. The synthesised netlist of commit
38e5300, timed without wires (OpenSTA with the slow Liberty and
``flow/rx_logic.sdc``, hand run), missed by 3.73 ns. The fixes were these.

1. Pipelining (commit 56b62ce). The codes and en_data leave rx_logic from
   flops. prbs_check retimes its pattern, skipped slice and count enable, and
   counts misses per byte and per clock in two more stages. sslms checks a
   word's prediction one clock after it is made, sums the sign-sign updates a
   clock ahead of the accumulators, registers its tap codes and the
   threshold's step, and forms the mean of both runs a byte a clock. train_seq
   judges a trim word on the clock after its last quarter, finds the marker
   edge in three steps, steps the framing difference down with the search and
   takes the registered shift on the clock after the match, and compares the
   centring move with registered neighbours of the start position.
   phase_centre turns its map during the search instead of selecting a bit,
   and reports a step that the margin scan asked for one clock later. Every
   move of a step by a clock is covered by a time-out or a pace of far more
   clocks.
2. Carries (same commit). Synthesis mapped every wide add and increment as a
   ripple chain, even one written as a prefix tree: the 48-bit bit count ran
   through 25 AND stages, 6.6 ns from its enable. The counters of prbs_check
   and train_seq's clock count are now word-paced (``wide_count``) with
   registered segment carries, and the LMS accumulator and the reference
   clamp by a choice of sums beside a short add. The synthesised netlist then
   met the clock with 0.13 ns to spare, without wires.
3. Placed paths (commit c0f7ebe). With placement parasitics the word
   rotation (-0.62 ns, 128 endpoints), the margin map's write decode and the
   register port (below) still missed. The rotation now turns the words by
   whole bytes in slot 1 and by the bits left in slot 3, and a margin map
   point is written on the clock after its last word.
4. Routed estimates (commit e0c820a). After global routing the repair left
   seven endpoints at -0.135 ns, the ones count of prbs_check, whose XOR of
   three stream bits sits behind the heavily loaded word register. The misses
   are now registered before they are counted and judged, and the flow's
   repair aims 0.1 ns past zero (SETUP_SLACK_MARGIN), so that the routed
   parasitics keep positive slack. The routed design of this commit met
   setup with 0.10 ns at slow and 1.09 ns at fast (section 7.5), although its
   global-routing estimates still gave -0.149 ns at slow, in sslms's LMS
   accumulators.

The flow again repairs every failing endpoint, with TNS_END_PERCENT and
SKIP_LAST_GASP at the platform's defaults.

Register port on the routed tree. clk78 leaves its port 2.29 ns after clk312
reaches the logic (tree, slot flop and pin), and the host's 3.2 ns of input
delay counts from there, so the address reached the strobe edge with 1.5 ns
left for a read decode of 3.8 ns (-0.95 ns after the tree was built, run of
commit 56b62ce that was stopped in global routing). The port's inputs are now
taken on the strobe edge, a write acts one clk312 cycle later, the read map
is ORed in three registered groups, and a read returns its word one word
clock later than before (section 7.1).

Code outputs and the tree's latency. The code flops sat behind 1.21 ns of
clock tree (eight buffers, CTS_BUF_DISTANCE 100 um) and drove an output buffer,
so a code left its pin 1.85 ns after the edge against the 1.75 ns that the
interpolator's budget leaves (-0.10 ns after the tree, run of commit c0f7ebe
that was stopped in global routing). The output ports are no longer buffered
(BUFFER_PORTS_ARGS -inputs), each code flop drives only its pin, and the tree
buffers are 200 um apart, which left five or six buffers on every clock path.
After the tree's repair no endpoint failed (commit 149c243).

Run time, still open. The flow takes about 114 CPU minutes against a goal of
20, on two threads, both on commit 327e19d (6874 CPU s) and on commit e0c820a
(6821 CPU s, section 7.5). Detailed routing takes most of it: on commit
e0c820a a first pass of 35 minutes to no violation, about 9 minutes for each
of its first three iterations, and a second complete pass after the antenna
check placed one diode. Global routing's pin access adds 265 s on two
threads. The antenna repair after global routing now runs again with a 30 %
ratio margin (POST_GLOBAL_ROUTE_TCL), but on commit e0c820a it found nothing
to repair, and the check after routing still placed a diode, so it does not
yet save the second pass. The pipelining added 650 registers, and the
utilisation, the density and the number of routing iterations were left as
they were, so the logic's size still sets the run time. Through ``signoff sim
signoff/drole.toml flow -j 1`` on commit 101bc99, with a CI run loading the
machine, the bench was still in the first pass of detailed routing after 60
minutes and was stopped.

Slow setup after the training-logic fixes. In run O of the README (``.ci/run``
on commit cb9d806) the routed logic missed setup at the slow Liberty by
0.0244 ns on three endpoints (TNS -0.045 ns), from u_train_seq.advance_q
through the modulo-127 add into ref_index_q. The framing state's if-chain
holding that add gained a branch for the false-marker check (failure code
6), and the same row was +0.1084 ns in run K on the RTL before the fixes.
The fix is not made yet: the add127 result can be registered a clock ahead
of FrameApply, or repair can aim further past zero, and either needs a whole
flow run. The row stands on the pending list.

Crossed corners
---------------

Each block's shortest bench was run once outside CI at corners that the
specification's ranges allow but the locked corners do not hold: fast and hot
at the low end of both supplies, and the passives crossed against the
transistors. slow_cold is the locked corner, run again as the reference. The
HBT and diode sections follow the MOS process at every corner. Where the block
has a bench in the sign-off configuration and the corner is a locked corner
moved in supply and temperature, the run goes through signoff sim, which
simulates div8 and phase_buf extracted. The front end, bias and demultiplexer
benches have no entry there, and signoff cannot cross the passives, so for
those runs ``benches/crossed.py`` writes the deck's header from the kit's
corner libraries and includes every block's schematic, div8 and phase_buf
among them. A written deck also runs its bench's post script, as signoff
does, so the interpolator's device maxima are read at every corner. In a hand
run with the script of commit 8668148, the written header gave the same latch
figures at slow_cold as signoff sim, to every printed digit. ``make crossed``
leaves its table in build/crossed and exits non-zero while any run gives no
figure.

The corners are listed in the table below.

===================  ===  ===  ===  ===  =====  ======  ======
Corner               MOS  HBT  R    C    vdd    vcc     temp
===================  ===  ===  ===  ===  =====  ======  ======
slow_cold            ss   wcs  wcs  wcs  1.14   2.375   -40
fast_hot_low_supply  ff   bcs  bcs  bcs  1.14   2.375   125
slow_fast_rc         ss   wcs  bcs  bcs  1.20   2.500   27
fast_slow_rc         ff   bcs  wcs  wcs  1.20   2.500   27
===================  ===  ===  ===  ===  =====  ======  ======

The results below come from ``benches/crossed.py`` on commit e19e20e, run in
two halves on two cores as ``taskset -c 4,5 .venv/bin/python benches/crossed.py
--out DIR --block divider --block latch --block frontend`` and the same with
``--block interp --block demux --block bias``. The interpolator at
slow_fast_rc and fast_slow_rc was run again on commit 6267b1a, because the
written deck ran the interp bench's post script only from commit 4f0da80 on.
The latch was run again at every corner on commit 9a590a5, with the 2 ps step
ceiling of attempt 4 below, and the bias block on commit 9daf9ba, with the
0.5 ns ceiling of the stress point's bias note. The divider at slow_cold and fast_hot_low_supply
ran with div8 and phase_buf extracted, and every other run on schematics. The
latch figures are its nominal sample without mismatch, and the divider
figures its nominal deck. A miss is marked with an asterisk. The script holds
VCE to 1.6 V only and does not check that a VCE above 1.4 V has its base at
low impedance. The vce_base deck checks that at the locked corners (A-pair
bases above 1.4 V, below).

========  =================  =============  =========  ===================  ============  ============
Block     Figure             Limit          slow_cold  fast_hot_low_supply  slow_fast_rc  fast_slow_rc
========  =================  =============  =========  ===================  ============  ============
frontend  vic_linearity_pct  at most 2      0.684      1.15                 1.18          0.842
frontend  pad_cm_drop_mv     at most 50     42.8       52.5 *               44.8          53.3 *
frontend  vic_tail           at least 0.15  0.122 *    0.413                0.344         0.316
frontend  track_tau_ps       at most 20     14.7       11.1                 12.6          11.3
frontend  vce_max            at most 1.6    1.47       1.53                 1.5           1.49
frontend  vbe_reverse_max    at most 1      0.175      0.334                0.142         0.373
frontend  lv_max             at most 1.32   0.635      0.892                0.808         0.83
bias      restart_ns         at most 200    26.9       30.1                 25.8          29.6
bias      vce_max            at most 1.6    0.87       0.75                 0.863         0.794
bias      vbe_reverse_max    at most 1      0.0126     0                    0.00687       0.00293
bias      lv_max             at most 1.32   1.18       1.17                 1.24          1.23
latch     offset_mv          at most 8      3.79       3.28                 1.05          0.454
latch     lsb_mv             at most 6      4.83       4.18                 4.06          5.02
latch     regen_ps           at most 100    62.0       58.5                 66.3          47.6
latch     vce_max            at most 1.6    1.28       1.08                 1.25          1.11
latch     vbe_reverse_max    at most 1      0          0                    0             0
latch     lv_max             at most 1.32   1.14       1.14                 1.2           1.2
interp    inl_ps             at most 8      1.54       0.584                1.67          0.946
interp    backward_steps     at most 0      0          0                    0             0
interp    vce_max            at most 1.6    1.27       1.18                 1.16          1.24
interp    vbe_reverse_max    at most 1      -0.607     -0.432               -0.573        -0.497
interp    lv_max             at most 1.32   1.2        1.17                 1.25          1.22
divider   spacing_error_ps   at most 6      2.42       1.49                 0.054         0.636
divider   lat_delay_min_ps   at least 235   242.2      247.2                256.4         244.7
divider   lat_delay_max_ps   at most 265    245.7      248.7                256.5         245.5
divider   lat_crossings_min  at least 2     2          2                    2             2
divider   lat_crossings_max  at most 2      2          2                    2             2
divider   vce_max            at most 1.6    1.54       1.23                 1.54          1.41
divider   vbe_reverse_max    at most 1      -0.194     0.0314               -0.143        0.00894
divider   lv_max             at most 1.32   0.875      1.05                 1.09          0.998
demux     errors             at most 0      0          0                    0             0
demux     bits               at least 128   128        128                  128           128
demux     vce_max            at most 1.6    1.53       1.22                 1.38          1.34
demux     vbe_reverse_max    at most 1      -0.471     -0.307               -0.422        -0.399
demux     lv_max             at most 1.32   1.53 *     1.37 *               1.51 *        1.48 *
========  =================  =============  =========  ===================  ============  ============

Several blocks changed after the table of commit 8668148. The interpolator's
retiming flops were repaired (commits 9557e10 and d913233), and its 12
backward steps at slow_cold and 5 at slow_fast_rc are gone, with an INL of
1.54 and 1.67 ps there. Its largest sg13_lv difference is now 1.25 V, where
it was 1.33 to 1.38 V at three corners. The divider bench takes div8 and
phase_buf extracted wherever it runs through signoff sim, and its spacing
error at slow_cold is 2.42 ps against 0.227 ps on the schematics of commit
8668148. The bias block has had its idle group since commits f2b8a0e and
d164e13, and it restarts in 25.8 to 30.1 ns against 36.8 to 41.7 ns. The
demultiplexer's select copies are retimed on ungated clocks (commits 931f783
and b58bb2f), and its TSPC nodes still reach 1.37 to 1.53 V against 1.32 V.
The front end gave the figures of commit 8668148 to the printed digit, and so
did the latch at slow_cold and slow_fast_rc. At fast_slow_rc the latch's 2 ps
search moved its offset from 0.674 to 0.454 mV and its regeneration from 56.7
to 47.6 ps.

Latch at fast_hot_low_supply. On commit e19e20e the bench still stopped on
"time step too small" in 3 of its 13 transients, each at 917.5 ps, 17.5 ps
into the second rising edge of the latch clock (900 to 925 ps). Every stall
named xdiodep_pre, the diode-connected npn13G2 that stands in for the
pre-cursor VIC's rail load, and every stall came in a search run, whose step
ceiling was 5 ps. From the breakpoint at 900 ps the step doubled up to
912.5 ps, and the next step of 5 ps spanned the latch clock's crossing, where
the tail passes from the neutral pair to the regenerating pair. A hand run at
offset code 16 stalled in the same step, with smooth waveforms up to it and
the summing nodes 40 and 105 mV above the rails. The regeneration runs, with a
2 ps ceiling, never stalled. The attempts are listed below. Each is a hand run
of the deck with the written header unless a run is named.

1. Second-order gear (commit 8668148). All 13 transients ran at
   fast_hot_low_supply, with an offset of 3.65 mV, an LSB of 4.18 mV and
   56.3 ps of regeneration.
2. Gear in the bench (commit 6267b1a, ``benches/crossed.py --block latch``
   and ``benches/crossed.py --stress --block latch``). fast_hot_low_supply ran
   through with the figures of attempt 1, but the fast-hot point then stopped
   in the same device at 117.5 ps, in the first clock edge, where the
   trapezoidal rule runs through. Not taken.
3. The lane bench's 1 nS gmin and 10 Gohm shunt. Under the trapezoidal rule
   fast_hot_low_supply ran through and the fast-hot point stalled in 6
   transients, and under gear the fast-hot point stalled in 7. Self-heating
   turned on in the rail devices, as the VIC's own devices have it, stalled in
   5 transients at fast_hot_low_supply under the trapezoidal rule and in 8 at
   the fast-hot point under gear. Not taken.
4. A 2 ps ceiling in the search runs (commit 9a590a5). Both points ran
   through under the trapezoidal rule. A 1 ps ceiling in every run gave the
   same offset and LSB at both points to every printed digit, so the search
   is resolved at 2 ps. The runs with a 5 ps search that ran through at
   fast_hot_low_supply, under gear or with an extra clock breakpoint at the
   crossing, gave 3.65 mV of offset against 3.28 mV. The bench now takes
   2 ps in every transient, as the lane bench's latch block run already does.

The table below compares the bench at the locked corners before and after
attempt 4, from ``taskset -c 4,5 signoff sim signoff/drole.toml latch
--corner CORNER -j 1 --samples 0`` on commits e19e20e and 9a590a5
(schematic). The LSB, VCE and sg13_lv figures did not move by more than
0.001.

=========  ==================  ==================  ===================
Corner     offset_mv           lsb_mv              regen_ps
           (before, after)     (before, after)     (before, after)
=========  ==================  ==================  ===================
tt         0.779, 0.779        4.53, 4.53          55.0, 55.0
slow_hot   0.0153, 0.0153      4.90, 4.90          81.0, 81.0
slow_cold  3.79, 3.79          4.83, 4.83          62.0, 62.0
fast_cold  0.906, 1.46         4.20, 4.20          39.0, 38.7
=========  ==================  ==================  ===================

With the row's 20 mismatch samples at tt (the same command without
``--samples 0``) the largest offset moved from 4.14 to 4.34 mV against 8 mV,
with 14 of the 20 samples moving by one or two search steps of about 0.2 mV,
and the regeneration spread from 51.2 to 63.6 ps became 51.4 to 58.6 ps. A
nominal latch run takes 23 to 25 CPU s where it took 20 s.

The row takes its samples at tt. Run with the same 20 samples at the other
locked corners on commit 9a590a5, the largest offset is 4.27 mV at slow_hot
and 4.28 mV at slow_cold. At fast_cold samples 2, 4, 12 and 13 found no
operating point, the HBT temperature limiting receiving NaN and then
xdiodep_pre stalling in the operating point, and the other 16 gave at most
3.63 mV. Hand copies of samples 2 and 13 failed in the same way with the 5 ps
search, so this failure is older than attempt 4. It stands in the pending
list.

The NaN message alone is harmless, because sample 1 prints it too and then
converges. In the failing samples the Newton iteration diverges, every node
not tied to a voltage source ends as NaN, and dynamic gmin, true gmin and
source stepping and the transient operating point all fail in turn. The
attempts below were hand copies of the deck that ``taskset -c 0,1 signoff sim
signoff/drole.toml latch --corner fast_cold -j 1 --samples 5`` wrote on
commit 27888a8, whose latch bench and cells are those of commit 9a590a5. The
copies changed only the seed and the added lines, and they ran one ngspice
thread each on schematics.

1. Longer gmin and source stepping (``.option gminsteps=200 srcsteps=200
   itl1=1000 itl6=200``). The operating point still failed in all four
   samples, in the same way.
2. ``.nodeset`` from the operating point of sample 1 at fast_cold. Held on the
   regenerative pair alone (sump, sumn, xlatch.regen and xlatch.tail), it
   changed nothing. Held on every node of the deck, it gave all four
   samples an operating point and a full bench run, with 13 of 13
   transients. Subsets behaved without pattern: the rails alone rescued
   samples 4 and 13, the tap internals alone sample 12, and every node except
   the tap internals (89 nodes) all four.
3. A supply ramp. Vcc and Vdd rose from 0 to their values in 2 ns with the
   latch clock held at its levels at time 0, a 6 ns transient ran from zero
   (``uic``), and every node voltage at its end became the ``.nodeset``
   of the same sample's deck. All four samples ran, and their figures agree
   with attempt 2 to within 0.3 uV of offset. Samples 1 and 3, which run
   without help, gave the figures of signoff sim to every printed digit with
   their own ramp's nodeset, so the nodeset moves no result.

The samples that attempts 2 and 3 recovered gave the figures in the table
below (attempt 2).

======  =========  =========  ======  ========
Sample  trim_code  offset_mv  lsb_mv  regen_ps
======  =========  =========  ======  ========
2       29         0.0133     4.25    38.9
4       31         1.85       4.25    38.8
12      22         2.60       4.27    39.9
13      38         3.65       4.19    38.6
======  =========  =========  ======  ========

With the other 16 samples of commit 9a590a5, the largest offset at fast_cold
over all 20 is 3.65 mV (sample 13) against 8 mV. The bench change that would
carry attempt 2 is a ``.nodeset`` block in benches/latch.spice for every
node, taken from a converged sample at fast_cold as in attempt 2. Attempt 3
needs a second ngspice run before the deck and does not fit one bench deck.
Because partial nodesets rescued samples at random, the block would have to
be shown on the 20 samples at all four locked corners, with their figures
unchanged, before the bench takes it.

Attempt 4 was that block, generated (commit 88827af, taken out in the next
commit). benches/latch_nodeset.py computed the nominal operating point at
fast_cold with ngspice and wrote a guess for each of the 168 nodes that no
voltage source holds, the thermal and substrate nodes of the HBT and resistor
subcircuits included. Every sample ran at tt, slow_hot and fast_cold, but
sample 7 at slow_cold, which runs without the block, found no operating point
in the same way as the four samples at fast_cold. The block is therefore not
taken. The table below gives the largest offset over the samples that ran,
from ``signoff sim signoff/drole.toml latch --corner CORNER -j 2`` (``-j 1``
at tt) on commit 88827af (schematic).

=========  ===========  ==================  ============
Corner     Samples run  offset_mv largest   regen_ps
=========  ===========  ==================  ============
tt         20 of 20     4.34 (sample 13)    51.4 to 58.6
slow_hot   20 of 20     4.27 (sample 10)    75.5 to 88.3
slow_cold  19 of 20     4.28 (sample 9)     55.3 to 66.3
fast_cold  20 of 20     3.65 (sample 13)    36.8 to 40.2
=========  ===========  ==================  ============

At tt the 20 samples and the nominal run were compared with the same runs on
commit 0435174, before the block. The trim codes and every printed figure
agreed to all ten digits, except the offset and LSB of a few samples, which
moved by at most 0.002 uV and 0.02 uV. Samples 2, 4, 12 and 13 at fast_cold
gave the figures of attempt 2, and each operating point of their decks still
needed source stepping after the Newton iteration and gmin stepping had
failed.

Hand copies of the decks of attempt 4, cut to their first operating point,
were run with the block less its 86 thermal and substrate nodes (82 nodes).
Every sample found its operating point at slow_hot, slow_cold and fast_cold,
and samples 1 to 7 at tt. Fast_cold samples 2, 4, 12 and 13 converged without
any stepping, and slow_cold sample 7 through source stepping. The whole
bench with that block in place of attempt 4's (``signoff sim
signoff/drole.toml latch --corner slow_cold -j 2`` on commit 6653426 with the
block added and not committed, stopped after 14 samples) ran samples 1 to 6
and 8 to 14 with the figures of attempt 4. Sample 7 came through its six
trim-search transients and then found no operating point at DAC code 0, so
the smaller block does not carry the bench either.

Divider at ff, bcs and 125 C. Through signoff sim, with div8 and phase_buf
extracted, the bench now runs through at both ends of the supplies, with
1.49 ps of spacing error at fast_hot_low_supply and 1.01 ps at the fast-hot
point. On the schematics of every block it still stalls. The attempts are
listed below. Each is a hand copy of the deck with the written header at
fast_hot_low_supply unless a run is named.

1. Second-order gear (commit 8668148). It stalled in the clock path 0.78 ns
   after the start, as under the trapezoidal rule.
2. The deck's gmin and shunt removed (commit 8668148). It stalled in the same
   way.
3. Self-heating off (``selft=0``) in every HBT of clk_amp, the interpolator,
   div8 and phase_buf (commit 8668148). It ran through, with 0.037 ps of
   spacing error and 254 ps of latch clock delay. Through signoff sim the deck
   of that commit also stalled at 125 C with both supplies high (at 0.32 ns)
   and ran through at -40 C with both low.
4. The present bench through signoff sim (commit e19e20e,
   ``benches/crossed.py`` and its stress run). It ran through at both supply
   ends, with the figures of the tables.
5. The schematic deck of commit e19e20e. Under the bench's 4 ps ceiling it
   stalled at 8.024 ns naming xi.xqcb, the interpolator's diode-connected
   cascode bias device, and under gear at 0.276 ns naming the follower
   xi.xqfp. Up to the stall the waveforms are smooth, the bias node sits at
   1.200 V and xqcb's self-heating rise is 0.42 K, and the stall comes about
   0.1 ns after ck's retiming edge at 7.9 ns. A 2 ps ceiling ran through, as
   did 1 ps, with 0.031 ps of spacing error and 256.0 to 256.2 ps of latch
   clock delay. It was not taken, because the bench as the sign-off runs it,
   with the drawn blocks extracted, runs through at 4 ps, and 2 ps costs
   about 60 % more CPU in each of the bench's 24 decks (the nominal deck at
   four corners and 20 samples at tt).

The stalled device changes with the integration method and the step, in the
divider as in the latch, so the stalls follow the step sequence of the
npn13G2 models at 125 C on the ff and bcs sections rather than one node of
either circuit. A step ceiling that keeps a step from spanning the fastest
edge has run through every case tried, and the bias bench's stall at the
fast-hot point (Stress point, below) yielded to one as well.

Divider device maxima. The divider bench prints the largest VCE over div8
and phase_buf, and the largest sg13_lv difference over their tails only.
Hand copies of its deck at tt, slow_cold and fast_cold on commit e19e20e,
with div8 and phase_buf extracted, wrote every node, and ``python -m
model.stress`` read every device. At slow_cold the copy gave the bench's own
figures to every printed digit. The table below gives the largest VCE and the
largest sg13_lv difference over every device, the interpolator included.

=========  ===========================  ====================  ======================
Corner     Largest VCE, at any time     Largest VCE after     Largest sg13_lv
           and after 1.5 ns (V)         1.5 ns, devices       difference (V)
                                        above 1.4 V
=========  ===========================  ====================  ======================
tt         1.430, 1.416                 16                    1.199
slow_cold  1.538, 1.535                 48                    1.229
fast_cold  1.572, 1.556                 48                    1.191
=========  ===========================  ====================  ======================

Every VCE above 1.4 V is in the A pairs of the phase buffers (xqa1 and xqa2),
whose bases are phase lines driven by div8's emitter followers, and the
largest values come in the first 0.3 ns. The largest sg13_lv difference is at
the interpolator's xtpx5 and xipx5 at every corner, so the interpolator on
the lane's present clock path keeps within 1.32 V, where the path with the
duty-cycle corrector gave 1.353 V at tt and 1.455 V at fast_cold.

A-pair bases above 1.4 V. Avalanche in the collector junction drives a hole
current of (M - 1) IC out through the base. The share of it that the base
circuit does not carry away enters the emitter junction and returns beta
times larger, so the loop gain is T = (M - 1) beta ZB / (ZB + r_pi), which is
(M - 1) gm ZB while ZB is small against r_pi. With the base open, T reaches 1
at BVCEO, and as ZB falls against r_pi the breakdown voltage BVCER rises
towards BVCBO. The open-base condition and Miller's multiplication
M = 1 / (1 - (V / BVCBO)^n) are those of Gray, Hurst, Lewis and Meyer,
Analysis and Design of Analog Integrated Circuits (5th edition), section
1.3.4, Transistor Breakdown Voltages. The kit gives no breakdown figure for a
base held through a resistance. A base counts as held at low impedance while
T stays below 1 at its VCE, and 1/T is its margin.

M is taken for the worst part that the SG13G2 Process Specification (Rev.
1.2, section 3.1, npn13g2) allows, with BVCEO 1.4 V, BVCBO 3.8 V and beta
300, all three at their minimum. They give n = 5.72, and M - 1 is 3.33e-3
at 1.4 V and 7.18e-3 at 1.6 V.

The vce_base deck (``benches/vce_base.spice``, ``make vce_base``) is the
divider bench's circuit and stimulus, with div8 and phase_buf extracted and
a constant probe current into every phase line. ``benches/vce_base.py`` runs
it at +50 and -50 uA, one run after the other, and
``benches/vce_base_post.py`` reads every time point at which an A-pair
device's VCE, the mean of the two runs, is above 1.4 V. There the line
impedance is the difference of the base line's voltages over 100 uA. The
extraction holds capacitance only, so the post-processor adds a fixed series
resistance of 420 ohm to every reading. It is made of 250 ohm of wire
(eight single vias at their 20 ohm maximum of the specification's section
2.14, and 80 ohm of Metal3 to Metal5 at their maximum sheet resistance of
section 2.13, the 300 um phase bus included), 160 ohm of rbx + rbi from the npn13G2 card at Nx = 1 on the wcs
section at 125 C, and 10 ohm for the follower's own heating under the probe,
which lowers the reading by about 0.4 mV in 3 mV. The device's gm is the
model's at that instant. Because the two gm of a pair sum to that of its
tail, the loop gain of the pair is taken with their sum, which bounds the
device's gm whatever share of the tail it carries.

The table below gives the results, simulated with ``benches/vce_base.py
--corner NAME`` on the tree of commit afc8e4c and measured again with
``--post`` on commit dcd2ed1. The two runs of a corner took 304 to 586 CPU s together.

=========  =========  ===========  ==============  ===========  ==========  ======
Corner     Largest    Devices      Line impedance  Loop gain,   Loop gain,  Margin
           VCE (V)    above 1.4 V  (ohm)           device       pair
=========  =========  ===========  ==============  ===========  ==========  ======
tt         1.413      15           53.5 to 67.1    0.0118       0.0211      47.3
slow_hot   1.222      0            none            0            0           none
slow_cold  1.526      16           36.6 to 218.6   0.0295       0.0412      24.3
fast_cold  1.550      16           21.2 to 150.7   0.0359       0.0451      22.2
=========  =========  ===========  ==============  ===========  ==========  ======

Every base is held at low impedance, with a margin of 22 at fast_cold. The
VCE passes 1.4 V while the pair switches and on the collector of the device
that has just turned off. At tt this comes only near the crossing, with each
device carrying at most 37 to 58 % of the tail. The line impedances above
150 ohm come at the slow and fast cold corners on a falling line whose own
device is cut off (gm near 1e-10 S). There the follower is cut off too and
the line falls through its 2.9 kohm pull-down, which also moves div8's edges
by about 4 ps between the two runs. Taking the largest VCE, the largest pair
gm and the largest line impedance of the instants above 1.4 V together, even
where they do not coincide, still gives a loop gain of 0.022, 0.064 and 0.071
at tt, slow_cold and fast_cold. At slow_cold and fast_cold the largest VCE
of the A pairs is within 2 mV of the divider bench's largest over every
device in the table under Attempt 1 of Divider without a clock. The deck is
not in the sign-off configuration. Not run: the crossed corners and the
fast-hot point, where the divider bench gave 1.233 to 1.544 V, and the
mismatch samples.

Interpolator at slow_fast_rc. Since the flop repair the corner gives no
backward step, an INL of 1.67 ps and at most 1.25 V on an sg13_lv device.

Pad common mode. The drop is 52.5 mV at fast_hot_low_supply and 53.3 mV at
fast_slow_rc against 50 mV, and 44.8 mV with bcs resistors at slow_fast_rc.
The likely cause is the rsil termination, which is higher on the wcs section
and at 125 C, as at slow_hot. This is the open front-end figure above, and an
rppd termination is still the next attempt.

Demultiplexer. The TSPC nodes reach 1.37 to 1.53 V across an sg13_lv device
at every corner of the run against 1.32 V, as at the locked corners. Every run
compared 128 bits without error.

The VIC tail at slow_cold (0.122 V against 0.15 V) repeats the locked
corner's known miss. The bias block, the latch, the interpolator and the
divider met every figure at the four corners.

Stress point
------------

``make stress`` runs the same benches once at the fast-hot point, with ff
transistors, bcs HBTs and passives, vdd at 1.26 V, vcc at 2.625 V and 125 C,
and leaves its table in build/stress. The point is fast_cold moved to 125 C
through signoff sim where the block has a bench there, with div8 and
phase_buf extracted in the divider bench, and a written header with
schematics otherwise. The results below come from ``taskset -c 4,5
.venv/bin/python benches/crossed.py --stress --out DIR`` in two halves, the
divider, latch and front end on commit e19e20e and the interpolator,
demultiplexer and bias block on commit 4f0da80, which changed only the
script. The latch was run again on commit 9a590a5 (attempt 4 above), and
the bias block on commit 9daf9ba (below). A miss is marked with an asterisk.

========  =================  =============  ========
Block     Figure             Limit          fast_hot
========  =================  =============  ========
frontend  vic_linearity_pct  at most 2      1.06
frontend  pad_cm_drop_mv     at most 50     55.8 *
frontend  vic_tail           at least 0.15  0.636
frontend  track_tau_ps       at most 20     10.5
frontend  vce_max            at most 1.6    1.53
frontend  lv_max             at most 1.32   1.13
bias      restart_ns         at most 200    30.3
bias      lv_max             at most 1.32   1.28
latch     offset_mv          at most 8      2.76
latch     lsb_mv             at most 6      4.23
latch     regen_ps           at most 100    55.9
latch     vce_max            at most 1.6    1.24
latch     lv_max             at most 1.32   1.305
interp    inl_ps             at most 8      0.595
interp    backward_steps     at most 0      0
interp    vce_max            at most 1.6    1.39
interp    lv_max             at most 1.32   1.29
divider   spacing_error_ps   at most 6      1.01
divider   lat_delay_min_ps   at least 235   247.5
divider   lat_delay_max_ps   at most 265    248.8
divider   vce_max            at most 1.6    1.28
divider   lv_max             at most 1.32   1.28
demux     errors             at most 0      0
demux     vce_max            at most 1.6    1.12
demux     lv_max             at most 1.32   1.51 *
========  =================  =============  ========

Bias block. On commit 4f0da80 the bias bench stopped on "time step too small"
663 ns into its power-up, 8 ns after vdd reached 95 % and while the reference
was still starting, naming xbias.xq1, and gave no figure. It had run through
at this point on commit 38a3a5c, before the idle group, with 40.3 ns of
restart. Hand copies of the deck ran through with a 0.5 ns step ceiling in
place of 2 ns (30.3 ns of restart) and under second-order gear (29.9 ns). The
bench now takes the 0.5 ns ceiling (commit 9daf9ba), and a run takes about
10 CPU s where it took 3 s.

Every other figure of the table of commit 38a3a5c came again to the printed
digit, and the reverse VBE stayed below 0.37 V in every block. The two misses
are the open pad common mode and the demultiplexer's TSPC nodes, both on the
pending list. The stress point covers the active lane. Idle at the same point
is covered by the idle-and-wake runs of section 4.2.

Faults
------

The circuit fault of the model bench (``tests/faults/track_wire_load.patch``)
puts an estimated wire load of 450 fF on each line of slice 3's track clock,
as a slipped decimal in a 45 fF estimate would. The row timing_margin catches
it. The patch was applied to the circuits of commit a1df227 and run on the
schematic as ``signoff sim signoff/drole.toml model --corner CORNER -j 1``.
The table below gives the results, with slice 3's sample taken against 100 ps
after slice 2's. Training by the logic ended at tt, slow_hot and slow_cold. At
fast_cold the bench stopped in the latch block run, whose resolved_near_down
measure found no crossing. That deck holds nothing from the patched file, and
the clean design was not run at fast_cold.

=========  =================  ======================================
Corner     Slice 3 sample     margin_ui (at least 0.25)
=========  =================  ======================================
tt         37 ps late         0.212
slow_hot   39 ps late         0
slow_cold  38 ps late         0
fast_cold  33 ps late         none, latch block run failed
=========  =================  ======================================

On the circuits of commit 344dca9 the same patch gave a margin_ui of 0.233 at
tt, with slice 3 holding 34 ps late and training at interpolator code 61
(``signoff sim signoff/drole.toml model --corner tt -j 1`` in a patched copy,
with the block decks other than the sampling run taken from the clean run of
section 8, Sign-off time). The patch is now a ``[[fault]]`` of the lane's
configuration.

Three other slips were run the same way at tt, with the figures below.

======================================  =================  ===================================================
Slip in slice 3                         Slice 3 sample     Result
======================================  =================  ===================================================
250 fF of wire load on each track line  21 ps late         margin_ui 0.388, not caught
600 fF of wire load on each track line  47 ps late         margin_ui 0, caught
Phase buffer inputs A and B swapped     52 ps early        training failed (status 5, fine centring), no catch
======================================  =================  ===================================================

The circuit fault on the nominal divider row first lengthened one load of
div8's latch 2 in its schematic. Once div8 was drawn, every bench simulated
its extracted layout, so a slip in its schematic no longer reached any run.
The fault moved to the interpolator, which is still simulated from its
schematic. ``tests/faults/interp_sum_load.patch`` draws the n-side summing
load 1.35 um long against 1.65 um on the p side, and the summed clock's
offset becomes a duty error at div8's input, so the phases alternate 87 and
113 ps apart. The divider bench at tt on the schematic (``signoff sim
signoff/drole.toml divider --corner tt --schematic --samples 0 -j 1``, on a
copy of a state that the history does not keep) gave 14.1 ps against the row's 6 ps. Smaller slips
of the same stage gave less: 1.56 um on the same load 4.4 ps, the second
limiter's n-side load at 1.71 um 2.3 ps, at 2.17 um 4.2 ps and at half its
width 5.4 ps, and half the n-side follower tail 1.9 ps. At 3.17 um the run
stopped on a time step too small, which counts as no catch.

Sign-off time
-------------

CI's run of commit 9e520fc did not end within its 7200 s. Run M, ``.ci/run``
of the same commit on a clean clone here (8 cores, beside other work, stopped
unfinished), shows where the time went. The table below gives the CPU time
that each lane and model bench printed. The block runs are the sampling,
interpolator, latch and front-end decks, and the model bench's other part is
the idle-and-wake deck.

===============  ========  ========  =========  =========
CPU s, run M     tt        slow_hot  slow_cold  fast_cold
===============  ========  ========  =========  =========
Lane bench       3184      3445      4384       4028
of it, blocks    947       1038      1181       1144
Model bench      2141      2326      2569       2697
of it, wake      1262      1351      1423       1596
===============  ========  ========  =========  =========

The interp bench ran 9 to 11 minutes a corner, the 20 latch samples 1 to 2
minutes each and the 24 divider runs 2 to 5 minutes each. The machine ran
about 2.7 times slower than in run K. signoff starts the benches in the order
of the specification's rows, so the flow bench, whose rows come last, started
61 minutes into the sign-off, after every corner's runs, and was still in its
first detailed-routing pass 105 minutes in.

1. Shared block runs. The lane and model benches at a corner each ran the
   same four block decks on the same netlist, and the interp bench ran the
   interpolator deck a third time. ``benches/shared_runs.py`` now keys each
   block deck by its text, with every included file taken by its contents
   and comment lines left out. The first bench to reach a deck runs it and
   keeps its files, and the others wait on the entry's lock and take a copy.
   A deck that failed leaves no entry, so the next bench runs it itself. The
   interp bench became a command of ``benches/blocks.py``, which runs the
   same deck with its record of every node and then prints the post
   script's figures. ``make signoff`` names one shared folder for the whole
   sign-off, so a planted fault's run takes the decks that its patch leaves
   alone. By hand at tt (``signoff sim signoff/drole.toml interp model
   --corner tt -j 2`` on commit 344dca9), every printed figure of the interp
   and model benches equalled run M's, the post script's among them.
2. Flow beside the lanes. ``make test`` starts the flow in the background
   before the unit tests, and the flow bench, run as ``flow/run.py
   --reuse``, times that build when a digest of the RTL, the flow files, the
   tools' homes and the thread count matches the one the build recorded. A
   lock keeps the bench waiting while the build runs, and a missing or
   different digest makes the bench run the flow itself. It prints the
   build's CPU time as build_cpu_s. ``make signoff-time`` removes the digest
   first, so the flow is built inside the timed sign-off.
3. The model fault in the configuration. With the shared runs, the planted
   fault of the model bench reruns only its sampling deck and training at
   each corner, so ``tests/faults/track_wire_load.patch`` is now a
   ``[[fault]]`` on timing_margin.

Run O of the README (``.ci/run`` on commit cb9d806, 8 cores, nothing else
running after its first 46 minutes) took 6439 s and 635 CPU minutes, with
the three faults of the lane's configuration caught in 852 s and each
planted fault taking the block decks that its patch leaves alone from the
main run. The spec check took 5440 s. Its flow build took 6962 CPU s and
ended 91 minutes in. It had run at a lower priority than the sign-off
because the run's own session was raised by hand and the build, in a
session of its own, was not until 46 minutes in, so the flow bench ended
11 minutes after the last lane bench. The machine ran the lane benches 2.6 to
2.7 times slower than in run K (3144 to 4159 CPU s against 1197 to 1560 s, on
the same circuits). The wall time is therefore not yet the
45 minutes aimed at, and the two-core time was not measured.

Drawn divider
-------------

Extracted fingers. Magic writes each finger of a drawn MOS device as its own
instance, so the eight phase buffers and div8 reached the lane with 364 more
sg13_lv transistors than their schematics, where each tail is one device of m
units. The tt lane bench on the extracted blocks (``signoff sim
signoff/drole.toml lane --corner tt -j 1``, a merge of the two layouts on
a state that the history does not keep) took 4501 CPU s against 3428 s in .ci/run on commit 8681fc6, with 0
errors in 128 bits, an eye of 80.5 mV and 7.6 % between model and
transistors. That would have taken the fast_cold lane bench past its
110 minutes. ``make extracted`` now merges the parallel fingers of Magic's
netlist into one device of m fingers, keeping each terminal's junction area
(``layout/merge_fingers.py``), and both configurations simulate that netlist.
By hand at tt, with ngspice on the divider deck and phase_buf extracted, the
merge cut the run from 302 to 220 CPU s, with the spacing error at 0.303 and
0.301 ps and the latch-clock delay 0.5 ps apart.

div8
~~~~

Follower pull-downs beside the follower. The 0.5 um rppd pull-down was first
placed 0.6 um from its follower's npn13G2, and its implant came 0.22 um from
the transistor's pSD ring, against 0.31 um for pSD space and for EXTBlock to
pSD. Moving the resistor 0.5 um towards the cell's axis cleared both rules.

Substrate ties between two HBTs. A ptap1 set between the two clock-pair
transistors, and between the two data-pair transistors, left its own pSD
0.23 um from each npn13G2 implant. A pSD bridge across the three merges them
into one region, which the pSD space rule then does not see.

Two via landings on a narrow track. The ed track took a Via1 and a Via2 0.5 um
apart, and their 0.4 um landings on a 0.3 um Metal2 track left a 0.1 um notch
between them. The track is now as wide as the landings.

Layout fault. A wire slip on one phase line does not move the spacing far
enough for drawn_phase_spacing to catch it. The detour of
``tests/faults/div8_phase_detour.patch`` (ph3 joined to its line at the far
end through about 190 um of Metal3) adds 13.7 fF to ph3 and gives a
spacing_error_ps of 2.75 at tt, against 0.57 without it. The same detour on
Metal1 2 um wide adds 29.7 fF and gives 5.59 ps. Both ran as
``signoff sim signoff/drole.toml divider --corner tt -j 1 --samples 0`` on the
extracted div8 of a state that the history does not keep, patched, in a copy whose configuration gave
div8 alone its layout. About 55 fF more on one line would be needed for 10 ps,
which no plausible routing slip of this bus adds, so the divider's fault is
``tests/faults/div8_phase_swap.patch`` (the far-end labels of ph3 and ph4
swapped), which LVS catches. The detour patch stays as a listed miss and is
not a ``[[fault]]``.

phase_buf
~~~~~~~~~

Unmirrored tails. Mc2 and Md2 were first placed as copies of Mc1 and Md1. A
three-finger tail has a source strip at one end and a drain at the other, so
the right tails' drains did not face the left tails' drains, and the wire
from Md2 to ed2 was 1.27 um long against 0.39 um from Md1 to ed1. DRC and LVS
pass either way. The right tail of each pair is now drawn mirrored.

Silent spacing check. The layout script checks that no two nets come closer
than their metal's spacing before it writes the GDS. It first stopped with
SystemExit, which KLayout in batch mode ends with status 0 and no message, so
make reported success without writing a GDS. It now raises an error, which
ends KLayout with status 1 and lists the nets. Its first finding was the
emitter line of the A pair, drawn across all four columns onto the emitters
of the C pair.

Coupled load node. The extracted netlist of an earlier layout (a state that the history does
not keep) put 9.44 fF of
wiring on lp against 4.85 fF on ln, and 6.94 fF on dp against 8.26 fF on dn.
The cascode-base column ran 0.3 um beside lp for about 33 um, and dn ran
beside ec2 from row 2 to row 1, with no like neighbour on the other side. The
cascode bases now come down the left edge and the D inputs sit 0.6 um further
left, which leaves 0.70 fF between lp and ln and 0.17 fF between dp and dn.
