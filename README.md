# Drole

Drole is receive-side PHY IP for a board-level chip-to-chip port on IHP SG13G2. It receives one 10 Gb/s NRZ
data lane with a forwarded 5 GHz quadrature clock, equalises it with an eight-way interleaved, discrete-time,
linear four-tap FIR, and delivers the data as 32-bit words at 312.5 MHz, which the logic widens to 128 bits at
78.125 MHz. npn13G2 current-mode circuits on vcc (2.5 V) carry the fast path, and sg13_lv CMOS on vdd (1.2 V)
carries bias, DACs, the demultiplexer and the logic.

The SystemVerilog logic (`rx_logic`) trims the offsets, frames the word on a 32-bit marker, centres the
sampling phase and adapts the taps by sign-sign LMS. At each corner the lane bench measures the blocks on
transistors, builds the Python model from those figures, lets the logic train on the model in Icarus, and then
runs the whole transistor lane with the codes that the logic found.

## Block diagram

```
 pad  --rx_term--+--> sampler[0..7] --> vic[0..7] ==rails==> tap[k][pre,cur,post1,post2]
                 |     3 UI track,        diode rails          translinear cells,
                 |     5 UI hold          from vcc             4-bit legs and sign
                 |                                                   |
                 |                             latch[k] + offset_dac[k] <-- summing loads
                 |                                   |
                 |                             cml2cmos[k] --> demux --> q[31:0], clk312
                 |                                                ^
 clk I/Q --rx_term--clk_amp x2--> interp --> div8 --> phase_buf[0..7] (track and latch clocks)
                                  6-bit DAC   8 phases       |
                                              at 1.25 GHz    +--> cml2cmos --> capture clocks
```

Slice k takes its pre-cursor from VIC k+1, its cursor from VIC k and its post-cursors from VICs k-1 and k-2.
The design notes in `doc/` give the level plan, the clocking, every block's ports and each design failure with
its cause and fix; the design review there lists the review findings and what covers each.

## Results

All figures below come from schematic simulations of the blocks in `spice/` with the kit's models. None comes
from the model (not built yet) or from an extracted layout (none drawn yet). They come from two sign-off runs of
CI (`make test` on a clean clone with an empty HOME, on 8 cores):

- Run A, on commit 9416972: every row that signoff judged. Its lane bench runs each deck under one integration
  setting, and the sampling runs at fast_cold and slow_hot stall under it, so those two corners give no lane
  figures in this run. It ended SIGNOFF OPEN after 42 minutes and 136 CPU minutes.
- Run B, on commit 3f9a365, whose lane bench reran a stalled deck under other settings: the lane at fast_cold and
  slow_hot, from such reruns. signoff takes no figure from a command whose output records a stall, so these
  figures stand here only, as the bench printed them.

Each lane run is a noiseless transient with a fixed PRBS7 stimulus: 128 bits were compared at each corner, which
shows that the lane carries data there and proves no error rate.

| Figure | Corner | Value | Limit | Run, bench |
|---|---|---|---|---|
| PRBS7 errors | tt | 0 of 128 bits, correlation 1.0 | 0 | A, lane |
| Eye height at the latch inputs | tt | 71.2 mV | 50 mV at the slow corners | A, lane |
| Energy per bit, both supplies | tt | 40.5 pJ/bit | 50 pJ/bit | A, lane |
| Largest block current | tt | phase_buf, 38.8 mA from vcc | | A, lane |
| Sampling-instant spacing error | tt | 0.50 ps | 6 ps for the divider's phases | A, lane's sampling run |
| PRBS7 errors, eye, energy | slow_cold | 0 of 128 bits, 67.4 mV, 33.3 pJ/bit | 0, 50 mV | A, lane |
| PRBS7 errors, eye, energy | fast_cold | 0 of 128 bits, 53.6 mV, 48.5 pJ/bit | 0 | B, lane rerun (not taken by signoff) |
| PRBS7 errors, eye, energy | slow_hot | 0 of 128 bits, 87.1 mV, 33.6 pJ/bit | 0, 50 mV | B, lane rerun (not taken by signoff) |
| Latch offset after trim, 20 mismatch samples | tt | 4.14 mV at most | 8 mV | A, latch |
| Interpolator INL over 64 codes | tt / slow_hot / slow_cold / fast_cold | 1.23 / 8.73 / 12.8 / 1.41 ps | 8 ps | A, interp (slow_hot, slow_cold unmet) |
| Interpolator backward steps | tt / slow_hot / slow_cold / fast_cold | 0 / 10 / 12 / 0 | 0 | A, interp (slow_hot, slow_cold unmet) |
| Phase spacing error, nominal | tt / slow_hot / slow_cold / fast_cold | 0.11 / 0.14 / 0.23 / 0.08 ps | 6 ps | A, divider |
| Phase spacing error, mismatch | tt, 20 samples | 16.7 ps at most | 6 ps | A, divider (unmet) |
| Latch clock after the hold edge | tt / slow_hot / slow_cold / fast_cold | 250 / 244 / 247 / 256 ps | 250 +- 15 ps | A, divider |

The lane's codes come from the bench's own zero-forcing choice on the channel model's pulse response: at tt
interpolator code 19, taps -1, -7 and 0 fifteenths of the cursor, offset code 32. The interpolator's INL at the
slow corners worsened when its retiming flops gained a flow-through mode for power-up; the design notes give the
cause. The rows that are not met, and every part of the specification not built yet, are listed in
`signoff/pending`, which CI prints. The design notes record each design failure with its cause and fix.

## Use

Two commands do all the set-up on a fresh machine and run the design:

```
make lane     # block runs, training by the logic on the model, and the whole transistor lane at tt
make test     # unit tests, then the sign-off run
```

`make test` ends with `signoff run signoff/drole.toml`. The `signoff` command is a tool that this project
needs and does not contain: it judges every bench against the specification at every corner. Only a last line
of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list.

`make sim BENCH=latch CORNER=slow_cold` runs one bench at one corner while designing (benches: lane, model,
latch, interp, divider, logic). `.venv/bin/python tb/run.py` runs the logic bench alone, `make crossed` runs
each block's shortest bench at the crossed corners outside CI, and `make channel` regenerates the channel ladder
and its plot.

## Tools

ngspice 45 with the IHP SG13G2 models under `$PDK_ROOT`, Icarus Verilog 13 (`iverilog`, installed by CI from
Debian where it is missing), GNU make, Python 3 with the packages in `requirements.txt` (numpy, scikit-rf,
matplotlib, scipy, pytest and cocotb, installed into `.venv` by make), and `signoff`. Yosys with `read_slang`
checks that the logic synthesises.

## Layout of the sources

| Folder | Contents |
|---|---|
| spice/ | one subcircuit per block and the lane's top level; the interpolator's netlist is generated by the script beside it |
| rtl/ | the training logic, rx_logic and its modules, in SystemVerilog |
| tb/ | the logic's self-checking cocotb bench and the training run that the lane and model benches call |
| benches/ | block decks, the lane and model bench, the block runs for the model, the crossed corners, the bench transmitter and the generated channel |
| benches/behavioural/ | stand-in blocks used to develop the lane bench, never by a sign-off row |
| model/ | channel model, lane model, statistical eye, PRBS, stimulus and measurement code |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | design notes, design review and plots |
