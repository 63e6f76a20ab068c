# ------------------------------------------------------------------------------
# test_wake_deck.py  idle and wake deck figures on known records
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import blocks                                   # noqa: E402
from blocks import BlockError                   # noqa: E402
from model import stress                        # noqa: E402
from model.waves import WaveError, make_waves   # noqa: E402

VDD = 1.2
PERIOD = blocks.PERIOD
IDLE = 20e-9
WAKE = 40e-9
END = 100e-9
GAIN = 0.020
OFFSET = 0.001

# ------------------------------------------------------------------------------
# pairing and settling
# ------------------------------------------------------------------------------


def decisions(gain, offset, start=5.65e-9, stop=END):
    """Straight decisions a period apart and the crossed ones 400 ps later.

    Both decisions of a pair take gain and offset at the straight one's
    instant, so each pair holds exactly one gain and one offset.
    """
    straight = np.arange(start, stop, PERIOD)
    crossed = straight + PERIOD / 2
    return ((straight, gain(straight) + offset(straight)),
            (crossed, -gain(straight) + offset(straight)))


def constant(value):
    return lambda times: np.full(np.shape(times), value)


def recovering(final, tau, start=0.0):
    """final before idle and from the wake rising from start with time constant tau."""
    def values(times):
        times = np.asarray(times)
        after = start + (final - start) * (1 - np.exp(-(times - WAKE) / tau))
        return np.where(times > WAKE, after, final)
    return values


def test_pairs_give_gain_and_offset():
    times, gains, offsets = blocks.gain_offset(*decisions(constant(GAIN), constant(OFFSET)))
    assert np.allclose(gains, GAIN) and np.allclose(offsets, OFFSET)
    assert np.allclose(np.diff(times), PERIOD)


def test_swapped_slices_give_a_negative_gain():
    straight, crossed = decisions(constant(GAIN), constant(OFFSET))
    _, gains, offsets = blocks.gain_offset(crossed, straight)
    assert np.allclose(gains, -GAIN) and np.allclose(offsets, OFFSET)


def test_a_slice_without_decisions_fails():
    straight, _ = decisions(constant(GAIN), constant(OFFSET))
    with pytest.raises(BlockError):
        blocks.gain_offset(straight, (np.array([]), np.array([])))


def settle_ns(gain, offset):
    pairs = blocks.gain_offset(*decisions(gain, offset))
    return 1e9 * blocks.wake_settling(*pairs, WAKE, END).settle_s


def first_after(instant):
    """Instant of the first pair whose straight decision falls at or after a time."""
    return 5.65e-9 + np.ceil((instant - 5.65e-9) / PERIOD) * PERIOD + PERIOD / 2


def test_gain_recovery_settles_at_the_five_percent_point():
    tau = 8e-9
    expected = first_after(WAKE + tau * np.log(1 / blocks.GAIN_TOLERANCE)) - WAKE
    assert settle_ns(recovering(GAIN, tau), constant(OFFSET)) == pytest.approx(1e9 * expected, abs=1e-6)


def test_offset_recovery_settles_at_the_tolerance():
    tau = 5e-9
    step = 0.010      # offset starts 10 mV away
    offset = recovering(OFFSET, tau, start=OFFSET + step)
    crossing = WAKE + tau * np.log(step / (1e-3 * blocks.OFFSET_TOLERANCE_MV))
    expected = first_after(crossing) - WAKE
    assert settle_ns(constant(GAIN), offset) == pytest.approx(1e9 * expected, abs=1e-6)


@pytest.mark.parametrize("gain_tau, offset_tau", [(12e-9, 4e-9), (4e-9, 12e-9)])
def test_the_slower_of_gain_and_offset_sets_the_time(gain_tau, offset_tau):
    offset = recovering(OFFSET, offset_tau, start=OFFSET + 0.010)
    both = settle_ns(recovering(GAIN, gain_tau), offset)
    alone = max(settle_ns(recovering(GAIN, gain_tau), constant(OFFSET)),
                settle_ns(constant(GAIN), offset))
    assert both == pytest.approx(alone)


def test_a_later_excursion_moves_the_settling_time():
    def gain(times):
        times = np.asarray(times)
        dip = (times > 60e-9) & (times < 62e-9)
        return np.where(dip, 0.9 * GAIN, GAIN)
    assert settle_ns(gain, constant(OFFSET)) == pytest.approx(1e9 * (first_after(62e-9) - WAKE), abs=1e-6)


def away_until(normal, away, until=70e-9):
    """normal, except from the wake until a time, where it is away."""
    def values(times):
        times = np.asarray(times)
        return np.where((times > WAKE) & (times < until), away, normal)
    return values


@pytest.mark.parametrize("share, settles", [(0.9, True), (1.5, False)])
def test_gain_tolerance_is_neither_halved_nor_doubled(share, settles):
    result = settle_ns(away_until(GAIN, GAIN * (1 - share * blocks.GAIN_TOLERANCE)), constant(OFFSET))
    if settles:
        assert result < 1e9 * PERIOD
    else:
        assert result == pytest.approx(1e9 * (first_after(70e-9) - WAKE), abs=1e-6)


@pytest.mark.parametrize("share, settles", [(0.9, True), (1.5, False)])
def test_offset_tolerance_is_neither_halved_nor_doubled(share, settles):
    result = settle_ns(constant(GAIN), away_until(OFFSET, OFFSET - share * 1e-3 * blocks.OFFSET_TOLERANCE_MV))
    if settles:
        assert result < 1e9 * PERIOD
    else:
        assert result == pytest.approx(1e9 * (first_after(70e-9) - WAKE), abs=1e-6)


def test_never_settling_fails():
    with pytest.raises(BlockError, match="still moving"):
        settle_ns(recovering(GAIN, 200e-9), constant(OFFSET))


def test_a_reference_still_moving_at_the_end_fails():
    def gain(times):
        return GAIN * (1 + 0.1 * np.sin(np.asarray(times) * 2e9))
    with pytest.raises(BlockError, match="still moving"):
        settle_ns(gain, constant(OFFSET))


def test_the_reference_is_the_settled_end_not_the_span_before_idle():
    def gain(times):
        times = np.asarray(times)
        return np.where(times < IDLE, 1.2 * GAIN, GAIN)
    pairs = blocks.gain_offset(*decisions(gain, constant(OFFSET)))
    settling = blocks.wake_settling(*pairs, WAKE, END)
    assert settling.gain == pytest.approx(GAIN) and settling.settle_s < PERIOD


# ------------------------------------------------------------------------------
# records
# ------------------------------------------------------------------------------

def write_record(path, gain, offset, enable_rises=(1.5e-9, WAKE), enable_falls=(IDLE,)):
    """A wake.txt with square latch clocks, summing nodes holding each decision, and en_data."""
    time = np.arange(0, END, 5e-12)
    columns = {}
    for slice_, phase, sign in ((0, 650e-12, 1), (4, 1050e-12, -1)):
        clock = np.where(((time - phase) % PERIOD) < PERIOD / 2, 0.2, -0.2)
        columns[f"v(sp{slice_})"] = 1.9 + (sign * gain(time) + offset(time)) / 2
        columns[f"v(sn{slice_})"] = 1.9 - (sign * gain(time) + offset(time)) / 2
        columns[f"v(lat{slice_}p)"] = 1.2 + clock / 2
        columns[f"v(lat{slice_}n)"] = 1.2 - clock / 2
    enable = np.zeros_like(time)
    for instant in enable_rises:
        enable = np.where(time >= instant, VDD, enable)
    for instant in enable_falls:
        enable = np.where((time >= instant) & (time < WAKE), 0.0, enable)
    columns["v(en_data)"] = enable
    idle = enable < VDD / 2
    columns["i(vvcc)"] = np.where(idle, -4e-3, -10e-3)
    columns["i(vvdd)"] = np.where(idle, -1e-3, -2e-3)
    names = list(columns)
    with path.open("w") as handle:
        handle.write(" ".join(["time"] + names) + "\n")
        for index, instant in enumerate(time):
            handle.write(" ".join([f"{instant:.6e}"] + [f"{columns[name][index]:.8e}" for name in names]) + "\n")
    return path


def test_record_gives_the_known_settling(tmp_path):
    tau = 8e-9
    path = write_record(tmp_path / "wake.txt", recovering(GAIN, tau), constant(OFFSET))
    settling = blocks.settling_from(path, VDD)
    assert settling.gain == pytest.approx(GAIN, rel=2e-3)
    assert settling.offset == pytest.approx(OFFSET, abs=1e-5)
    assert settling.settle_s == pytest.approx(tau * np.log(1 / blocks.GAIN_TOLERANCE), abs=PERIOD)


def test_record_gives_the_supply_currents_of_each_mode(tmp_path):
    path = write_record(tmp_path / "wake.txt", constant(GAIN), constant(OFFSET))
    currents = blocks.supply_currents_ma(path, VDD)
    assert currents == pytest.approx({"vcc_idle": 4.0, "vcc_active": 10.0, "vdd_idle": 1.0, "vdd_active": 2.0},
                                     rel=1e-3)


def test_enable_that_never_falls_fails(tmp_path):
    path = write_record(tmp_path / "wake.txt", constant(GAIN), constant(OFFSET), enable_falls=())
    with pytest.raises(BlockError, match="en_data"):
        blocks.settling_from(path, VDD)


def test_missing_record_fails(tmp_path):
    with pytest.raises(OSError):
        blocks.settling_from(tmp_path / "wake.txt", VDD)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "wake.txt"
    path.write_text("time v(sp0)\n0 1.9\n1e-12 garbled\n")
    with pytest.raises(WaveError):
        blocks.settling_from(path, VDD)


def test_record_without_a_latch_clock_fails(tmp_path):
    path = tmp_path / "wake.txt"
    path.write_text("time v(sp0) v(sn0) v(en_data)\n0 1.9 1.9 0\n1e-9 1.9 1.9 1.2\n2e-9 1.9 1.9 0\n"
                    "3e-9 1.9 1.9 1.2\n")
    with pytest.raises(WaveError, match="lat0p"):
        blocks.settling_from(path, VDD)


# ------------------------------------------------------------------------------
# word clock
# ------------------------------------------------------------------------------

def word_record(period=3.2e-9, enable=0.0, span=10e-9):
    time = np.arange(0, span, 10e-12)
    clock = np.where((time % period) < period / 2, 0.0, VDD)
    return make_waves(time, {"v(clk312)": clock, "v(en_data)": np.full_like(time, enable)}, "test")


def test_word_clock_rate_and_edges():
    edges, mhz = blocks.idle_word_clock(word_record(), VDD)
    assert edges == 3 and mhz == pytest.approx(312.5, rel=1e-3)


def test_a_word_clock_at_twice_the_rate_reads_twice_the_rate():
    edges, mhz = blocks.idle_word_clock(word_record(period=1.6e-9), VDD)
    assert edges == 6 and mhz == pytest.approx(625.0, rel=1e-3)


def test_a_stopped_word_clock_reads_no_edge():
    record = word_record()
    stopped = make_waves(record.time, {"v(clk312)": np.zeros_like(record.time),
                                       "v(en_data)": record["v(en_data)"]}, "test")
    assert blocks.idle_word_clock(stopped, VDD) == (0, 0.0)


def test_word_record_with_en_data_high_fails():
    with pytest.raises(BlockError, match="not low"):
        blocks.idle_word_clock(word_record(enable=VDD), VDD)


def test_word_clock_counts_only_within_the_span():
    record = word_record()
    edges, _ = blocks.clock_rate(record.time, record["v(clk312)"], VDD, 2e-9, 6e-9)
    assert edges == 1


# ------------------------------------------------------------------------------
# worst of two runs
# ------------------------------------------------------------------------------

def figures(lv, vce):
    return {"lv_max": stress.Worst(lv, f"mos{lv}", "d-s", 0.0), "vce_max": stress.Worst(vce, f"hbt{vce}", "c-e", 0.0),
            "vbe_reverse_max": None}


@pytest.mark.parametrize("first, second", [(figures(1.30, 1.40), figures(1.45, 1.20)),
                                           (figures(1.45, 1.20), figures(1.30, 1.40))])
def test_worse_takes_each_figure_from_either_run(first, second):
    worst = blocks.worse(first, second)
    assert worst["lv_max"].value == 1.45 and worst["vce_max"].value == 1.40
    assert worst["vbe_reverse_max"] is None


def test_window_keeps_the_span():
    record = word_record()
    part = blocks.window(record, 2e-9, 3e-9)
    assert part.time[0] >= 2e-9 and part.time[-1] <= 3e-9


def test_empty_window_fails():
    with pytest.raises(BlockError):
        blocks.window(word_record(), 20e-9, 30e-9)


# ------------------------------------------------------------------------------
# decks
# ------------------------------------------------------------------------------

@pytest.fixture
def corner(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n.param vcc=2.5\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("".join((ROOT / "spice" / f"{block}.spice").read_text()
                               for block in ("bias", "rx_term", "sampler", "vic", "tap", "offset_dac",
                                             "latch", "cml2cmos", "demux")))
    return blocks.Corner("tt", VDD, header, netlist, tmp_path)


@pytest.mark.parametrize("run", ["wake", "idle", "word"])
def test_every_block_in_the_decks_gets_its_ports(corner, run):
    deck = corner.folder / f"{run}.sp"
    deck.write_text(blocks.wake_deck(corner, run).split("\n.control", 1)[0] + "\n.end\n")
    devices = stress.deck_devices(deck)
    assert any(device.path.startswith("xbias.") for device in devices) == (run != "word")
    assert any(device.path.startswith("xdmx.") for device in devices) == (run == "word")


def test_slice_four_reads_the_pads_crossed(corner):
    lines = blocks.wake_deck(corner, "wake").splitlines()
    inputs = {line.split()[0]: line.split()[1:3] for line in lines if line.startswith("xsmp")}
    assert {name for name, pads in inputs.items() if pads == ["dpi", "dni"]} == {"xsmp0", "xsmp1", "xsmp6", "xsmp7"}
    assert {name for name, pads in inputs.items() if pads == ["dni", "dpi"]} == {"xsmp2", "xsmp3", "xsmp4", "xsmp5"}


def test_unknown_run_fails(corner):
    with pytest.raises(BlockError):
        blocks.wake_deck(corner, "sleep")


def pwl_points(line):
    values = [float(token) for token in line.split("pwl(", 1)[1].rstrip(")").replace("{vcc}", "nan")
              .replace("{vdd}", "nan").split()]
    return list(zip(values[0::2], values[1::2]))


@pytest.mark.parametrize("run, ramp", [("wake", 1e-9), ("idle", 1e-9), ("word", 2e-9)])
def test_supplies_ramp_before_the_clocks(corner, run, ramp):
    lines = blocks.wake_deck(corner, run).splitlines()
    vcc = pwl_points(next(line for line in lines if line.startswith("vvcc ")))
    vdd = pwl_points(next(line for line in lines if line.startswith("vvdd ")))
    assert vcc[1][0] == pytest.approx(ramp)
    assert vdd[-1][0] == pytest.approx(ramp + 1e-9)
    clocks = [float(line.split("pulse(", 1)[1].split()[2]) for line in lines if "pulse(" in line]
    assert clocks and min(clocks) > ramp + 1e-9
