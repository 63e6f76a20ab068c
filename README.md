# Drole

Drole is receive-side PHY IP for a board-level chip-to-chip port on IHP SG13G2. It receives one 10 Gb/s NRZ
data lane with a forwarded 5 GHz quadrature clock, equalises it with an eight-way interleaved, discrete-time,
linear four-tap FIR, and delivers the data as 32-bit words at 312.5 MHz, which the logic widens to 128 bits at
78.125 MHz. npn13G2 current-mode circuits on vcc (2.5 V) carry the fast path, and sg13_lv CMOS on vdd (1.2 V)
carries bias, DACs, the demultiplexer and the logic.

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
The design notes (doc/design_notes.rst) give the level plan, the clocking and every block's ports.

## Results

The table below gives the figures met so far. Every figure names the run that made it and whether it comes
from the model or the schematic. Nothing here comes from an extracted layout yet.

| Figure | Value | Limit | Source |
|---|---|---|---|
| PRBS7 errors at tt | pending | 0 | schematic, lane bench |

The rows that are not met, and every part of the specification not built yet, are listed in `signoff/pending`,
which CI prints.

## Use

Two commands do all the set-up on a fresh machine and run the design:

```
make lane     # the whole transistor lane at tt, with its figures
make test     # unit tests, then the sign-off run
```

`make test` ends with `signoff run signoff/drole.toml`. The `signoff` command is a tool that this project
needs and does not contain: it judges every bench against the specification at every corner. Only a last line
of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list.

`make sim BENCH=latch CORNER=slow_cold` runs one bench at one corner while designing, and `make channel`
regenerates the channel ladder and its plot.

## Tools

ngspice 45 with the IHP SG13G2 models under `$PDK_ROOT`, GNU make, Python 3 with the packages in
`requirements.txt` (installed into `.venv` by make), and `signoff`.

## Layout of the sources

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit per block, and the lane's top level |
| benches/ | block decks, the lane bench, the bench transmitter and the generated channel |
| benches/behavioural/ | stand-in blocks used to develop the lane bench, never by a sign-off row |
| model/ | channel model, PRBS, stimulus and measurement code |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests, with their inputs in tests/cases/ |
| doc/ | design notes, design review and plots |
