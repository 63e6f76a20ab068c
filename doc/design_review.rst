==========================================
Drole receive lane: design review findings
==========================================

1 Review of the plan
====================

The plan was reviewed before any design work. The review worked concrete cases
by hand and with a rough NumPy channel model, and ran no circuit simulation. The plan carries the fix of every finding. The
table below gives each finding, its failing case, its severity, the fix and
what covers it in this project today. A finding with no covering test or run
says so.

=====  ========  ===============================  ===============================  ===============================================
Id     Severity  Failing case                     Fix                              Covered by
=====  ========  ===============================  ===============================  ===============================================
R1     blocking  LMS adapted at the power-up      Coarse centring with preset      Nothing yet. The training logic is not built,
                 phase converged to a bad pre-    taps, LMS, then fine centring,   and its start-phase cases stand in the pending
                 cursor and a 0.2 UI window       repeated at most three rounds    list.
R2     blocking  Framing taken once from an       32-bit marker, reference PRBS7,  Nothing yet. The logic is not built.
                 unequalised marker slipped one   framing from the PRBS7 locked
                 bit, centring could pick the     on decisions, centring on the
                 gap between the two eyes         longest circular run in one UI
R3     blocking  The model had no clock-to-data   t_skew measured on transistors   The lane bench measures every slice's sampling
                 delay, so it sampled about 50    at each corner, comparison       instant on transistors and prints t_skew, and
                 ps late                          offset found by correlation      finds its comparison offset by correlation.
                                                                                   The model that adds t_skew is not built.
R4     serious   A latch clock formed as the      phase_buf slows two phases,      Divider bench: lat rising against trk falling
                 plain mean of two sharp phases   sums them and sharpens the       and the count of lat crossings per period.
                 sits at zero for 80 ps           mid-phase
R5     blocking  Hold pull-down from the pad      Pull-down for at most 50 mV of   Front-end bench at slow_cold and slow_hot: pad
                 dropped the pad by 125 mV and    pad drop, track tau at most 20   common-mode drop, VIC tail voltage, track time
                 starved the VIC tails            ps, hold cap near 150 fF         constant and droop.
R6     serious   A 63-to-0 code step could pass   Code bits retimed at the DAC     Interpolator bench: the code bits move 150 ps
                 through code 32 and slip a bit   and decoded per quadrant         apart through every carry and the wrap, and it
                                                                                   counts backward steps over all 64 codes (none
                                                                                   at tt). No deck puts the divider behind it and
                                                                                   counts its edges yet; that is pending.
R7     serious   vdd-domain DACs drove nodes      npn13G2 cascodes between every   Every block deck prints its largest sg13_lv
                 near 2.3 V through sg13_lv       vdd-domain DAC and its vcc-      terminal difference and npn13G2 VCE.
                 devices                          domain node                      make stress is not written yet.
R8     blocking  Plain CML pairs blending square  Linear clock amplifier,          Interpolator bench driven by the real clk_amp
                 currents gave 11 to 14 ps INL    degenerated interpolator pairs,  (INL 1.23 ps at tt, schematic; 8.73 and 12.8
                                                  limiter before the divider       ps at slow_hot and slow_cold, pending), divider
                                                                                   bench driven by the interpolator at codes 8,
                                                                                   24, 40 and 56.
R9     serious   The agreement row compared a     The model runs noise-free on     The measurement test with a synthetic latch
                 noiseless eye with a 1e-12       the transistor run's own bits    voltage (0 % for an equal waveform, 25 % for a
                 figure                           and codes                        25 % gain error). The row waits for the model.
R10    serious   The current budget left out      Full budget of about 36 pJ/bit   The lane bench prints the supply current of
                 taps, buffers, converters and                                     every block beside energy_pj: 40.5 pJ/bit at
                 terminations                                                      tt on schematics, phase_buf the largest at
                                                                                   38.8 mA, in run A of the Results.
R11    blocking  A whole CI run came to 195 to    200 CPU minutes with faults,     The lane bench prints its CPU seconds and CI
                 299 CPU minutes                  short block benches, the lane    prints its core count, wall time and CPU time.
                                                  cut to warm-up and 127 bits      The make target for the time on two cores is
                                                                                   not written yet.
=====  ========  ===============================  ===============================  ===============================================

2 Second review
===============

A second review read the plan and the specification and worked four more cases
by hand. The table below keeps each case that holds for this design.

=====  ========  ===============================  ===============================  ===============================================
Id     Severity  Failing case                     Fix                              Covered by
=====  ========  ===============================  ===============================  ===============================================
S1     serious   In idle the sampler and VIC      Keep the follower bases pulled   Not built. An operating point of rx_term,
                 currents stop, the hold node     down and a small VIC current     sampler and VIC with their bias stopped and
                 and the VIC emitter float up,    flowing in idle, and check       one pad at vcc put the VIC tail drain at
                 and the sg13_lv tail drain       device voltages at the fast-hot  1.57 V at tt and 1.83 V at the fast-hot point
                 passes 1.32 V                    point from an idle-and-wake      (schematic, a scratch deck). The rule is in
                                                  deck                             the idle description of the design notes, and
                                                                                   the case is on the pending list.
S2     serious   The wake row sees only the       Simulate bias, sampler, VIC,     Not built. The model and idle are pending.
                 logic's latency, because the     tap and latch from idle to
                 model applies full gain as       settled at each corner and pass
                 soon as enable rises             the settling time to the model
S3     serious   A margin scan can leave the      A signed turn count in the code  Not built. The logic is pending.
                 word misframed by two bits       stepper, every scan returns
                 with every code correct          with zero net turns, and the
                                                  logic bench checks framing
                                                  after a scan
S4     serious   The self-synchronising checker   Count every all-zero 128-bit     Not built. The logic is pending.
                 reports a lane stuck at zero as  word as errored, for both
                 error-free, and the margin scan  patterns, and use that count in
                 maps a shut region as open       centring and the margin scan
=====  ========  ===============================  ===============================  ===============================================
