# ------------------------------------------------------------------------------
# test_skew_post.py  divider edge counts and phase steps of the skew deck
# ------------------------------------------------------------------------------

import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("skew_post", ROOT / "benches" / "skew_post.py")
skew_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(skew_post)

PERIOD = 200e-12
HOLD   = 1.75e-9
FIRST  = 1.0e-9
STOP   = 117.35e-9
VDD    = 1.2
INL    = 8e-12
LSB    = PERIOD / 64

# ------------------------------------------------------------------------------
# Synthetic records
# ------------------------------------------------------------------------------


def code_after(edge: int) -> int:
    """Code that ck edge number edge retimes, as the deck counts."""
    return 0 if edge < 2 else (edge - 1) % 64


def record(steps=None, clock_slip_at=None, divider_slip_at=None, glitches=None, stop=STOP, step_time=1e-12):
    """The deck's waveforms from an ideal interpolator and divider.

    steps maps a code change (from code) to its phase step; the others take
    one LSB. A slip adds half an input cycle from that code change on, to the
    interpolator's output or to the divider alone. glitches maps a code change
    to a delay held for 600 ps from 100 ps after its retiming edge, which
    is over before the next code's edges are read.
    """
    steps = steps or {}
    glitches = glitches or {}
    time = np.arange(0.0, stop, step_time)
    edges = FIRST + HOLD * np.arange(int((stop - FIRST) / HOLD) + 1)
    vectors = {"vdd": np.full_like(time, VDD)}

    # forwarded clock
    vectors["sip"] = 2.1 + 0.081 * np.sin(2 * np.pi * time / PERIOD)
    vectors["sin"] = 2.1 - 0.081 * np.sin(2 * np.pi * time / PERIOD)

    # retiming clock and code bits, c_b moving 250 + 30 b ps after an edge
    vectors["ck"] = np.where((time >= FIRST) & ((time - FIRST) % HOLD < HOLD / 2), VDD, 0.0)
    for bit in range(6):
        moves = edges + 250e-12 + 30e-12 * bit
        following = np.searchsorted(moves, time, side="right")
        levels = np.array([(code_after(edge) >> bit) & 1 for edge in range(edges.size + 1)])
        vectors[f"c{bit}"] = VDD * levels[np.minimum(following, edges.size)]

    # Delay moves over 150 ps from every retiming edge where the code moves. A
    # jump on a clock crossing would cross twice, which no circuit does.
    delay = np.full_like(time, 300e-12)
    divider_shift = np.zeros_like(time)
    for index in range(1, edges.size):
        before, after = code_after(index - 1), code_after(index)
        if before == after:
            continue
        later = np.clip((time - edges[index]) / 150e-12, 0.0, 1.0)
        delay += steps.get(before, LSB) * later
        if before == clock_slip_at:
            delay += PERIOD / 2 * later
        if before == divider_slip_at:
            divider_shift += 0.5 * later
        if before in glitches:
            held = np.clip((time - edges[index] - 100e-12) / 150e-12, 0.0, 1.0)
            held -= np.clip((time - edges[index] - 700e-12) / 150e-12, 0.0, 1.0)
            delay += glitches[before] * held

    cycles = (time - delay) / PERIOD
    vectors["clkp"] = 1.5 + 0.15 * np.tanh(4 * np.sin(2 * np.pi * cycles))
    vectors["clkn"] = 1.5 - 0.15 * np.tanh(4 * np.sin(2 * np.pi * cycles))
    divided = cycles + divider_shift
    for phase in range(8):
        vectors[f"ph{phase}"] = 1.45 + 0.2 * np.tanh(4 * np.sin(2 * np.pi * (divided - phase / 2) / 4))
    return time, vectors


def figures(text: str) -> dict:
    values = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and not name.startswith("#"):
            values[name] = float(value)
    return values


def change(result, code_from):
    return next(item for item in result.changes if item.code_from == code_from)

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------


def test_step_limit_from_the_inl_row():
    assert skew_post.inl_limit() == pytest.approx(8e-12)
    assert skew_post.step_limit(PERIOD, INL) == pytest.approx(19.125e-12)


def test_clean_divider_counts_every_edge():
    # From the first read at 4.25 ns to the last at 116.25 ns the clock runs
    # 560 cycles and the code turns once, so 559 input cycles reach the divider,
    # which gives 8 phase edges every 4 of them.
    result = skew_post.measure(*record(), INL)
    values = figures(skew_post.report(result))
    assert result.passed()
    assert values["changes"] == 64 and values["carries"] == 31 and values["wraps"] == 1
    assert values["clock_edges"] == 559 and values["divider_edges"] == 1118
    assert values["divider_edges_expected"] == pytest.approx(1118, abs=0.01)
    assert values["step_min_ps"] == pytest.approx(3.125, abs=0.02)
    assert values["step_max_ps"] == pytest.approx(3.125, abs=0.02)
    assert values["changes_failed"] == 0 and values["carries_failed"] == 0 and values["wraps_failed"] == 0
    assert "skew: pass" in skew_post.report(result)


def test_wrap_and_carries_are_named():
    assert skew_post.kind(63, 0) == "wrap"
    assert skew_post.kind(31, 32) == "carry"
    assert skew_post.kind(1, 2) == "carry"
    assert skew_post.kind(2, 3) == "step"


def test_extra_half_cycle_in_the_divider_is_caught():
    result = skew_post.measure(*record(divider_slip_at=63), INL)
    values = figures(skew_post.report(result))
    wrap = change(result, 63)
    # a divider that takes half a cycle more runs 100 ps early from then on
    assert {"divider edges off", "backward step"} <= set(wrap.failures())
    assert wrap.step_max() == pytest.approx(LSB - PERIOD / 2, abs=0.1e-12)
    assert values["divider_edges"] == 1119 and values["clock_edges"] == 559
    assert values["wraps_failed"] == 1 and values["changes_failed"] == 1
    assert not result.passed()


def test_extra_half_cycle_at_the_divider_clock_is_caught():
    result = skew_post.measure(*record(clock_slip_at=31), INL)
    carry = change(result, 31)
    assert {"divider clock edges off", "divider edges off"} <= set(carry.failures())
    assert figures(skew_post.report(result))["carries_failed"] == 1
    assert not result.passed()


def test_backward_step_fails():
    result = skew_post.measure(*record(steps={40: -1e-12}), INL)
    assert "backward step" in change(result, 40).failures()
    assert figures(skew_post.report(result))["step_min_ps"] == pytest.approx(-1.0, abs=0.02)


def test_step_above_limit_fails():
    result = skew_post.measure(*record(steps={15: 25e-12}), INL)
    assert change(result, 15).failures() == ["step above limit", "move above limit"]
    assert change(result, 14).failures() == []

@pytest.mark.parametrize("glitch", [-25e-12, 25e-12])
def test_passing_glitch_above_limit_fails(glitch):
    # The phase leaves and returns within the window, so the net step is one
    # LSB, and an edge inside the glitch moves its period both ways.
    result = skew_post.measure(*record(glitches={20: glitch}), INL)
    glitched = change(result, 20)
    assert glitched.failures() == ["move above limit"]
    assert glitched.step_max() == pytest.approx(LSB, abs=0.02e-12)
    assert glitched.ahead() == pytest.approx(25e-12, abs=LSB)
    assert glitched.back() == pytest.approx(-25e-12, abs=LSB)
    assert change(result, 19).failures() == [] and change(result, 21).failures() == []

# ------------------------------------------------------------------------------
# Worst of unequal values, both orders
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("large, small", [(10, 50), (50, 10)])
def test_largest_step_in_either_order(large, small):
    result = skew_post.measure(*record(steps={large: 9e-12, small: 6e-12}), INL)
    values = figures(skew_post.report(result))
    assert values["step_max_ps"] == pytest.approx(9.0, abs=0.02)
    assert values["move_ahead_ps"] == pytest.approx(9.0, abs=0.02)
    assert values["move_back_ps"] == pytest.approx(0.0, abs=0.02)
    assert change(result, large).step_max() == pytest.approx(9e-12, abs=0.02e-12)
    assert change(result, small).step_max() == pytest.approx(6e-12, abs=0.02e-12)
    assert result.passed()


@pytest.mark.parametrize("order", [1, -1])
def test_largest_moves_either_way(order):
    period = 800e-12
    periods = [period + 5e-12, period - 12e-12, period + 3e-12, period - 2e-12][::order]
    edges = np.cumsum([1e-9, *periods, period, period])
    found = skew_post.count(edges, 0.9e-9, edges[-2] - 1e-12, period, 0.0)
    assert found.back == pytest.approx(-12e-12)
    assert found.ahead == pytest.approx(5e-12)
    assert found.counted == 5
    assert found.step == pytest.approx(-6e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_step_range_over_the_phase_streams(order):
    counts = [skew_post.Count(2, 2.0, 2e-12, -1e-12, 2e-12),
              skew_post.Count(2, 2.0, 4.5e-12, -3e-12, 4.5e-12)][::order]
    item = skew_post.Change(5, 6, 0.0, "step", skew_post.Count(8, 8.0, 3e-12, 0.0, 3e-12), tuple(counts),
                            19.125e-12)
    assert item.step_min() == pytest.approx(2e-12)
    assert item.step_max() == pytest.approx(4.5e-12)
    assert item.back() == pytest.approx(-3e-12)
    assert item.ahead() == pytest.approx(4.5e-12)
    assert item.failures() == []

# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------


def test_short_record_fails():
    # ends 1.25 ns after code 40 is retimed, so the steps from 39 on are missing
    result = skew_post.measure(*record(stop=74e-9), INL)
    text = skew_post.report(result)
    assert not result.passed()
    assert figures(text)["steps_missing"] == 25
    assert "skew: FAIL" in text


def test_missing_vector_fails():
    time, vectors = record(stop=12e-9)
    del vectors["ph3"]
    with pytest.raises(skew_post.SkewError, match="ph3"):
        skew_post.measure(time, vectors, INL)


def test_stopped_divider_fails():
    time, vectors = record()
    for phase in range(8):
        vectors[f"ph{phase}"] = np.where(time < 60e-9, vectors[f"ph{phase}"], 1.45 + 0.2 * (phase < 4))
    result = skew_post.measure(time, vectors, INL)
    assert not result.passed()
    assert "divider stopped" in change(result, 40).failures()


def test_code_jump_is_refused():
    time, vectors = record(stop=12e-9)
    vectors["c3"] = np.where(time > 5e-9, VDD, 0.0)
    with pytest.raises(skew_post.SkewError, match="not one step up"):
        skew_post.measure(time, vectors, INL)


def run_post(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "skew_post.py"), str(folder)],
                          cwd=ROOT, capture_output=True, text=True)


def test_missing_waveforms_fail(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0 and "skew_waves.txt" in result.stderr
    assert "divider_edges" not in result.stdout


def test_garbled_waveforms_fail(tmp_path):
    # an ascii raw file where wrdata columns are expected
    (tmp_path / "skew_waves.txt").write_text((CASES / "stress_two_level_raw.txt").read_text())
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "divider_edges" not in result.stdout


def test_wrong_columns_fail(tmp_path):
    # a wrdata file of the interp bench's vectors, not the skew deck's
    time = np.arange(0.0, 1e-9, 1e-12)
    rows = ["time v(outp) v(outn)"] + [f"{t:.6e} 1.0 1.2" for t in time]
    (tmp_path / "skew_waves.txt").write_text("\n".join(rows) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0 and "sip" in result.stderr
    assert "divider_edges" not in result.stdout

# ------------------------------------------------------------------------------
# Written deck
# ------------------------------------------------------------------------------

runner_spec = importlib.util.spec_from_file_location("skew_run", ROOT / "benches" / "skew.py")
skew_run = importlib.util.module_from_spec(runner_spec)
runner_spec.loader.exec_module(skew_run)


@pytest.mark.parametrize("reverse, line", [(False, ".param bitskew=30p"), (True, ".param bitskew=-30p")])
def test_written_deck_order_and_cells(monkeypatch, reverse, line):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    sources = skew_run.cell_sources(skew_run.DECK.read_text(), schematic=True)
    assert [cell for cell, _, _ in sources] == ["rx_term", "clk_amp", "interp", "div8", "phase_buf"]
    assert all(kind == "schematic" for _, kind, _ in sources)
    text = skew_run.written_deck(skew_run.locked_corner("slow_cold"), sources, reverse)
    lines = text.splitlines()
    assert lines[0].startswith("* skew bench")
    assert ".lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_wcs" in lines
    assert ".temp -40" in lines and ".param vcc=2.375" in lines
    assert line in lines and sum(item.startswith(".param bitskew") for item in lines) == 1


def test_unknown_corner_is_refused():
    with pytest.raises(skew_run.CrossedError, match="no locked corner"):
        skew_run.locked_corner("typical")
