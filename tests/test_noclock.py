# ------------------------------------------------------------------------------
# test_noclock.py  div8 frequency count of the no-clock deck
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from benches import noclock
from model.waves import WaveError, make_waves, read_wrdata

STEP  = 2e-12
STOP  = 45e-9
CLOCK = 5e9


def record(phase=None, stop=STOP, step=STEP, clock=None):
    """The deck's vectors with the pads at rest, the given ph0 - ph4 and interpolator output."""
    time = np.arange(0.0, stop + step / 2, step)
    difference = np.zeros_like(time) if phase is None else phase(time)
    output = np.full_like(time, 0.1) if clock is None else clock(time)
    vectors = {"pip": np.full_like(time, 2.1), "pin": np.full_like(time, 2.1),
               "clkp": 1.5 + output / 2, "clkn": 1.5 - output / 2,
               "ph0": 1.45 + difference / 2, "ph4": 1.45 - difference / 2}
    return make_waves(time, vectors, "test record")


def burst(frequency, start=26e-9, stop=34e-9, rest=0.0, amplitude=0.4):
    """A signal that runs between start and stop and rests elsewhere."""
    return lambda time: np.where((time > start) & (time < stop),
                                 amplitude * np.sin(2 * np.pi * frequency * time), rest)


def ring(frequency, amplitude=0.4):
    return lambda time: amplitude * np.sin(2 * np.pi * frequency * time)

# ------------------------------------------------------------------------------
# Frequency
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("hertz", [312.5e6, 1.25e9, 2.172e9])
def test_known_frequency(hertz):
    values = noclock.figures(record(ring(hertz)))
    assert values["div8_mhz"] == pytest.approx(1e-6 * hertz, rel=2e-3)
    assert values["clk312_mhz"] == pytest.approx(1e-6 * hertz / 4, rel=2e-3)
    assert values["div8_cycles"] == pytest.approx(hertz * (noclock.STOP - noclock.START), abs=1)


def test_half_frequency_is_told_apart():
    full = noclock.figures(record(ring(2e9)))["div8_mhz"]
    half = noclock.figures(record(ring(1e9)))["div8_mhz"]
    assert full / half == pytest.approx(2.0, rel=5e-3)


def test_flat_phase_gives_zero():
    values = noclock.figures(record())
    assert values["div8_cycles"] == 0
    assert values["div8_mhz"] == 0.0
    assert values["clk312_mhz"] == 0.0
    assert values["clock_offset_mv"] == pytest.approx(100.0)
    assert values["clock_swing_mv"] == pytest.approx(0.0, abs=1e-9)


def test_divider_that_follows_the_clock_burst():
    values = noclock.figures(record(burst(CLOCK / 4, rest=-0.4), clock=burst(CLOCK, rest=0.1)))
    assert values["div8_mhz"] == 0.0
    assert values["clock_running_mhz"] == pytest.approx(5000.0, rel=2e-3)
    assert values["div8_running_mhz"] == pytest.approx(1250.0, rel=2e-3)
    assert values["div8_stopped_cycles"] == 0
    assert values["div8_stopped_mhz"] == 0.0


def test_divider_that_runs_on_after_the_burst():
    values = noclock.figures(record(burst(CLOCK / 4, stop=45e-9), clock=burst(CLOCK, rest=0.1)))
    assert values["div8_stopped_mhz"] == pytest.approx(1250.0, rel=2e-3)
    assert values["div8_stopped_cycles"] > 0


def test_static_offset_gives_zero():
    assert noclock.figures(record(lambda time: np.full_like(time, -0.6)))["div8_mhz"] == 0.0


def test_noise_inside_the_band_is_not_counted():
    noise = np.random.default_rng(7)
    values = noclock.figures(record(lambda time: 0.02 * noise.uniform(-1, 1, time.size)))
    assert values["div8_cycles"] == 0


def test_ring_that_stops_counts_only_its_cycles():
    stopping = lambda time: np.where(time < 14.5e-9, 0.4 * np.sin(2 * np.pi * 1e9 * time), 0.4)
    cycles, hertz = noclock.frequency(*stopping_record(stopping))
    assert cycles == 5
    assert hertz == pytest.approx(1e9, rel=1e-3)


def stopping_record(phase):
    waves = record(phase)
    return waves.time, waves["ph0"] - waves["ph4"]

# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------


def test_missing_vector_fails():
    waves = record(ring(1e9))
    vectors = {name: values for name, values in waves.vectors.items() if name != "ph4"}
    with pytest.raises(noclock.NoclockError, match="ph4"):
        noclock.figures(make_waves(waves.time, vectors, "short record"))


@pytest.mark.parametrize("stop", [20e-9, 40e-9])
def test_record_shorter_than_a_window_fails(stop):
    with pytest.raises(noclock.NoclockError, match="leaves the record"):
        noclock.figures(record(ring(1e9), stop=stop))


def test_not_finite_signal_fails():
    time = np.arange(0.0, STOP, STEP)
    signal = np.sin(2 * np.pi * 1e9 * time)
    signal[100] = np.nan
    with pytest.raises(WaveError):
        noclock.frequency(time, signal)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / noclock.WAVES
    path.write_text("time v(ph0) v(ph4)\n0 1.4 1.5\n1e-12 1.4 garbage\n")
    with pytest.raises(WaveError):
        read_wrdata(path)
    assert noclock.measure_folder(tmp_path) == 1


def test_missing_file_fails(tmp_path):
    assert noclock.measure_folder(tmp_path) == 1


def test_written_record_is_read(tmp_path, capsys):
    waves = record(ring(2e9), step=10e-12)
    names = list(waves.vectors)
    columns = np.column_stack([waves.time, *(waves.vectors[name] for name in names)])
    header = " ".join(["time", *(f"v({name})" for name in names)])
    np.savetxt(tmp_path / noclock.WAVES, columns, header=header, comments="")
    assert noclock.measure_folder(tmp_path) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["div8_mhz"]) == pytest.approx(2000, rel=1e-3)
    assert float(printed["clk312_mhz"]) == pytest.approx(500, rel=1e-3)
