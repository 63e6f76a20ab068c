# ------------------------------------------------------------------------------
# test_net_caps.py  wiring capacitance of differential nets
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

from layout.net_caps import NetlistError, net_capacitance, pair_mismatch

ROOT = Path(__file__).parents[1]
CASE = Path(__file__).parent / "cases" / "net_caps_pairs.spice"


def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "layout.net_caps", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def test_known_totals_with_every_unit():
    total = net_capacitance(CASE)
    assert total["ap"] == pytest.approx(2.0)
    assert total["an"] == pytest.approx(2.5)
    assert total["bp"] == pytest.approx(0.8)
    assert total["bn"] == pytest.approx(0.4)
    assert total["vss"] == pytest.approx(4.5)


def test_device_capacitors_are_not_wiring():
    assert "cap_cmim" not in net_capacitance(CASE)
    assert net_capacitance(CASE)["ap"] < 3.0


@pytest.mark.parametrize("pairs", [[("ap", "an"), ("bp", "bn")], [("bp", "bn"), ("ap", "an")]])
def test_worst_pair_in_either_order(pairs):
    rows, worst = pair_mismatch(net_capacitance(CASE), pairs)
    assert worst[:2] == ("ap", "an")
    assert worst[2] - worst[3] == pytest.approx(-0.5)


def test_sign_follows_the_pair_order():
    rows, _ = pair_mismatch(net_capacitance(CASE), [("an", "ap")])
    assert rows[0][2] - rows[0][3] == pytest.approx(0.5)


def test_cli_prints_figures():
    result = run_cli(CASE, "ap:an", "bp:bn")
    assert result.returncode == 0, result.stderr
    assert "cap_an_fF = 2.500" in result.stdout
    assert "mismatch_max_fF = 0.500" in result.stdout


def test_missing_net_fails():
    with pytest.raises(NetlistError):
        pair_mismatch(net_capacitance(CASE), [("ap", "xn")])


def test_garbled_value_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text("C0 ap vss 1.5q\n")
    with pytest.raises(NetlistError):
        net_capacitance(bad)


def test_short_line_fails(tmp_path):
    bad = tmp_path / "short.spice"
    bad.write_text("C0 ap 1.5f\n")
    with pytest.raises(NetlistError):
        net_capacitance(bad)


def test_missing_file_fails(tmp_path):
    result = run_cli(tmp_path / "none.spice", "ap:an")
    assert result.returncode != 0
    assert "error" in result.stderr


def test_netlist_without_capacitors_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt cell a b\n.ends cell\n")
    with pytest.raises(NetlistError):
        net_capacitance(empty)
