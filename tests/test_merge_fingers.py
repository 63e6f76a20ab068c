# ------------------------------------------------------------------------------
# test_merge_fingers.py  parallel fingers of an extracted netlist
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

from layout.merge_fingers import NetlistError, merge

ROOT = Path(__file__).parents[1]
CASE = ROOT / "tests" / "cases" / "merge_fingers.spice"


def devices(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "XxCc":
            words = [field for field in fields[1:] if "=" not in field]
            parameters = dict(field.split("=") for field in fields[1:] if "=" in field)
            found[fields[0]] = (words[:-1], parameters, words[-1])
    return found


@pytest.fixture(scope="module")
def merged():
    return devices(merge(CASE.read_text()))


def test_three_fingers_become_one_device(merged):
    nets, parameters, model = merged["X0"]
    assert nets == ["vss", "ib", "out", "vss"] and model == "sg13_lv_nmos"
    assert parameters["m"] == "3" and parameters["w"] == "2u" and parameters["l"] == "0.5u"
    assert "X1" not in merged and "X2" not in merged


def test_areas_follow_each_terminal(merged):
    # vss side: X0's drain, X1's source and X2's drain; out side: the others
    _, parameters, _ = merged["X0"]
    assert float(parameters["ad"]) * 3 == pytest.approx(1.56e-12, rel=1e-6, abs=0)
    assert float(parameters["as"]) * 3 == pytest.approx(1.44e-12, rel=1e-6, abs=0)
    assert float(parameters["pd"]) * 3 == pytest.approx(10.06e-6, rel=1e-6, abs=0)
    assert float(parameters["ps"]) * 3 == pytest.approx(9.44e-6, rel=1e-6, abs=0)


def test_other_gate_width_or_device_kept(merged):
    assert "m" not in merged["X3"][1]
    assert merged["X4"][0] == ["out", "vcc", "vss", "vss"] and "m" not in merged["X4"][1]
    assert merged["X5"][1]["w"] == "4u" and "m" not in merged["X5"][1]
    assert merged["X6"][2] == "npn13G2" and merged["X7"][2] == "rppd"
    assert merged["Cw0"][0] == ["out", "vss"] and merged["Cw0"][2] == "1.5e-15"


def test_lines_outside_devices_unchanged():
    lines = merge(CASE.read_text()).splitlines()
    assert lines[1] == ".subckt fingers ib out vss vcc" and lines[-1] == ".ends fingers"


def test_garbled_or_missing_input_fails(tmp_path):
    text = CASE.read_text()
    with pytest.raises(NetlistError):
        merge(text.replace(" l=0.5u pre_layout=0\nX1", " pre_layout=0\nX1"))
    with pytest.raises(NetlistError):
        merge(text.replace("as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0\nX1", "as=x ps=2.38u w=2u l=0.5u pre_layout=0\nX1"))
    with pytest.raises(NetlistError):
        merge(text.replace(".ends fingers", ""))
    with pytest.raises(NetlistError):
        merge("")

    missing = subprocess.run([sys.executable, "-m", "layout.merge_fingers", str(tmp_path / "none.spice"),
                              str(tmp_path / "out.spice")], cwd=ROOT, capture_output=True, text=True)
    assert missing.returncode != 0 and not (tmp_path / "out.spice").exists()
