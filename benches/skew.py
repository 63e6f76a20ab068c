#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# skew.py  runs the skew deck and measures its divider edges
# ------------------------------------------------------------------------------

import argparse
import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.crossed import (Corner, CrossedError, cell_files, fatal_lines, header_lines,    # noqa: E402
                             locked_corners, needed_files, spiceinit)
from benches.skew_post import measure_folder                                                  # noqa: E402

DECK          = ROOT / "benches" / "skew.spice"
SKEW_LINE     = ".param bitskew=30p"
REVERSED_LINE = ".param bitskew=-30p"
DRAWN         = {"div8": ROOT / "build" / "extracted" / "div8.merged.spice",
                 "phase_buf": ROOT / "build" / "extracted" / "phase_buf.merged.spice"}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------


def locked_corner(name: str) -> Corner:
    """A corner of the lane's limits, with its passives and HBTs."""
    corners = locked_corners(ROOT / "signoff" / "drole.limits.toml")
    if name not in corners:
        raise CrossedError(f"no locked corner {name!r}, known: {', '.join(corners)}")
    entry = corners[name]
    return Corner(name, entry["process"], entry.get("hbt", "typ"), entry.get("res", "typ"), entry.get("cap", "typ"),
                  float(entry["vdd"]), float(entry["params"]["vcc"]), float(entry["temp"]), name)


def cell_sources(text: str, schematic: bool) -> list:
    """Netlists the deck needs, the drawn blocks extracted unless told otherwise."""
    sources = []
    for path in needed_files(text, str(DECK), cell_files(ROOT / "spice")):
        cell = path.stem
        if cell in DRAWN and not schematic:
            if not DRAWN[cell].is_file():
                raise CrossedError(f"{DRAWN[cell].relative_to(ROOT)} is missing; run make extracted, "
                                   f"or pass --schematic")
            sources.append((cell, "extracted", DRAWN[cell]))
        else:
            sources.append((cell, "schematic", path))
    return sources


def written_deck(corner: Corner, sources: list, reverse: bool = False) -> str:
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    title, _, body = DECK.read_text().partition("\n")
    if reverse:
        if body.count(SKEW_LINE) != 1:
            raise CrossedError(f"{DECK.relative_to(ROOT)} does not hold '{SKEW_LINE}' once")
        body = body.replace(SKEW_LINE, REVERSED_LINE)
    includes = [f".include {path}" for _, _, path in sources]
    return "\n".join([title, *header_lines(corner, str(models)), *includes, body])

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------


def child_cpu() -> float:
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(folder: Path, corner: Corner, sources: list, reverse: bool) -> float:
    """ngspice on one thread in folder; its CPU seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    kit_init = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    (folder / ".spiceinit").write_text(spiceinit(kit_init.read_text()))
    (folder / "run.sp").write_text(written_deck(corner, sources, reverse))
    (folder / "skew_waves.txt").unlink(missing_ok=True)

    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    before = child_cpu()
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    cpu = child_cpu() - before
    (folder / "run.log").write_text(done.stdout)

    fatal = fatal_lines(done.stdout)
    if done.returncode != 0 or fatal:
        raise CrossedError(f"ngspice exit {done.returncode}: {'; '.join(fatal[:2]) or 'see run.log'}")
    return cpu


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Divider behind the interpolator through every carry and the wrap.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--schematic", action="store_true", help="div8 and phase_buf from spice/, not extracted")
    parser.add_argument("--reverse", action="store_true", help="c5 moves first and c0 150 ps later")
    parser.add_argument("--out", default="", help="run folder, build/skew/CORNER by default")
    parser.add_argument("--post", action="store_true", help="measure a finished run's folder again")
    arguments = parser.parse_args(argv)

    name = arguments.corner + ("_reverse" if arguments.reverse else "")
    folder = Path(arguments.out or ROOT / "build" / "skew" / name).resolve()
    try:
        if not arguments.post:
            corner = locked_corner(arguments.corner)
            sources = cell_sources(DECK.read_text(), arguments.schematic)
            for cell, kind, path in sources:
                print(f"# {cell:<10} {kind:<10} {path.relative_to(ROOT)}")
            cpu = simulate(folder, corner, sources, arguments.reverse)
            print(f"cpu_s = {cpu:.1f}")
        print(f"# corner {arguments.corner}, run folder {folder}", flush=True)
    except (CrossedError, OSError, KeyError) as error:
        print(f"skew: {error}", file=sys.stderr)
        return 1
    return measure_folder(folder)


if __name__ == "__main__":
    sys.exit(main())
