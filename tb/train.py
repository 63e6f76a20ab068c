#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# train.py  trains rx_logic on the model built from block figures
# ------------------------------------------------------------------------------

import argparse
import json
import shutil
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.figures import BlockFigures, FiguresError    # noqa: E402
from tb.common import ROOT, BuildError, simulate         # noqa: E402

FIELDS = ("interp_code", "turns", "taps_shared", "taps_error", "offsets", "status", "word_clocks")


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--figures", required=True, help="block figures, JSON")
    parser.add_argument("--seed", type=int, required=True, help="seed of the dividers' start rotation")
    parser.add_argument("--out", required=True, help="codes found, JSON")
    args = parser.parse_args()

    try:
        BlockFigures.load(args.figures)
    except FiguresError as error:
        print(f"train.py: {error}", file=sys.stderr)
        return 2

    # Each run builds in its own folder, because the lane bench may train at
    # several corners at once. The folder stays when the run fails.
    parent = ROOT / "build" / "logic"
    parent.mkdir(parents=True, exist_ok=True)
    work = Path(tempfile.mkdtemp(prefix="train_", dir=parent))
    raw = work / "codes.json"
    try:
        simulate("tb.train_rx_logic", work,
                 {"LOGIC_FIGURES": str(Path(args.figures).resolve()), "LOGIC_SEED": str(args.seed),
                  "LOGIC_OUT": str(raw)})
    except BuildError as error:
        print(f"train.py: {error}", file=sys.stderr)
        return 2
    if not raw.is_file():
        print(f"train.py: the simulation wrote no codes; see {work}", file=sys.stderr)
        return 2
    codes = json.loads(raw.read_text())

    result = {name: codes[name] for name in FIELDS}
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(json.dumps(result, indent=1) + "\n")

    print(f"interp_code = {result['interp_code']}")
    print(f"turns = {result['turns']}")
    for name in ("taps_shared", "taps_error"):
        for tap, value in zip(("pre", "post1", "post2"), result[name]):
            print(f"{name}_{tap} = {value}")
    for slice_, value in enumerate(result["offsets"]):
        print(f"offset_{slice_} = {value}")
    print(f"status = {result['status']}")
    print(f"word_clocks = {result['word_clocks']}")
    if result["status"] != 0 or not codes.get("framed"):
        print(f"train.py: training failed with status {result['status']}; see {work}", file=sys.stderr)
        return 1
    shutil.rmtree(work)
    return 0


if __name__ == "__main__":
    sys.exit(main())
