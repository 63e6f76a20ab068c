# ------------------------------------------------------------------------------
# test_waves.py  waveform readers and sampling helpers
# ------------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model.waves import (WaveError, crossings, read_raw, read_waves,
                         read_wrdata, values_at)

CASES = Path(__file__).parent / "cases"
NAMES = ["v(in)", "v(x1.y)", "i(v1)"]


def source_in(t):
    """The deck's pwl(0 0 1n 1 2n 1 3n -1 4n -1)."""
    return np.interp(t, [0, 1e-9, 2e-9, 3e-9, 4e-9], [0, 1, 1, -1, -1])


@pytest.fixture(scope="module")
def divider(tmp_path_factory):
    """Every output format of one ngspice run of the divider deck."""
    folder = tmp_path_factory.mktemp("divider")
    shutil.copy(CASES / "waves_divider.sp", folder)
    result = subprocess.run(["ngspice", "-b", "waves_divider.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def garble(tmp_path, source, edit):
    """Copy of a file with one edit applied to its lines."""
    lines = source.read_text().splitlines()
    edit(lines)
    target = tmp_path / source.name
    target.write_text("\n".join(lines) + "\n")
    return target


# ------------------------------------------------------------------------------
# readers on real ngspice output
# ------------------------------------------------------------------------------

def test_raw_holds_known_divider(divider):
    waves = read_raw(divider / "divider_raw.txt")
    assert np.allclose(waves["in"], source_in(waves.time), atol=1e-12)
    assert np.allclose(waves["v(x1.y)"], 0.5 * source_in(waves.time), atol=1e-12)

    # ngspice counts source current into its + node
    assert np.allclose(waves["i(v1)"], -source_in(waves.time) / 2e3, atol=1e-15)
    assert waves.time[0] == 0 and waves.time[-1] == pytest.approx(4e-9)


def test_wrdata_layouts_match_raw(divider):
    raw = read_raw(divider / "divider_raw.txt")
    for name in ("divider_paired.txt", "divider_single.txt"):
        waves = read_wrdata(divider / name, NAMES)
        assert list(waves.vectors) == ["in", "x1.y", "i(v1)"]
        assert np.allclose(waves.time, raw.time, rtol=1e-7, atol=0)
        for vector in NAMES:
            assert np.allclose(waves[vector], raw[vector], rtol=1e-7, atol=1e-15)

    named = read_wrdata(divider / "divider_names.txt")
    assert list(named.vectors) == ["in", "x1.y", "i(v1)"]
    assert np.allclose(named["x1.y"], raw["x1.y"], rtol=1e-7, atol=1e-15)


def test_read_waves_tells_the_format(divider):
    assert list(read_waves(divider / "divider_raw.txt").vectors) == ["in", "i(v1)", "x1.y"]
    assert list(read_waves(divider / "divider_names.txt").vectors) == ["in", "x1.y", "i(v1)"]
    with pytest.raises(WaveError):
        read_waves(divider / "divider_raw.txt", NAMES)


def test_ground_is_zero_and_unknown_vector_fails(divider):
    waves = read_raw(divider / "divider_raw.txt")
    assert np.all(waves.voltage("0") == 0) and np.all(waves.voltage("gnd") == 0)
    with pytest.raises(WaveError):
        waves["x1.z"]
    with pytest.raises(WaveError):
        waves.voltage("y")


# ------------------------------------------------------------------------------
# missing and garbled input
# ------------------------------------------------------------------------------

def test_missing_files_fail(tmp_path):
    for reader in (read_raw, read_wrdata, read_waves):
        with pytest.raises(OSError):
            reader(tmp_path / "absent.txt")
    (tmp_path / "empty.txt").write_text("")
    for reader in (read_raw, read_waves):
        with pytest.raises(WaveError):
            reader(tmp_path / "empty.txt")
    with pytest.raises(WaveError):
        read_wrdata(tmp_path / "empty.txt", NAMES)


def test_wrdata_names_must_fit(divider):
    with pytest.raises(WaveError):
        read_wrdata(divider / "divider_single.txt")
    with pytest.raises(WaveError):
        read_wrdata(divider / "divider_single.txt", NAMES[:2])
    with pytest.raises(WaveError):
        read_wrdata(divider / "divider_paired.txt", NAMES + ["v(extra)"])
    with pytest.raises(WaveError):
        read_wrdata(divider / "divider_names.txt", ["v(in)", "v(x1.z)", "i(v1)"])


def set_token(index, position, text):
    def edit(lines):
        tokens = lines[index].split()
        tokens[position] = text
        lines[index] = "  ".join(tokens)
    return edit


def drop_token(index):
    def edit(lines):
        lines[index] = " ".join(lines[index].split()[:-1])
    return edit


def cut_after(index):
    def edit(lines):
        del lines[index:]
    return edit


@pytest.mark.parametrize("edit", [
    drop_token(5),
    set_token(5, 3, "x"),
    set_token(5, 1, "nan"),
    set_token(5, 3, "-1.0e-06  7.0"),
    set_token(5, 0, "0.0"),
], ids=["short row", "word", "nan", "long row", "time repeats"])
def test_garbled_wrdata_fails(divider, tmp_path, edit):
    path = garble(tmp_path, divider / "divider_single.txt", edit)
    with pytest.raises(WaveError):
        read_wrdata(path, NAMES)


def test_paired_scales_must_agree(divider, tmp_path):
    def shift_scale(lines):
        tokens = lines[7].split()
        tokens[2] = "9.9e-10"
        lines[7] = " ".join(tokens)
    path = garble(tmp_path, divider / "divider_paired.txt", shift_scale)
    with pytest.raises(WaveError):
        read_wrdata(path, NAMES)


def replace_first(old, new):
    def edit(lines):
        index = next(k for k, line in enumerate(lines) if old in line)
        lines[index] = lines[index].replace(old, new)
    return edit


@pytest.mark.parametrize("edit", [
    cut_after(40),
    replace_first("No. Points: 417", "No. Points: 418"),
    replace_first("No. Variables: 4", "No. Variables: 5"),
    replace_first("\t2\ti(v1)\tcurrent", "\t7\ti(v1)\tcurrent"),
    replace_first(" 3\t", " 4\t"),
    replace_first("\t5.000000000000000e-01", "\tnan"),
    replace_first("\t5.000000000000000e-01", "\t5.0e-01 1.0"),
    replace_first("Flags: real", "Flags: complex"),
    replace_first("Values:", "Binary:"),
    replace_first("Plotname:", "Plot name:"),
], ids=["truncated", "points", "variables", "variable index", "point index", "nan", "two values",
        "complex", "binary", "header"])
def test_garbled_raw_fails(divider, tmp_path, edit):
    path = garble(tmp_path, divider / "divider_raw.txt", edit)
    with pytest.raises(WaveError):
        read_raw(path)


def test_raw_with_trailing_text_fails(divider, tmp_path):
    def add_tail(lines):
        lines.append("garbage 1 2 3")
    with pytest.raises(WaveError):
        read_raw(garble(tmp_path, divider / "divider_raw.txt", add_tail))


def test_raw_with_two_transients_fails(divider, tmp_path):
    def double(lines):
        lines.extend(list(lines))
    with pytest.raises(WaveError):
        read_raw(garble(tmp_path, divider / "divider_raw.txt", double))


# ------------------------------------------------------------------------------
# sampling helpers
# ------------------------------------------------------------------------------

def test_values_at_interpolates():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    values = np.array([0.0, 2.0, -2.0, 5.0])
    assert np.allclose(values_at(time, values, [0.5, 2.0, 2.5, 3.5, 4.0]), [1.0, 0.0, -1.0, 1.5, 5.0])
    with pytest.raises(WaveError):
        values_at(time, values, [4.5])
    with pytest.raises(WaveError):
        values_at(time, values, [-0.1])
    with pytest.raises(WaveError):
        values_at(time, values[:3], [1.0])
    with pytest.raises(WaveError):
        values_at(time, [0.0, np.nan, 1.0, 2.0], [0.5])
    with pytest.raises(WaveError):
        values_at(time[::-1], values, [1.0])


def test_crossings_pick_the_edge_and_interpolate():
    # triangle between -1 and 3 on a coarse uneven grid, so crossings fall between samples
    time = np.array([0.0, 0.7, 2.0, 3.1, 4.0, 5.5, 6.0, 8.0])
    signal = np.interp(time, [0, 2, 4, 6, 8], [-1, 3, -1, 3, -1])
    rising = crossings(time, signal, threshold=1.0, edge="rising")
    falling = crossings(time, signal, threshold=1.0, edge="falling")
    assert np.allclose(rising, [1.0, 5.0])
    assert np.allclose(falling, [3.0, 7.0])
    assert np.allclose(crossings(time, signal, threshold=2.0, edge="rising"), [1.5, 5.5])


def test_crossings_of_a_differential_pair():
    time = np.linspace(0, 1e-9, 1001)
    difference = 0.2 * np.sin(2 * np.pi * 2e9 * time + 0.3)
    positive, negative = 1.8 + difference / 2, 1.8 - difference / 2
    found = crossings(time, positive - negative, 0.0, "falling")
    expected = (np.pi - 0.3 + 2 * np.pi * np.arange(2)) / (2 * np.pi * 2e9)
    assert np.allclose(found, expected, atol=1e-15)


def test_crossing_on_a_sample_counts_once():
    time = np.arange(5.0)
    signal = np.array([-1.0, 0.0, 1.0, 0.0, -1.0])
    assert np.allclose(crossings(time, signal, 0.0, "rising"), [1.0])
    assert np.allclose(crossings(time, signal, 0.0, "falling"), [3.0])


def test_crossings_reject_bad_input():
    time = np.arange(4.0)
    with pytest.raises(WaveError):
        crossings(time, [0, 1, 0, 1], edge="up")
    with pytest.raises(WaveError):
        crossings(time, [0, 1, np.nan, 1])
    with pytest.raises(WaveError):
        crossings(time, [0, 1, 0])
