# ------------------------------------------------------------------------------
# layout_batch.py  draw a cell and read its GDS in batch KLayout
# ------------------------------------------------------------------------------

import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).parents[1]
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"


def klayout(*arguments):
    environment = dict(os.environ, KLAYOUT_PATH=str(KIT))
    return subprocess.run(["klayout", "-zz", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=300)


def draw_and_read(cell, reader, folder):
    """Printout of the script reader, run on the GDS that layout/CELL.py draws into folder."""
    gds = folder / f"{cell}.gds"
    built = klayout("-rd", f"out={gds}", "-r", f"layout/{cell}.py")
    assert built.returncode == 0, built.stdout + built.stderr
    script = folder / "read.py"
    script.write_text(reader)
    read = klayout("-rd", f"gds={gds}", "-r", str(script))
    assert read.returncode == 0, read.stdout + read.stderr
    return read.stdout
