=====================================
Drole receive lane: datasheet
=====================================

1 Description
=============

Drole is receive-side PHY IP for a board-level chip-to-chip port on IHP
SG13G2. It receives one 10 Gb/s NRZ data lane with a forwarded 5 GHz
quadrature clock, equalises it with an eight-way interleaved, discrete-time,
linear four-tap FIR, and delivers the data as a 128-bit word at 78.125 MHz.
npn13G2 current-mode circuits on vcc (2.5 V) carry the fast path, and sg13_lv
CMOS on vdd (1.2 V) carries bias, DACs, the demultiplexer and the logic.

Eight track-and-hold samplers take the data pad in turn, each tracking for
3 UI and holding for 5 UI. Each held sample drives a V-to-I converter whose
current is mirrored into the taps of four slices. A tap is a translinear cell
with a 4-bit binary tail and a sign set by crossing the pair, and the four taps
of a slice sum into a regenerative HBT latch with a 6-bit offset DAC. The
forwarded clock passes a CML amplifier per pair and a phase interpolator with a
6-bit weight DAC, and div8 divides it into eight phases at 1.25 GHz, 100 ps
apart, from which eight phase buffers form the track and latch clocks. TSPC
capture flops deliver 32 bits at 312.5 MHz.

The SystemVerilog logic (rx_logic) trims the latch offsets, frames the word on
a 32-bit marker, centres the sampling phase on the error-free window of
interpolator codes and adapts the taps by sign-sign LMS, with slice 7 as the
error slicer. It also holds a PRBS7 and PRBS31 checker, an offset-against-phase
margin scan and the registers. The IP is delivered as hand-written SPICE
subcircuits, the SystemVerilog logic, a Python model of the lane and the
layout scripts of div8 and phase_buf.

2 Block diagram
===============

The diagram shows the data path above the clock path, with the supply domain
of each block. Slice k takes its pre-cursor from VIC k+1, its cursor from
VIC k and its post-cursors from VICs k-1 and k-2, indices modulo 8. Slices 0 to
6 share one set of tap codes (taps a), and slice 7 has its own (taps b).

.. image:: block_diagram.png

The figure is drawn by ``doc/plot_block_diagram.py`` (``make diagram``).

3 Ports
=======

3.1 Lane
--------

The top-level subcircuit of the lane (``lane`` in ``spice/lane.spice``) has
the ports below. A tap is a 4-bit magnitude (bit 0 lowest) and a sign bit,
high for a negative tap, in fifteenths of the cursor. Offset code 31.5 is zero
offset.

========================  ======  ============  ================  =================================================
Port                      Dir     Domain        Level             Function
========================  ======  ============  ================  =================================================
dp, dn                    in      analog        CML, common mode  data pads, rsil 50 ohm per side to vcc
                                                vcc - 0.2 V
cip, cin                  in      analog        CML, common mode  forwarded clock, I pair
                                                vcc - 0.2 V
cqp, cqn                  in      analog        CML, common mode  forwarded clock, Q pair
                                                vcc - 0.2 V
c0 to c5                  in      clk312        1.2 V CMOS        interpolator code, c0 lowest
tapre0 to tapre3, tapres  in      clk312        1.2 V CMOS        pre-cursor tap of slices 0 to 6, bit 0 lowest
tapo10 to tapo13, tapo1s  in      clk312        1.2 V CMOS        first post-cursor tap of slices 0 to 6
tapo20 to tapo23, tapo2s  in      clk312        1.2 V CMOS        second post-cursor tap of slices 0 to 6
tbpre0 to tbpo2s          in      clk312        1.2 V CMOS        the same fifteen bits for slice 7
o00 to o75                in      clk312        1.2 V CMOS        offset codes, okb is bit b of slice k's code
en_data                   in      clk312        1.2 V CMOS        bias enable of the data group
en_clk                    in      asynchronous  1.2 V CMOS        bias enable of the clock group
q0 to q31                 out     clk312        1.2 V CMOS        demultiplexer word, q0 oldest
clk312                    out     clk312        1.2 V CMOS        word clock, 312.5 MHz
vcc_term                  supply  vcc           2.5 V             terminations
vcc_smp                   supply  vcc           2.5 V             samplers
vcc_vic                   supply  vcc           2.5 V             V-to-I converters and mirror rails
vcc_lat                   supply  vcc           2.5 V             latch loads, which carry the taps and offset DACs
vcc_c2c                   supply  vcc           2.5 V             CML-to-CMOS converters
vcc_amp                   supply  vcc           2.5 V             clock amplifiers
vcc_int                   supply  vcc           2.5 V             interpolator
vcc_div                   supply  vcc           2.5 V             div8
vcc_pb                    supply  vcc           2.5 V             phase buffers
vcc_bias                  supply  vcc           2.5 V             bias
vdd_dac                   supply  vdd           1.2 V             cursor code level and offset DACs
vdd_c2c                   supply  vdd           1.2 V             CML-to-CMOS converters
vdd_dmx                   supply  vdd           1.2 V             demultiplexer
vdd_int                   supply  vdd           1.2 V             interpolator flops and weight DAC
vdd_bias                  supply  vdd           1.2 V             bias
vss_tap, vss_dac          supply  ground        0 V               returns of the tap and offset DAC tails
vss                       supply  ground        0 V               every other return
========================  ======  ============  ================  =================================================

The supply nets are kept apart so that the current of each block group can be
measured. The benches join each vcc net to vcc, each vdd net to vdd, and
vss_tap and vss_dac to vss, through an ammeter apiece.

3.2 Logic
---------

The ports of ``rx_logic`` are listed below, with the lane port each one drives
or reads. Each tap field holds three groups of five bits (pre-cursor lowest),
each a sign bit above a 4-bit magnitude. clk78 is bit 1 of a counter on
clk312, so the clk78 ports are timed against clk312. The inputs of the
register port are taken two clk312 cycles after clk78 rises. Read data, data
and data_valid change on the clk312 edge where clk78 falls, which leaves two
clk312 cycles for each path. A write takes effect one clk312 cycle after the
edge that takes it, and a read returns its word two word clocks after the
address is presented.

====================  =====  ===  ============  ==========  ===========================================
Port                  Width  Dir  Domain        Level       Lane port or function
====================  =====  ===  ============  ==========  ===========================================
clk312_i              1      in   clk312        1.2 V CMOS  clk312
rst_ni                1      in   asynchronous  1.2 V CMOS  reset, active low, released on clk312
clk312_q_i            32     in   clk312        1.2 V CMOS  q0 to q31
clk78_o               1      out  clk78         1.2 V CMOS  clk312 divided by four
clk78_data_o          128    out  clk78         1.2 V CMOS  received word, bit 0 oldest
clk78_data_valid_o    1      out  clk78         1.2 V CMOS  trained, framed and not in idle
clk312_interp_code_o  6      out  clk312        1.2 V CMOS  c0 to c5
clk312_taps_shared_o  15     out  clk312        1.2 V CMOS  tapre0 to tapo2s, bit 0 to 14 in port order
clk312_taps_error_o   15     out  clk312        1.2 V CMOS  tbpre0 to tbpo2s, bit 0 to 14 in port order
clk312_offsets_o      48     out  clk312        1.2 V CMOS  o00 to o75, okb at bit 6k+b
en_data_o             1      out  clk312        1.2 V CMOS  en_data
en_clk_o              1      out  asynchronous  1.2 V CMOS  en_clk, follows rst_ni
clk78_reg_addr_i      8      in   clk78         1.2 V CMOS  register address
clk78_reg_wdata_i     32     in   clk78         1.2 V CMOS  write data
clk78_reg_write_i     1      in   clk78         1.2 V CMOS  write strobe
clk78_reg_rdata_o     32     out  clk78         1.2 V CMOS  read data, two word clocks after the address
====================  =====  ===  ============  ==========  ===========================================

en_clk_o follows rst_ni with no flop in between, because clk312 runs only
while the clock group is enabled. The reset is asserted asynchronously and
released after two clk312 edges.

4 Registers
===========

The register map is given below. Addresses are in 32-bit words, and a read of
an unused address gives zero. Tap fields use the format of section 3.2.

=======  =============  ======  ==========================================================
Address  Name           Access  Fields
=======  =============  ======  ==========================================================
0x00     CONTROL        rw      0 train (write 1), 1 margin scan (write 1), 2 idle,
                                3 PRBS31 checking, 4 clear counters (write 1)
0x01     PRESET         rw      14:0 preset taps, reset value pre -2, post1 -5, post2 -2
0x02     STATUS         ro      3:0 failure code, 6:4 step, 7 busy, 8 trained, 9 framed,
                                10 scan busy, 12:11 rounds, 13 en_data, 14 en_clk
0x03     CODES          ro      5:0 interpolator code, 15:8 turns (signed), 22:16 rotation
0x04     TAPS           ro      14:0 shared taps, 30:16 slice 7 taps
0x05     OFFSETS_LOW    ro      offset code of slice k (0 to 3) at bits 8k+5:8k
0x06     OFFSETS_HIGH   ro      offset code of slice k (4 to 7) at bits 8(k-4)+5:8(k-4)
0x07     ERRORS         ro      bit errors since training or clear
0x08     ERRORED_WORDS  ro      errored 128-bit words, all-zero words included
0x09     BITS_LOW       ro      checked bits, 31:0
0x0A     BITS_HIGH      ro      checked bits, 47:32
0x0B     WAKE           ro      9:0 word clock of the last errored word after a wake,
                                10 wake window open
0x0C     CLOCKS         ro      word clocks of the last training
0x0D     CENTRE_MAP     ro      errored codes of the last centring scan, bit i at scan
                                position i
0x10+l   MARGIN_MAP     ro      threshold level l (-14 + 4l LSB from trim), bit i at
                                code i - 16 from the trained code
=======  =============  ======  ==========================================================

The counters run only while the lane is trained and not in idle or a margin
scan. After a wake they resume 24 word clocks after en_data rises, so that no
bit captured in idle is counted, and data_valid follows them. A word is
errored when the self-synchronising checker finds an error or every bit of the
word is zero. The margin scan runs only on a trained lane. It
walks 16 codes down, measures 32 codes upwards at eight thresholds of slice 7,
and walks back to the trained code with zero net turns. At each point it lets
four words settle and then judges eight.

5 Operating conditions
======================

5.1 Supplies and temperature
----------------------------

The IP is designed for the conditions below.

========================  =======  =======  =======  ====
Condition                 Minimum  Typical  Maximum  Unit
========================  =======  =======  =======  ====
vcc, HBT supply           2.375    2.5      2.625    V
vdd, CMOS supply          1.14     1.2      1.26     V
Temperature               -40      27       125      C
Data rate, one NRZ lane            10                Gb/s
Forwarded clock, I and Q           5                 GHz
Word clock clk312                  312.5             MHz
Word clock clk78                   78.125            MHz
========================  =======  =======  =======  ====

The results of section 7 were simulated at the four corners below. The MOS,
HBT, resistor and capacitor sections are named as in the model libraries of
the PDK.

=========  ===  =========  =======  =======  ===============
Corner     MOS  HBT, R, C  vdd (V)  vcc (V)  Temperature (C)
=========  ===  =========  =======  =======  ===============
tt         tt   typical    1.2      2.5      27
slow_hot   ss   wcs        1.14     2.375    125
slow_cold  ss   wcs        1.14     2.375    -40
fast_cold  ff   bcs        1.26     2.625    -40
=========  ===  =========  =======  =======  ===============

Runs at crossed corners (fast and hot at low supplies, and passives crossed
against the transistors) were made outside sign-off and are recorded in the
design notes (Drole receive lane: design notes, section 8, Crossed corners).
At fast and hot with low supplies the latch and divider benches stopped on a
time step too small and gave no figure, so that point is not covered.

5.2 Far end and channel
-----------------------

Every result assumes the far end and channel below, which are models of the
project. No compliance with any standard is claimed.

===============  ================================================================
Item             Assumed in every result
===============  ================================================================
Transmitter      current-mode differential driver, 16 mA tail, 50 ohm per side to
                 its own supply at vcc, 800 mVppd, 25 ps edges
Channel          30 cm of FR4 stripline with two vias, RLGC ladder with skin and
                 dielectric loss, 14 dB at 5 GHz including vias and pads
Pads             200 fF of pad and ESD per side at each end
Forwarded clock  I and Q pairs from the same driver through matched copies of
                 the channel, nearly sinusoidal at about 160 mVppd at the pads
Pattern          the training sequence of section 5.3, then PRBS7
===============  ================================================================

5.3 What the user must provide
------------------------------

The forwarded clock must run for the logic to run. clk312 is derived from the
forwarded clock in the lane, and en_clk rises when rst_ni is released, so the
forwarded clock must be present at the clock pads before rst_ni is released
and must keep running, idle included. With the clock pads at rest div8 holds
still and clk312 stops, and the logic keeps its registers and trained codes
until the clock returns. Data flows again without training if the divider
resumes in step with the far end. A clock that stops or starts with runt
cycles can rotate the word by whole slices, and the lane must then be trained
again.

During training the far end must send the sequence below.

1. Differential zero from the start of training until the offset trim has
   ended, which is at most the time-out of the trim (section 6).
2. The 32-bit marker, 16 ones then 16 zeros, within the marker time-out
   after the end of the trim. A marker that starts between 4096 and 16384
   word clocks after training starts meets both bounds.
3. PRBS7 (x^7 + x^6 + 1) whose first seven bits after the marker are ones
   (seed 7F), repeated without a break until training has ended. The bits
   after the marker therefore begin 1111111 0000001 0000011. A far end built
   as a shift register loaded with 7F must send its seven seed bits before its
   first feedback bit.

A margin scan also needs the far end to send the PRBS7 of item 3, continued
without a break from training until the scan has ended, because the scan
sets the framed bit only for that sequence in that phase. Training starts on
the release of rst_ni and on a write to CONTROL.

6 Training
==========

Training runs the steps below in order. Each step has a time-out in word
clocks (clk312 cycles, 3.2 ns) and its own failure code in STATUS. A failed
training holds its codes until CONTROL starts it again. One write of the train
bit starts training in step 1 from a failed or finished training as from
reset, and takes the PRESET register as it stands. A write while training or
a margin scan runs is ignored.

====  =========================================================  ========  ====
Step  Action                                                     Time-out  Code
====  =========================================================  ========  ====
1     offset trim from word clock 128, every slice walked one    4096      1
      code per judged word to its second upward turn
1     a slice that needs a code beyond 0 or 63                   none      7
2     marker edge, at least twelve ones then twelve zeros        16384     2
3     coarse centring over 32 codes with the preset taps         4096      3
4     PRBS7 lock and sign-sign LMS, 8192 locked clocks for each  32768     4
      reference polarity
5     fine centring over 32 codes around the present code        4096      5
6     PRBS7 lock, index search against the marker's reference    2048      6
6     a framing shift beyond 3 bits (an edge that was not the    none      6
      marker's)
====  =========================================================  ========  ====

Steps 4 and 5 repeat until fine centring moves the code by at most one step,
three rounds at most. A centring scan measures eight words at each code after
three words of settling and takes the middle of the longest circular
error-free run of its 32 codes. The code moves one step at a time, at most once
per 16 word clocks. The LMS keeps ten bits below each tap code and averages the
taps found at each reference polarity. At the end slice 7 returns to its
trimmed threshold and takes the shared taps.

In the logic bench (``.venv/bin/python tb/run.py`` on commit eaa66b7, the
model at design values, recorded in the design notes, section 7.4) training
from eight start phases took 21021 to 39724 word clocks (67 to 127 us), in one
or two rounds. The table below gives the codes that the logic found on the
model of each corner in run K (section 7.1), which the transistor lane then
ran with, and the training time that the lane bench printed as
training_word_clocks (model). Every offset code was trimmed to 31 at tt and
fast_cold, to 30 at slow_hot and to 32 at slow_cold.

=========  ===========================  ======  =================  ========================
Corner     Training time (word clocks)  Rounds  Interpolator code  Taps (pre, post1, post2)
=========  ===========================  ======  =================  ========================
tt         21385 (68.4 us)              1       4                  -1, -6, 0
slow_hot   21069 (67.4 us)              1       26                 -1, -6, +1
slow_cold  21013 (67.2 us)              1       29                 -1, -6, +1
fast_cold  21223 (67.9 us)              1       12                 -1, -5, 0
=========  ===========================  ======  =================  ========================

Slice 7 ended with the shared taps at every corner. The margin scan that
followed training left every code as it was, with zero net turns, and found
76, 63, 65 and 68 open points of 256 at tt, slow_hot, slow_cold and fast_cold.

The trace below shows the training of rx_logic on the model at tt.

.. image:: training_trace.png

The trace is drawn by ``make training_plot`` (``tb/plot_training.py``) from
the training record of the model bench at tt in run K (model).

7 Results
=========

7.1 Runs
--------

Every figure of this section comes from run K, one run of ``.ci/run`` (``make
test``, which ends in ``signoff run signoff/drole.toml`` and ``signoff run
signoff/divider.toml``) on a clean clone of commit 58cc31f with an empty HOME
on 8 cores, at the four corners of section 5.1, unless the row names another
run. Transistor figures come from ngspice with the kit's models, in which
div8 and phase_buf are their extracted layouts (Magic, capacitance only,
parallel fingers merged) and every other block is its schematic. Model
figures come from the Python model with the block figures that the same
bench measured at the same corner, and an error rate from the model is an
estimate.

Each lane run is a noiseless transient with a fixed PRBS7 stimulus, in which
the transistor lane runs with the codes that the logic found on the model. It
compares 128 bits from the first word whose oldest bit was sampled after the
clock ran. It shows that the lane carries data at that corner and proves no
error rate. ngspice adds no device noise in a transient.

In the tables, the typical figure is that of tt, and the minimum and
maximum are taken over the four corners, with the corner of each. Limits are
the specification's (Drole receiver: specification) unless marked as a design
budget.

7.2 Lane
--------

The figures of the lane bench in run K are given below.

============================  ===============  =======  ==============  ====================  ======================
Figure                        Minimum          Typical  Maximum         Limit                 Source
============================  ===============  =======  ==============  ====================  ======================
PRBS7 errors (bits compared)  0 (128)          0 (128)  0 (128)         0 errors in 127 bits  schematic, extracted
                                                                        at least              divider
Eye height at the latch       64.0 fast_cold   81.5     81.5 tt         at least 50 at the    schematic, extracted
inputs (mVppd)                                                          slow corners          divider
                                                                        (stretch 80)
Energy per bit, both          33.5 slow_cold   40.7     48.6 fast_cold  at most 50 at tt      schematic, extracted
supplies (pJ)                                                                                 divider
Timing margin at an           0.433 slow_hot   0.567    0.567 tt        at least 0.25         model, 5 mV rms noise,
estimated 1e-12 (UI)                                                    (stretch 0.35)        1 ps rms jitter
Model against transistors     4.30 tt          4.30     19.18 slow_hot  at most 20            model and schematic,
(%)                                                                                           extracted divider
Model eye on the same         67.2 fast_cold   85.0     85.0 tt                               model, noise-free
decisions (mVppd)
Sampling-instant spacing      2.03 slow_hot    3.25     4.43 fast_cold                        schematic, extracted
error (ps)                                                                                    divider, sampling run
Receiver load on each data    34.2 fast_cold   50.1     74.2 slow_hot   50 (design),          schematic, extracted
pad (ohm)                                                               not met               divider, sampling run
Samplers' track time          8.6 fast_cold    12.0     20.6 slow_hot   at most 20 (design),  schematic, front-end
constant (ps)                                                           not met               bench
============================  ===============  =======  ==============  ====================  ======================

Energy per bit counts both supplies from the first compared bit to the end
of the run, the clock path included. The model against transistors compares
the opening at the latch inputs (the lowest input for a sent one less the
highest for a sent zero) of the model without noise or jitter and of the
transistor run, on exactly the same bits, codes, offsets and slices. It was
10.68 % at slow_cold and 4.94 % at fast_cold. At slow_hot the model gave
77.4 mV against the lane's 64.9 mV, with a trained second post-cursor of +1.

The first compared bit was sampled 55.9, 106.4, 65.8 and 61.1 ns into the run
at tt, slow_hot, slow_cold and fast_cold. The lane bench took 1197,
1271, 1560 and 1501 CPU s at those corners, block runs, training and model
included, beside the other benches of the run.

7.3 Blocks, logic and idle
--------------------------

The block figures and the logic bench's figures of run K are given below. The
mismatch rows take 20 fixed-seed samples at tt. The logic bench runs on the
model at design values in Icarus.

===========================  ==============  =============  ==============  ==============  ========================
Figure                       Minimum         Typical        Maximum         Limit           Source
===========================  ==============  =============  ==============  ==============  ========================
Interpolator INL (ps)        1.02 slow_hot   1.09           1.56 slow_cold  at most 8       schematic, interp bench
Interpolator backward steps  0               0              0               0               schematic, interp bench
Interpolator flop settling   0.22 fast_cold  0.30           0.46 slow_cold  at most 0.7     schematic, interp bench
after ck (ns)                                                               (design)
Phase spacing error,         0.94 fast_cold  2.04           2.45 slow_cold  at most 6       extracted div8 and
nominal (ps)                                                                                phase_buf, divider bench
Phase spacing error, 20                      21.61 largest                  at most 6,      extracted div8 and
mismatch samples (ps)                                                       not met         phase_buf, divider bench
Latch offset after trim, 20                  4.34 largest                   at most 8       schematic, latch bench
mismatch samples (mV)
Logic bench, failed cases                    0 (17)                         0 (at least 6)  model at design values,
(cases run)                                                                                 Icarus, logic bench
Logic outputs unknown after                  0                              0               Icarus, logic bench
reset (bits)
===========================  ==============  =============  ==============  ==============  ========================

Both sign-off configurations ran the divider bench with div8 and phase_buf
extracted and the clock path ahead of div8 from its schematics, and gave the
same nominal phase spacing errors. The latch bench's trim and threshold searches
take a 2 ps step ceiling since commit 9a590a5 (design notes, section 8,
Crossed corners), and before it the largest offset over the same 20 samples
was 4.14 mV (run G).

The skew deck (``make skew``) places div8 and the eight phase buffers,
extracted, behind the interpolator and steps the code from 0 through 63 and
back to 0, with c5 moving 150 ps after c0. Over the 64 code changes at each
corner it gave the figures below (commit f462eaf at slow_cold, dd80017 at
slow_hot and fast_cold and e259bee at tt, schematic with div8 and phase_buf
extracted). No divider edge was gained or lost, so the divider did not slip at
any corner.

=======================================  ==============  =============  ==============  ====================
Figure                                   Minimum         Typical        Maximum         Limit
=======================================  ==============  =============  ==============  ====================
Divider edges gained or lost             0               0              0               0
Net phase step across a change (ps)      2.27 slow_cold  2.47 to 3.75   4.17 slow_cold  forward
Largest move in one divider period (ps)  -12.04          -8.38, +11.56  +15.68          within 19.125
                                         fast_cold                      fast_cold       (design)
=======================================  ==============  =============  ==============  ====================

The logic is taken through the kit's stock OpenROAD flow (platform
ihp-sg13g2) by ``flow/run.py``, the sign-off's flow bench, and the routed
design is timed with OpenROAD on the flow's extracted parasitics at the kit's
slow (1.08 V, 125 C) and fast (1.32 V, -40 C) standard-cell Liberty. Its
figures in run K are below. In run O, on the RTL with the training-logic
fixes, the setup slack came to -0.0244 ns at slow and +0.8606 ns at fast, the
hold slack to +0.2323 and +0.0715 ns, with no router or antenna violation in
14785 cells, so the slow setup row is on the pending list.

==========================  ============  ==========  ==============================
Figure                      Slow          Fast        Limit
==========================  ============  ==========  ==============================
Setup slack (ns)            +0.1084       +0.8590     at least 0, 3.2 ns clk312
Hold slack (ns)             +0.2187       +0.0578     at least 0
Router violations           0                         0
Antenna violations          0                         0
Derate (%)                  5                         at least 5
Cells                       14925
Cell area (um2)             259321
Flow CPU (s)                2416                      1200 (design), not met
==========================  ============  ==========  ==============================

The cell area leaves out the fillers. In a hand run of the flow on commit
e0c820a the worst setup path at slow ended in the LMS accumulator, and the
worst hold path at fast on the flop of slice 5's offset code. The logic is
pipelined, so a register read returns its word two word clocks after the
address (section 3.2). The flow's CPU time varies from run to run with the
router's passes: 2398 CPU s in run J and 6821 CPU s in the hand run of commit
e0c820a.

In idle the logic drops en_data. The samplers, taps and latches then keep half
their current, the VICs all of theirs, and the offset DACs stop. The clock
path, the demultiplexer's divider and clk312 run on, so the logic can count
the wake. The model bench runs the idle-and-wake deck (two slices with their
converters, eight samplers and VICs, the pads and the bias block on
transistors, far end sending) at its own corner and then idles and wakes
rx_logic on the model. Its figures are below. The first three rows come from
the model bench in run K, and the currents from the model bench at each
corner on commit eea0a83 at slow_hot and d164e13 at the others (schematic,
``signoff sim signoff/drole.toml model --corner C -j 1``), taken over the last
1.6 ns of the active run and of idle. The idle circuits have not changed
since.

===================================  ==============  ==============  ==============  =======================
Figure                               Minimum         Typical         Maximum         Limit
===================================  ==============  ==============  ==============  =======================
Settling after the wake (ns)         23.4 slow_hot   27.4            37.8 fast_cold  well under 100 (design)
Word clocks to the last errored      16              16              20 fast_cold    at most 128
word after the wake (model)
Codes changed by idle and wake       0               0               0               0
clk312 in idle (MHz)                 312.7           313.0           313.3 slow_hot
                                     fast_cold
Deck's vcc current, active (mA)      39.2 slow_hot   45.4            52.4 fast_cold
Deck's vcc current, idle (mA)        27.7 slow_hot   32.3            37.6 fast_cold
Deck's vdd current, active (mA)      3.10 slow_cold  3.69            4.06 fast_cold
Deck's vdd current, idle (mA)        2.23 slow_cold  2.73            2.99 fast_cold
===================================  ==============  ==============  ==============  =======================

Idle takes 28 to 29 % off the deck's vcc current at every corner (13.1 mA at
tt) and 25 to 28 % off its vdd current (0.96 mA at tt), and the bias block's
vdd current falls from 2.92 to 1.98 mA at tt (bias bench on commit d164e13,
schematic). The deck leaves out the clock path, which runs on unchanged in
idle, and six of the eight slices, so the saving of the whole lane was not
measured. At the fast-hot point (ff, bcs, vdd 1.26 V, vcc 2.625 V, 125 C) a
hand run of the deck outside sign-off gave 30.6 ns of settling. The lane bench
does not run the deck.

7.4 Drawn divider
-----------------

The divider bench in the configuration of the drawn divider (``signoff run
signoff/divider.toml`` in run K) gave the figures below, with div8 and
phase_buf extracted and no mismatch.

====================================  ==============  ==============  ===============  ====================
Figure                                Minimum         Typical         Maximum          Limit
====================================  ==============  ==============  ===============  ====================
Latch clock after the hold edge (ps)  240.7 slow_hot  246.2 to 248.5  251.7 fast_cold
div8 supply current (mA)              7.17 slow_cold  8.28            9.11 fast_cold
phase_buf supply current, each (mA)   4.11 slow_cold  4.86            5.45 fast_cold
Largest npn13G2 VCE (V)               1.253 slow_hot  1.413           1.552 fast_cold  at most 1.6 (design)
====================================  ==============  ==============  ===============  ====================

The first row gives the delay from each sampler's hold edge to its latch
clock, and its typical entry is the range over the eight slices at tt.

7.5 Rows not met
----------------

The specification row below is not met, and it stays on the project's
pending list with the best figure given here.

=================  ==================  ===========================  =======================
Row                Limit               Best figure                  State
=================  ==================  ===========================  =======================
Phase spacing, 20  at most 6 ps        6.85 ps with a duty-cycle    pending, the lane keeps
mismatch samples                       corrector ahead of div8,     its clock path without
                                       schematic                    the corrector
=================  ==================  ===========================  =======================

The phase spacing with mismatch was 21.61 ps with div8 and phase_buf
extracted (run K) and 16.09 ps on their schematics (``.ci/run`` on commit
8681fc6). The best figure came from a duty-cycle corrector (divider bench on
commit d98e8db), which was left out of the lane because the lane could not
wait for its loop to settle. The model against transistors, pending until
the interpolator's hysteresis pair, is met at every corner in run K, at
19.18 % at slow_hot against 20 %.

The model against transistors was 20.24 % at slow_cold before the
interpolator's hysteresis pair (run I, ``.ci/run`` on commit 8d1f816). Every
miss so far came with a trained second post-cursor of +1, which training
chose at both slow corners in run K as well.

The wake and logic flow rows are met in run K (section 7.3). The stretch rows
gate nothing. The eye height misses its stretch at every corner but tt, and
the timing margin meets its stretch at every corner.

The design figures below, which have no row of their own in the
specification, are not met either. Each carries the name of its entry in the
pending list.

==============================  =================  ========================  ==========================
Design figure                   Budget             Figure                    Source
==============================  =================  ========================  ==========================
Pad common-mode drop            at most 50 mV      57 mV at slow_hot         schematic, front-end bench
(frontend_pad_cm)
Receiver load on each data pad  50 ohm             34.2 to 74.2 ohm          schematic, extracted
(frontend_termination)                                                       divider, run K
Samplers' track time constant   at most 20 ps      20.6 ps at slow_hot       schematic, front-end
(frontend_track_tau)                                                         bench, run K
VIC tail headroom at slow_cold  at least 0.15 V    0.123 V at track start    schematic, front-end bench
(frontend_vic_tail)
sg13_lv terminal difference in  at most 1.32 V     1.40 to 1.56 V, 1.437 to  schematic, every corner
the TSPC demultiplexer                             1.542 V in idle
(demux_lv_max)
Currents in idle                samplers, taps     halved, VICs at full      schematic, idle-and-wake
(idle_currents)                 and latches off    current                   deck
sg13_lv terminal difference at  at most 1.32 V     1.385 V active, 1.350 V   schematic, idle-and-wake
a set tap leg's steering node                      in idle, fast_cold        deck
(tap_set_leg_node)
Latch bench with mismatch at    runs through       4 of 20 samples find no   schematic, latch bench,
fast_cold                                          operating point           commit 9a590a5
(latch_samples_fast_cold)
Tap gain against code           linear             INL 1.37 LSB and DNL      schematic, hand copies of
(tap_linearity)                                    0.40 LSB at tt, 2.01 and  the latch bench's slice,
                                                   0.62 LSB at slow_cold     commit 0435174; the model
                                                                             takes the measured gains
Sampling-instant spacing error  clock path         2.03 to 4.43 ps 2.4 ns    schematic, extracted
in the lane                     settled            after the clock's         divider, run K
(lane_sampling_spacing)                            arrival
Lane and model bench CPU        30 and 8 CPU       lane 1197 to 1560 s,      run K, beside the other
(cpu_budget)                    minutes a corner   model 747 to 906 s        benches
Flow CPU (flow_cpu)             20 CPU minutes     2416 CPU s                run K
==============================  =================  ========================  ==========================

The demultiplexer and front-end figures come from schematic runs recorded in
the design notes, section 8, and the idle figures from the model bench's
idle-and-wake deck (design notes, sections 4.1 and 4.2). Every VCE above 1.4 V
in the divider bench (section 7.4) is in the phase buffers' A pairs, whose
bases are the phase lines from div8's emitter followers. Those bases are held
at low impedance at the four corners, with an avalanche loop gain of at most
0.045 against 1 at fast_cold (design notes, section 8, Crossed corners). In run K the lane bench
took 1197 to 1560 CPU s and the model bench 747 to 906 CPU s, each beside the
run's other benches on 8 cores.

The parts below are not built yet and stay on the pending list.

=====================  ========================================================================
Part                   State
=====================  ========================================================================
fault_layout_detour    a 190 um detour on one phase line gives 2.75 ps of spacing error,
                       which the 6 ps row does not catch, so the layout fault in CI is the
                       LVS-caught phase swap
signoff_time           ``make signoff-time`` is written and has not been run
review_L10             the TSPC demultiplexer's q3 output latches dip when a bit stays 1; a
                       static demultiplexer, keepers with an output flop and static word
                       flops gave errors in the block's own bench
=====================  ========================================================================

8 Layout
========

div8 and phase_buf are drawn by ``layout/div8.py`` and ``layout/phase_buf.py``
with klayout.db from the kit's PCells, and every bench simulates their
extracted netlists. div8 places the four CML latches of its ring in a row at a
32 um pitch and carries the eight phases on a 300 um bus of Metal4 lines
between two vss shields. The eight phase buffers are tapped along that bus.
Each phase buffer is 30.8 um wide and 63.4 um tall, so the eight take 246 um of
the bus.

The configuration of the drawn divider checked both cells in run G with the
results below, and the layouts have not changed since. Run K passed the same
DRC, LVS and extraction checks.

=====================================  ==========================  ==========================
Figure                                 div8                        phase_buf
=====================================  ==========================  ==========================
DRC, the kit's KLayout deck            no violation                no violation
LVS against the schematic              53 devices, 13 ports match  50 devices, 15 ports match
Wiring capacitance (capacitance only)  483.1 fF                    180.8 fF
Area (um2)                             23960                       1953
=====================================  ==========================  ==========================

The area of div8 is that of its bounding box, which the phase bus sets.
Antenna and density rules were not run on phase_buf, as its layout datasheet
records. The layout datasheets (div8 layout: datasheet, and phase_buf: drawn
layout) give the ports, the extracted capacitance of each net and the balance
of each differential pair.

.. image:: div8_layout.png

.. image:: phase_buf_layout.png

Both pictures are drawn by ``layout/plot.py`` (``make plots``) with the kit's
layer colours, from the layouts of commit df69310.

The logic is placed and routed by the kit's stock OpenROAD flow with the
settings of ``flow/``, from its standard cells at 45 % core utilisation. The
hand run of ``flow/run.py`` on commit e0c820a gave the routed logic below, with
14521 cells in 253639 um2 of cell area, no router or antenna violation and the
timing of section 7.3. The picture is drawn by ``layout/plot.py`` (``make
logic_plot``) from that run's 6_final.gds.

.. image:: logic_layout.png

9 Plots
=======

The loss of the channel model is shown below. It was drawn by
``model.channel --plot`` (``make channel``) and committed with commit 52b6fdc,
from the RLGC model and from an ngspice AC analysis of the SPICE ladder that
the benches simulate.

.. image:: channel_loss.png

The eye at the latch inputs at tt is shown below. Each point is the
differential summing-node voltage of one slice at one compared decision,
filled for the transistor run and open for the model without noise or jitter
on the same bits and codes. It was drawn by ``make eye`` from the decision
record of the lane bench at tt in run K (schematic, div8 and phase_buf
extracted), and it gives the same eye and model eye as section 7.2 gives for
tt.

.. image:: eye_latch.png

The margin map at tt is shown below above the model's bathtub at the same
codes, both against the phase from the trained code. The map comes from the
logic's margin scan on the model, read from the MARGIN_MAP registers. It is
noise-free and takes slice 7 alone, with errored points dark. The bathtub is
the model's estimated error probability with 5 mV rms noise and 1 ps rms
jitter over every slice. Both come from the model bench at tt in run K
(model with the block figures that the same run measured) and were drawn by
``make margin_plot``.

.. image:: margin_scan.png
