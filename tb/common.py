# ------------------------------------------------------------------------------
# common.py  builds rx_logic for Icarus and runs a cocotb module on it
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "tb" / "rx_logic_tb.sv"]
MODULES = ["deser", "prbs_check", "phase_centre", "sslms", "margin_scan", "train_seq", "regs",
           "idle_ctl", "rx_logic"]


class BuildError(RuntimeError):
    """rx_logic cannot be built or simulated."""


def simulate(test_module: str, build_dir: Path, extra_env: dict) -> Path:
    from cocotb_tools.runner import get_runner

    missing = [name for name in MODULES if not (ROOT / "rtl" / f"{name}.sv").is_file()]
    if missing:
        raise BuildError(f"rtl/ lacks {', '.join(missing)}")
    build_dir.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    try:
        runner.build(sources=RTL, hdl_toplevel="rx_logic_tb", build_dir=build_dir, timescale=("1ps", "1ps"),
                     always=True, log_file=build_dir / "build.log")
    except SystemExit as error:
        raise BuildError(f"Icarus build failed ({error}); see {build_dir / 'build.log'}") from None
    environment = {"PYTHONPATH": os.pathsep.join([str(ROOT)] + sys.path), **extra_env}
    return runner.test(test_module=test_module, hdl_toplevel="rx_logic_tb", build_dir=build_dir,
                       test_dir=build_dir, extra_env=environment, log_file=build_dir / f"{test_module}.log")
