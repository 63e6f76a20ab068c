# ------------------------------------------------------------------------------
# test_demux_bench.py  corner settings and run deck of the demux bench
# ------------------------------------------------------------------------------

import importlib.util
import shutil
import sys
from pathlib import Path

import pytest

from model.prbs import prbs7_period

ROOT = Path(__file__).resolve().parent.parent


def load(name, folder=ROOT / "benches"):
    spec = importlib.util.spec_from_file_location(name, folder / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


RUN = load("demux_run")


def test_deck_sends_the_model_pattern(tmp_path):
    # a copy, because the generator writes its deck beside itself
    shutil.copy(ROOT / "benches" / "demux_deck.py", tmp_path)
    generator = load("demux_deck", tmp_path)
    assert generator.BITS == list(prbs7_period())


def test_corner_sections_and_supplies():
    typical = RUN.corner_settings("tt")
    assert (typical["mos"], typical["hbt"], typical["res"], typical["cap"]) == ("tt", "typ", "typ", "typ")
    hot = RUN.corner_settings("slow_hot")
    assert (hot["mos"], hot["hbt"], hot["vdd"], hot["vcc"], hot["temp"]) == ("ss", "wcs", 1.14, 2.375, 125)
    fast = RUN.corner_settings("fast_cold")
    assert (fast["mos"], fast["res"], fast["vdd"], fast["temp"]) == ("ff", "bcs", 1.26, -40)


def test_unknown_corner_fails():
    with pytest.raises(RUN.BenchError):
        RUN.corner_settings("nocorner")


def test_run_deck_holds_models_cells_and_writes():
    text = RUN.run_deck(RUN.corner_settings("slow_cold"), ["q0", "xdmx.jx"])
    lines = text.splitlines()
    assert lines[0] == "* demux bench"
    assert any(line.startswith(".lib") and line.endswith("mos_ss") for line in lines)
    assert ".param vdd=1.14 vcc=2.375" in lines and ".temp -40" in lines
    assert sum(line.startswith(".include") for line in lines) == 2
    assert "wrdata waves0.txt v(q0) v(xdmx.jx)" in lines
    assert lines[-1] == ".end" and lines.count(".end") == 1


def test_a_deck_without_end_fails(tmp_path, monkeypatch):
    deck = tmp_path / "demux.spice"
    deck.write_text("* demux bench\nvvdd vdd 0 1.2\n")
    monkeypatch.setattr(RUN, "DECK", deck)
    with pytest.raises(RUN.BenchError):
        RUN.run_deck(RUN.corner_settings("tt"))
