# ------------------------------------------------------------------------------
# test_divider_duty.py  duty measurement of the divider bench
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "divider.spice"
PERIOD = 200e-12
EDGE = 20e-12
WINDOWS = (0.5e-9, 2.5e-9)

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


# ------------------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------------------

def duty_block() -> str:
    """The divider bench's own duty lines, from their label to the per-code figure."""
    text = DECK.read_text()
    start = text.index("  * duty at div8's input")
    end = text.index("  let duty_error_code$codes[$n]_ps = 1e12*e\n") + len("  let duty_error_code$codes[$n]_ps = 1e12*e\n")
    return text[start:end]


def clock(highs, stop=4.5e-9) -> str:
    """PWL points of a 0.3 V clock whose high time is highs[i] from WINDOWS[i] on."""
    points, time = [(0.0, 0.0)], 0.1e-9
    while time < stop:
        if time >= WINDOWS[1] - PERIOD:
            high = highs[1]
        elif time >= WINDOWS[0] - PERIOD:
            high = highs[0]
        else:
            high = PERIOD / 2
        points += [(time, 0.0), (time + EDGE, 0.3), (time + high, 0.3), (time + high + EDGE, 0.0)]
        time += PERIOD
    return " ".join(f"{t:.4e} {v:.3f}" for t, v in points)


def deck(clkp: str) -> str:
    """The duty block on clkp against a steady clkn at the clock's midpoint."""
    return "\n".join([
        "* duty measurement on synthetic clocks",
        f"Vp clkp 0 {clkp}",
        "Vn clkn 0 0.15",
        "Rp clkp 0 1k",
        "Rn clkn 0 1k",
        ".control",
        "tran 1p 4.5n 0 1p",
        "set codes = ( 8 24 40 56 )",
        "let fails = 0",
        "let duty_error = 0",
        "let windows = vector(2)",
        f"let windows[0] = {WINDOWS[0]:.4e}",
        f"let windows[1] = {WINDOWS[1]:.4e}",
        "foreach c 0 1",
        "  let w = windows[$c]",
        duty_block(),
        "end",
        "if fails > 0",
        "  echo \"error: $&fails measurements failed\"",
        "else",
        "  let duty_error_ps = 1e12*duty_error",
        "  print duty_error_ps duty_error_code8_ps duty_error_code24_ps",
        "end",
        ".endc",
        ".end",
    ]) + "\n"


def run(tmp_path, clkp: str) -> str:
    """ngspice output of the duty block."""
    path = tmp_path / "duty.spice"
    path.write_text(deck(clkp))
    return subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True,
                          timeout=120).stdout


def figure(output: str, name: str) -> float:
    """One printed figure, which must be there."""
    match = re.search(rf"^{name}\s*=\s*(\S+)", output, re.M)
    assert match, f"{name} missing from:\n{output[-2000:]}"
    return float(match.group(1))


# ------------------------------------------------------------------------------
# tests
# ------------------------------------------------------------------------------

# clkn holds the 0.15 V midpoint, so every crossing is the middle of an edge
# and the high time between crossings is exactly the PWL's high time.

def test_known_duty_and_worst_of_windows(tmp_path):
    output = run(tmp_path, f"pwl({clock((101e-12, 104e-12))})")
    assert figure(output, "duty_error_code8_ps") == pytest.approx(1.0, abs=0.05)
    assert figure(output, "duty_error_code24_ps") == pytest.approx(4.0, abs=0.05)
    assert figure(output, "duty_error_ps") == pytest.approx(4.0, abs=0.05)


def test_worst_in_either_order(tmp_path):
    output = run(tmp_path, f"pwl({clock((104e-12, 101e-12))})")
    assert figure(output, "duty_error_ps") == pytest.approx(4.0, abs=0.05)


def test_short_high_time_counts_alike(tmp_path):
    output = run(tmp_path, f"pwl({clock((96e-12, 100e-12))})")
    assert figure(output, "duty_error_code8_ps") == pytest.approx(4.0, abs=0.05)
    assert figure(output, "duty_error_code24_ps") == pytest.approx(0.0, abs=0.05)


def test_missing_clock_gives_no_figure(tmp_path):
    output = run(tmp_path, "0")
    assert "measurements failed" in output
    assert not re.search(r"^duty_error_ps\s*=", output, re.M)
