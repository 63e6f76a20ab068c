# ------------------------------------------------------------------------------
# test_interp_post.py  interp bench figures from a missing or broken run
# ------------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def run_post(folder=None):
    """benches/interp_post.py with SIGNOFF_DIR set to folder, or unset."""
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "interp_post.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_no_run_folder_fails():
    result = run_post()
    assert result.returncode != 0 and "SIGNOFF_DIR" in result.stderr
    assert "flop_settle_ns" not in result.stdout


def test_missing_waveforms_fail(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "lv_max" not in result.stdout and "flop_settle_ns" not in result.stdout


def test_garbled_waveforms_fail(tmp_path):
    # an ascii raw file where wrdata columns are expected
    (tmp_path / "run.sp").write_text((CASES / "stress_two_level.sp").read_text())
    (tmp_path / "interp_waves.txt").write_text((CASES / "stress_two_level_raw.txt").read_text())
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "flop_settle_ns" not in result.stdout
