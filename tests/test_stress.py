# ------------------------------------------------------------------------------
# test_stress.py  device stress from deck and waveforms
# ------------------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from model.stress import NetlistError, deck_devices, main, stress
from model.waves import WaveError, read_waves

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
TWO_LEVEL = CASES / "stress_two_level.sp"
TWO_LEVEL_RAW = CASES / "stress_two_level_raw.txt"


def run_cli(*arguments):
    """python -m model.stress from the project root."""
    return subprocess.run([sys.executable, "-m", "model.stress", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def figures(output):
    """name = number lines of the report."""
    values = {}
    for line in output.splitlines():
        if not line.startswith("#"):
            name, _, number = line.partition(" = ")
            values[name] = float(number)
    return values


def write_deck(tmp_path, text, name="deck.sp"):
    path = tmp_path / name
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# flattening
# ------------------------------------------------------------------------------

def test_two_level_deck_flattens_to_ngspice_names():
    devices = {device.path: device for device in deck_devices(TWO_LEVEL)}
    assert sorted(devices) == ["x1.xa.xp", "x1.xa.xq", "x1.xn", "x2.xa.xp", "x2.xa.xq", "x2.xn"]
    assert devices["x1.xa.xq"].nodes == {"c": "x1.mid", "b": "n1", "e": "x1.xa.tail", "bn": "0"}
    assert devices["x2.xn"].nodes == {"d": "x2.mid", "g": "n4", "s": "0", "b": "0"}

    # continued line, global supply and the well on its own port
    assert devices["x2.xa.xp"].nodes == {"d": "x2.mid", "g": "n3", "s": "vcc", "b": "nw2"}
    assert devices["x1.xa.xp"].kind == "mos" and devices["x1.xa.xq"].kind == "hbt"


def test_included_cell_is_read(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "Cell.spice").write_text(
        "* cell\n.subckt cell a b\nxq a b 0 0 npn13G2\n.ends\n")
    deck = write_deck(tmp_path, "include check\n.subckt npn13G2 c b e bn\n.ends\n"
                                ".include cells/Cell.spice\nxtop p q cell\n.end\n")
    assert [(d.path, d.nodes["c"]) for d in deck_devices(deck)] == [("xtop.xq", "p")]


@pytest.mark.parametrize("text", [
    "title\n.subckt npn13G2 c b e bn\n.ends\nx1 a b c npn13G2\n",
    "title\nx1 a b c d nokit_device\n",
    "title\n.subckt cell a\nx1 a b c d npn13G2\n",
    "title\n.ends\n",
    "title\n.subckt cell a\n.subckt inner b\n.ends\n.ends\n",
    "title\n.subckt cell a b\nx1 a b c d npn13G2\n.ends\nx2 p cell\n",
    "title\n.subckt cell a\nx1 a cell\n.ends\nx2 p cell\n",
    "title\n.include absent.spice\n",
    "title\n+ continued\n",
    "title\nr1 a b 1k\n.end\n",
], ids=["node count", "undefined cell", "no ends", "stray ends", "nested", "port count", "recursion",
        "missing include", "leading continuation", "no device"])
def test_bad_decks_fail(tmp_path, text):
    with pytest.raises(NetlistError):
        deck_devices(write_deck(tmp_path, text))


# ------------------------------------------------------------------------------
# figures on known voltages
# ------------------------------------------------------------------------------

def test_two_level_figures_and_places():
    result = stress(deck_devices(TWO_LEVEL), read_waves(TWO_LEVEL_RAW))
    assert result["vce_max"].value == pytest.approx(1.15)
    assert (result["vce_max"].device, result["vce_max"].time) == ("x2.xa.xq", pytest.approx(1e-9))
    assert result["vbe_reverse_max"].value == pytest.approx(0.4)
    assert (result["vbe_reverse_max"].device, result["vbe_reverse_max"].time) == ("x1.xa.xq", pytest.approx(2e-9))

    # the pmos well at 2.5 V sets lv_max, not any drain, gate or source pair
    assert result["lv_max"].value == pytest.approx(1.6)
    assert (result["lv_max"].device, result["lv_max"].terminals) == ("x2.xa.xp", "g-b")


def test_worst_is_found_in_either_listing_order(tmp_path):
    text = TWO_LEVEL.read_text()
    first, second = "x1 n1 n2 nw1 stage\n", "x2 n3 n4 nw2 stage\n"
    reversed_deck = write_deck(tmp_path, text.replace(first + second, second + first))
    assert reversed_deck.read_text() != text

    waves = read_waves(TWO_LEVEL_RAW)
    for deck in (TWO_LEVEL, reversed_deck):
        result = stress(deck_devices(deck), waves)
        assert [result[name].device for name in ("vce_max", "vbe_reverse_max", "lv_max")] == \
               ["x2.xa.xq", "x1.xa.xq", "x2.xa.xp"]
        assert [result[name].value for name in ("vce_max", "vbe_reverse_max", "lv_max")] == \
               pytest.approx([1.15, 0.4, 1.6])


def test_cli_prints_figures_and_places():
    result = run_cli(TWO_LEVEL, TWO_LEVEL_RAW)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == pytest.approx({"vce_max": 1.15, "vbe_reverse_max": 0.4, "lv_max": 1.6})
    comments = [line for line in result.stdout.splitlines() if line.startswith("#")]
    assert comments == [
        "# vce_max at x2.xa.xq (c-e), t 1.0000e-09 s",
        "# vbe_reverse_max at x1.xa.xq (e-b), t 2.0000e-09 s",
        "# lv_max at x2.xa.xp (g-b), t 2.0000e-09 s",
    ]


def test_cmos_only_deck_prints_no_hbt_figure(tmp_path):
    deck = write_deck(tmp_path, "cmos only\n.subckt sg13_lv_nmos d g s b\n.ends\nxm n1 n2 0 0 sg13_lv_nmos\n")
    assert main([deck, TWO_LEVEL_RAW]) == 0


# ------------------------------------------------------------------------------
# missing input
# ------------------------------------------------------------------------------

def test_missing_node_fails(tmp_path):
    raw = tmp_path / "raw.txt"
    raw.write_text(TWO_LEVEL_RAW.read_text().replace("v(x2.xa.tail)", "v(x2.xa.tail2)"))
    with pytest.raises(WaveError, match="x2.xa.tail"):
        stress(deck_devices(TWO_LEVEL), read_waves(raw))

    result = run_cli(TWO_LEVEL, raw)
    assert result.returncode != 0 and result.stdout == ""
    assert "x2.xa.xq:e x2.xa.tail" in result.stderr


@pytest.mark.parametrize("arguments", [
    [CASES / "absent.sp", TWO_LEVEL_RAW],
    [TWO_LEVEL, CASES / "absent_raw.txt"],
    [TWO_LEVEL],
    [TWO_LEVEL, TWO_LEVEL],
], ids=["deck", "waveforms", "one argument", "deck as waveforms"])
def test_cli_fails_on_missing_or_garbled_input(arguments):
    result = run_cli(*arguments)
    assert result.returncode != 0
    assert result.stdout == ""


def test_cli_fails_without_devices(tmp_path):
    deck = write_deck(tmp_path, "no devices\nr1 n1 0 1k\n.end\n")
    result = run_cli(deck, TWO_LEVEL_RAW)
    assert result.returncode != 0 and "no npn13G2" in result.stderr


# ------------------------------------------------------------------------------
# real ngspice run
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def divider(tmp_path_factory):
    """One ngspice run of the ladder deck, its raw file and wrdata."""
    folder = tmp_path_factory.mktemp("stress")
    shutil.copy(CASES / "stress_divider.sp", folder)
    result = subprocess.run(["ngspice", "-b", "stress_divider.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


@pytest.mark.parametrize("waveforms", ["stress_divider_raw.txt", "stress_divider_wrdata.txt"])
def test_ngspice_ladder(divider, waveforms):
    # the 2 V peak at 1 ns sets every worst in the deeper instance
    result = run_cli(divider / "stress_divider.sp", divider / waveforms)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == pytest.approx({"vce_max": 0.4, "vbe_reverse_max": 0.6, "lv_max": 1.8},
                                                   rel=1e-5)
    comments = [line for line in result.stdout.splitlines() if line.startswith("#")]
    assert comments == [
        "# vce_max at xo.xin.xq (c-e), t 1.0000e-09 s",
        "# vbe_reverse_max at xo.xin.xq (e-b), t 1.0000e-09 s",
        "# lv_max at xo.xin.xm (g-b), t 1.0000e-09 s",
    ]
