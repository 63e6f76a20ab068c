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
R1     blocking  LMS adapted at the power-up      Coarse centring with preset      Logic bench (tb/run.py): eight start phases
                 phase converged to a bad pre-    taps, LMS, then fine centring,   12.5 ps apart, each trained and framed, with
                 cursor and a 0.2 UI window       repeated at most three rounds    its opening within 10 % of the 0 ps run and the
                                                                                   same codes within one step.
R2     blocking  Framing taken once from an       32-bit marker, reference PRBS7,  Logic bench cases code_wrap_framed and
                 unequalised marker slipped one   framing from the PRBS7 locked    margin_scan_framing: 64 words bit-exact with
                 bit, centring could pick the     on decisions, centring on the    the word start at the marker's end.
                 gap between the two eyes         longest circular run in one UI
R3     blocking  The model had no clock-to-data   t_skew measured on transistors   The lane and model benches measure every
                 delay, so it sampled about 50    at each corner, comparison       slice's sampling instant on transistors, t_skew
                 ps late                          offset found by correlation      among them, and the model takes them. The lane
                                                                                   bench prints model_eye_mv and margin_error_pct
                                                                                   beside the transistor eye.
R4     serious   A latch clock formed as the      phase_buf slows two phases,      Divider bench: lat rising against trk falling
                 plain mean of two sharp phases   sums them and sharpens the       and the count of lat crossings per period.
                 sits at zero for 80 ps           mid-phase
R5     blocking  Hold pull-down from the pad      Pull-down for at most 50 mV of   Front-end bench at slow_cold and slow_hot: pad
                 dropped the pad by 125 mV and    pad drop, track tau at most 20   common-mode drop, VIC tail voltage, track time
                 starved the VIC tails            ps, hold cap near 150 fF         constant and droop.
R6     serious   A 63-to-0 code step could pass   Code bits retimed at the DAC     Interpolator bench: the code bits move 150 ps
                 through code 32 and slip a bit   and decoded per quadrant         apart through every carry and the wrap, and it
                                                                                   counts backward steps over all 64 codes (none
                                                                                   at tt). The skew deck (make skew) puts div8 and
                                                                                   the phase buffers, extracted, behind it under
                                                                                   the same skew and counts their edges and steps
                                                                                   through every carry and the wrap. No edge was
                                                                                   gained or lost at tt with either bit first, or
                                                                                   at slow_hot, slow_cold and fast_cold (design
                                                                                   notes 8, Clock path). Mismatch and the crossed
                                                                                   corners were not run.
R7     serious   vdd-domain DACs drove nodes      npn13G2 cascodes between every   Every block deck prints its largest sg13_lv
                 near 2.3 V through sg13_lv       vdd-domain DAC and its vcc-      terminal difference and npn13G2 VCE.
                 devices                          domain node                      make stress is not written yet.
R8     blocking  Plain CML pairs blending square  Linear clock amplifier,          interp bench driven by the real clk_amp at
                 currents gave 11 to 14 ps INL    degenerated interpolator pairs,  every corner: INL 1.05, 0.92, 1.54 and 1.46 ps
                                                  limiter before the divider       at tt, slow_hot, slow_cold and fast_cold with
                                                                                   no backward step (schematic, interp bench on
                                                                                   commit d913233). Divider bench driven by the
                                                                                   interpolator at codes 8, 24, 40 and 56.
R9     serious   The agreement row compared a     The model runs noise-free on     The lane bench runs the model noise-free on the
                 noiseless eye with a 1e-12       the transistor run's own bits    transistor run's own decisions
                 figure                           and codes                        (margin_error_pct). Tests: an equal waveform
                                                                                   gives 0 %, a 25 % gain error 25 %, and the
                                                                                   model follows the slices and bits that it is
                                                                                   given.
R10    serious   The current budget left out      Full budget of about 36 pJ/bit   The lane bench prints the supply current of
                 taps, buffers, converters and                                     every block beside energy_pj: 40.7 pJ/bit at
                 terminations                                                      tt, phase_buf the largest at 38.8 mA, in
                                                                                   run K of the README.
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
S1     serious   In idle the sampler and VIC      Keep the follower bases pulled   The idle-and-wake deck (wake_figures in
                 currents stop, the hold node     down and a small VIC current     benches/blocks.py, section 4.2 of the design
                 and the VIC emitter float up,    flowing in idle, and check       notes) keeps the samplers at half and the
                 and the sg13_lv tail drain       device voltages at the fast-hot  VICs at full current in idle. At the fast-hot
                 passes 1.32 V                    point from an idle-and-wake      point the VIC emitters stayed at 1.20 V and
                                                  deck                             the slices' largest sg13_lv difference was
                                                                                   1.30 V (schematic). The currents that were
                                                                                   to stop are halved, a design-notes row.
S2     serious   The wake row sees only the       Simulate bias, sampler, VIC,     The model's wake run gives random decisions
                 logic's latency, because the     tap and latch from idle to       until wake_settle_ns after en_data rises, and
                 model applies full gain as       settled at each corner and pass  the model and lane benches measure it with the
                 soon as enable rises             the settling time to the model   idle-and-wake deck at their own corner
                                                                                   (23.4 to 37.8 ns over the four corners).
S3     serious   A margin scan can leave the      A signed turn count in the code  Logic bench case margin_scan_framing: the scan
                 word misframed by two bits       stepper, every scan returns      returns with zero net turns and the words stay
                 with every code correct          with zero net turns, and the     framed. The model and lane benches scan once
                                                  logic bench checks framing       after training at every corner and print
                                                  after a scan                     margin_scan_net_turns and margin_scan_framed.
S4     serious   The self-synchronising checker   Count every all-zero 128-bit     Logic bench case stuck_at_zero_errored: a word
                 reports a lane stuck at zero as  word as errored, for both        bus held at zero counts errored words.
                 error-free, and the margin scan  patterns, and use that count in
                 maps a shut region as open       centring and the margin scan
=====  ========  ===============================  ===============================  ===============================================

3 Review of the first lane
==========================

The first transistor lane was reviewed from its netlists, its sign-off run's
decks and logs, and hand runs of the stalled decks. The table below gives each
finding with the run or test that covers it now.

=====  ========  ===============================  ===============================  ===============================================
Id     Severity  Failing case                     Fix                              Covered by
=====  ========  ===============================  ===============================  ===============================================
L1     blocking  The fast_cold and slow_hot       The far end rests at             Lane bench at all four corners in the sign-off
                 sampling runs stalled in the     differential zero until the      run, with no stall (a stall fails the bench).
                 power-up, with the latch of      clock pads settle, in every
                 slice 0 tipping over slowly      lane run
                 while the data pad sat off zero
L2     blocking  About 114 CPU s per simulated    Far end reaching the pads as     The lane and model benches print cpu_s, and CI
                 ns after the far end starts,     the power-up ends, far-end       prints its CPU time. The 30-minute lane budget
                 about 40 CPU minutes a lane      clocks and data without PWL      is not met and stands in the pending list as
                 corner                           corners, compared span from the  cpu_budget.
                                                  first word sampled after the
                                                  clock ran
L3     blocking  Up to 16.7 ps of spacing error   AC coupling after clk_amp and    Divider bench, 20 mismatch samples at tt. With
                 over 20 mismatch samples,        ahead of the limiter, a          the corrector the duty error met 2 ps and the
                 mostly a 5 GHz duty error from   duty-cycle corrector (dcc) with  spacing reached 6.90 ps, but the lane could not
                 rx_term, clk_amp and the         a large sg13_lv sensor           wait for its loop to settle, so the lane keeps
                 interpolator                                                      the old path and phase_spacing stays pending
                                                                                   with its attempts.
L4     serious   Interpolator INL 12.8 ps at      Flops with the enable merged     interp bench at all four corners, which prints
                 slow_cold and 8.7 ps at          into the gate that ck meets and  flop_settle_ns and reads each code 1.5 to 1.7
                 slow_hot, the retiming flops     a weakly cross-coupled slave     ns after its retiming edge.
                 read before they settled
L5     serious   An sg13_lv device in the         Static inputs on the rail side   interp bench lv_max at every corner, from
                 interpolator at 1.36 V (tt) and  of each series stack, a larger   model/stress.py.
                 1.45 V (fast_cold)               enable inverter
L6     serious   Code choice summed residual ISI  The model keeps 64 UI of pulse   Model tests with a long-tailed pulse whose
                 over -3 to +10 UI only           response                         worst-case opening is known, and the span check
                                                                                   of the lane model.
L7     minor     The stated trace gives 9.3 dB    The channel keeps 14 dB and      The channel test of the loss at 5 GHz.
                 at 5 GHz with smooth copper,     states the roughness it implies
                 not 14 dB
L8     serious   TSPC capture nodes at 1.40 to    Static capture flops and output  Not mended. A static demultiplexer reached
                 1.56 V across an sg13_lv device  latches                          1.344 V at fast_cold and gave errors at tt,
                                                                                   keepers on the TSPC nodes left 1.48 to 1.55 V,
                                                                                   and static flops with word flops (attempt 3)
                                                                                   reached 1.420 V at fast_cold and gave 54
                                                                                   errors at slow_cold, so the lane keeps TSPC.
                                                                                   Pending as demux_lv_max.
L9     minor     phase_buf takes 38.8 mA at tt    None needed for the 50 pJ/bit    The lane bench prints the supply current of
                                                  limit                            every block.
L10    minor     Output latches dip when a bit    Output latches that hold a       Not mended: the static demultiplexer that was
                 stays 1, inside the logic's      steady bit, with a registered    to fix it gave 5 dips and 2 errors at tt in its
                 setup window at slow corners     word load                        own bench, a flop for q3 took the dips away
                                                                                   but settled the word 0.83 ns before clk312,
                                                                                   and word flops on every output (attempt 3)
                                                                                   gave no dip and 1.167 ns at fast_cold but 54
                                                                                   errors at slow_cold. Pending as review_L10.
L11    serious   With no forwarded clock div8     div8 static without a clock, or  No-clock deck (make noclock): with the pads at
                 free-runs near 8.6 GHz and       the logic holding its state      rest div8 ran at 2577 MHz at tt before the
                 clk312 near 540 MHz              until the clock is in range      fix, and with the interpolator's hysteresis
                                                                                   pair it holds still at all four corners, at
                                                                                   rest and after an 8 ns clock burst. Logic
                                                                                   bench case clock_removed_restored: clk312
                                                                                   stopped for 500 ns after training, codes and
                                                                                   every register but the running counts kept,
                                                                                   64 words bit-exact after it.
=====  ========  ===============================  ===============================  ===============================================

4 Review of the revised plan
============================

The revised plan was read again with the present circuits. The table below
gives each finding with the run or test that covers it now.

=====  ========  ===============================  ===============================  ===============================================
Id     Severity  Failing case                     Fix                              Covered by
=====  ========  ===============================  ===============================  ===============================================
V1     blocking  clk312 came from a gated flop,   The word clock comes from the    The TSPC demultiplexer retimes its select
                 so idle stopped the logic        demultiplexer's ungated          copies on ungated clocks and gates only the
                                                  divider, only the capture        capture and output latch clocks. The idle-and-
                                                  clocks are gated                 wake deck counts clk312 in idle: 3 rising
                                                                                   edges in 9.2 ns, 313.0 MHz at tt.
V2     serious   A register write of en_clk = 0   en_clk rises at reset release    Logic bench case control_writes_keep_clock:
                 stops clk312 and can never be    and no register can drop it      every control address written three ways with
                 undone                                                            en_clk high.
V3     serious   A fixed warm-up could compare    Compare from the first word      The lane bench prints clock_arrival_ns,
                 bits sampled before the divider  whose oldest bit was sampled     clock_ran_ns and first_bit_ns, with tests of
                 ran                              after the clock ran              the compared span.
V4     serious   The interp bench read codes      Retiming flops that settle       interp bench flop_settle_ns: 0.46 ns at
                 0.75 to 0.95 ns after the        within 0.7 ns of ck at           slow_cold (schematic).
                 retiming edge                    slow_cold
V5     blocking  The whole CI came to 317 to 365  Budgets from the measured cost   CI prints its CPU time and the lane and model
                 CPU minutes                      per ns, the block fault aimed    benches their cpu_s. Over budget, on the
                                                  at the nominal divider row       pending list as cpu_budget.
V6     minor     An npn13G2 sensing pair has      The dcc sensor is a large        Divider bench with the corrector, 20 mismatch
                 about 3.5 mV sigma whatever its  sg13_lv pair                     samples: duty error at most 1.66 ps (schematic,
                 size                                                              tt). The corrector is not in the lane, see L3.
=====  ========  ===============================  ===============================  ===============================================

5 Review of landed main
=======================

Landed main was reviewed at commit 0435174 from a clean clone run with an
empty HOME on 8 cores. The lane configuration ended SIGNOFF OPEN with one
failing row and the divider's SIGNOFF PASS, in 6632 s of CI's 7200 s. The
table below gives each finding with the run or test that covers it now.

=====  ========  ===============================  ===============================  ===============================================
Id     Severity  Failing case                     Fix                              Covered by
=====  ========  ===============================  ===============================  ===============================================
M1     blocking  Phase spacing with mismatch      Static trims set by training: a  Not mended. Divider bench, 20 mismatch samples
                 21.61 ps against 6 ps, HBT       duty trim in the interpolator    at tt (row phase_spacing), on the pending list.
                 mismatch that sizing cannot      and a hold-edge trim in each
                 reduce                           phase buffer
M2     serious   Idle keeps half the current of   Tails off in idle, with the      Not mended. The idle-and-wake deck prints the
                 the samplers, taps and latches   floating nodes held at safe      idle and active supply currents (model bench),
                 and all of the VICs', where the  levels                           pending as idle_currents.
                 specification gates them
M3     serious   TSPC demultiplexer nodes reach   Static flops and latches sized   Demultiplexer block bench (benches/crossed.py
                 1.40 to 1.56 V, and q3 outputs   for the 400 ps phase at          --block demux, and --stress for the fast-hot
                 dip                              slow_cold                        point), pending as demux_lv_max and review_L10.
M4     blocking  CI came to 6632 s of its 7200    Block decks run once a corner    .ci/run prints its wall and CPU time;
                 s, and CI's run of commit        and shared by the lane, model    tests/test_shared_runs.py (a second bench takes
                 9e520fc did not end within it    and interp benches; the flow     a copy, a failed run is not reused, a garbled
                                                  built beside the sign-off        entry fails) and tests/test_flow_reports.py
                                                                                   (a build is reused only with the same inputs);
                                                                                   make signoff-time for two cores.
M5     minor     The model bench's planted        Shared block runs make its       [[fault]] track_wire_load on timing_margin in
                 fault was not in the             rerun cheap                      the lane's configuration: 0.233 UI at tt by
                 configuration                                                     hand (design notes, section 8, Faults).
M6     minor     layout/div8.py used pya and      klayout.db in both               make layout draws the same div8 GDS as before
                 layout/phase_buf.py klayout.db                                    the change (KLayout's LayoutDiff, by hand);
                                                                                   tests/test_div8_layout.py builds it.
=====  ========  ===============================  ===============================  ===============================================

6 Testbench of the training logic
=================================

An independent testbench ran rx_logic on the RTL of commit 0435174 under
Verilator 5.046 and Icarus 13, with a behavioural lane of eight slices with
offsets, a four-tap FIR, noise and an eye over 16 interpolator codes. The
table below gives each fault it found with the logic bench case that catches
it now.

=====  ========  ===============================  ===============================  ===============================================
Id     Severity  Failing case                     Fix                              Covered by
=====  ========  ===============================  ===============================  ===============================================
T1     serious   An LMS time-out left sslms       train_seq aborts sslms,          Logic bench case lms_timeout_retrain
                 waiting with slice 7 on its      phase_centre and margin_scan     (Verilator): garbage through the LMS step to
                 threshold and taps, so a         whenever a step ends other than  failure code 4, then one retraining on a clean
                 retraining trimmed slice 7       by its done signal               lane, every trimmed code within one of the
                 eight codes off                                                   first trim.
T2     serious   A start in Failed or Done only   A start in Done or Failed goes   Logic bench cases restart_from_failed and
                 returned to Idle, so one         straight to Trim with the        restart_from_done: one CONTROL write, then
                 CONTROL write left the lane      actions of a start in Idle       step 1, busy and the new PRESET in the shared
                 idle and kept the old PRESET                                      taps.
T3     serious   PRBS7 with no marker, read with  Failure code 6 when the framing  Logic bench cases false_marker_failed and
                 an unsure bit after each edge,   shift is beyond 3 bits           marker_leads_framed (Verilator): no marker
                 showed a false marker, and                                        with one unsure bit after each edge ends in a
                 training ended framed 24 bits                                     failure code, and a marker at each of 32 bit
                 off with no failure                                               positions frames with one unsure bit.
T4     minor     Each wake counted errors on a    Counting resumes 24 word clocks  Logic bench case wake_counts_clean
                 clean lane from bits captured    after en_data rises              (Verilator): idle with zeros and with random
                 in idle                                                           bits, ERRORS and ERRORED_WORDS unchanged over
                                                                                   64 clean words after each wake.
T5     minor     Seed 7F also reads as feedback   Datasheet section 5.3 puts       No bench covers it. Documents only.
                 bits first, seven bits later,    seven ones first after the
                 which ends in code 6 on landed   marker
                 logic (Icarus, tt)
=====  ========  ===============================  ===============================  ===============================================
