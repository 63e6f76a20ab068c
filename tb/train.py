#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# train.py  trains rx_logic on the model, then scans and wakes it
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
from tb.lane import BenchError, code_changes, margin_map, open_points   # noqa: E402

FIELDS = ("interp_code", "turns", "taps_shared", "taps_error", "offsets", "status", "word_clocks")
TRACE_FIELDS = ("word_clock", "step", "rounds", "interp_code", "turns", "taps_shared", "taps_error")


class RecordError(ValueError):
    """A run record that lacks a figure or holds a garbled one."""


# ------------------------------------------------------------------------------
# Run record
# ------------------------------------------------------------------------------

def integer(record: dict, name: str, low: int | None = None, high: int | None = None) -> int:
    value = record.get(name) if isinstance(record, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or (low is not None and value < low) \
            or (high is not None and value > high):
        raise RecordError(f"{name} is {value!r}, not an integer from {low} to {high}")
    return value


def scan_figures(scan: dict) -> dict:
    """Printed figures of the margin scan, checked against its own map."""
    try:
        points = open_points(scan["rows"])
        changes = code_changes(scan["before"], scan["after"])
    except (BenchError, KeyError, TypeError) as error:
        raise RecordError(f"margin scan record: {error}") from None
    if integer(scan, "open_points", 0, 256) != points:
        raise RecordError(f"the scan's open_points {scan['open_points']} disagree with its map's {points}")
    figures = {"margin_scan_net_turns": integer(scan, "net_turns"),
               "margin_scan_open_points": points,
               "margin_scan_framed": integer(scan, "framed", 0, 1),
               "margin_scan_code_changes": integer(scan, "code_changes", 0)}
    if changes != figures["margin_scan_code_changes"]:
        raise RecordError(f"the scan's code_changes {scan['code_changes']} disagree with its readings' {changes}")
    return figures


def wake_figures(wake: dict) -> dict:
    """Printed figures of the wake, with its code count taken again from both readings."""
    try:
        changes = code_changes(wake["before"], wake["after"])
    except (BenchError, KeyError, TypeError) as error:
        raise RecordError(f"wake record: {error}") from None
    if integer(wake, "code_changes", 0) != changes:
        raise RecordError(f"the wake's code_changes {wake['code_changes']} disagree with its readings' {changes}")
    return {"wake_words": integer(wake, "wake_words", 0, 1023), "wake_code_changes": changes}


def trace_entries(trace) -> list:
    if not isinstance(trace, list) or not trace:
        raise RecordError("the training trace is empty or not a list")
    for entry in trace:
        if not isinstance(entry, dict) or set(entry) != set(TRACE_FIELDS):
            raise RecordError(f"a trace entry holds {sorted(entry) if isinstance(entry, dict) else entry!r}")
    clocks = [entry["word_clock"] for entry in trace]
    if clocks != sorted(clocks):
        raise RecordError("the training trace is not in word-clock order")
    return trace


def read_record(path: Path, wake: bool = True) -> dict:
    """The cocotb run's record, with the scan's figures and, with wake, the wake's; a garbled record raises."""
    try:
        record = json.loads(path.read_text())
        codes = record["codes"]
        missing = [name for name in FIELDS + ("framed",) if name not in codes]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise RecordError(f"{path}: unreadable run record ({error})") from None
    if missing:
        raise RecordError(f"{path}: the codes lack {missing}")
    trace_entries(record.get("trace"))
    if codes["status"] != 0 or not codes["framed"]:
        return record
    if "error" in record:
        raise RecordError(f"after training: {record['error']}")
    if "scan" not in record:
        raise RecordError(f"{path}: a trained lane's record lacks its margin scan")
    if wake and "wake" not in record:
        raise RecordError(f"{path}: a trained lane's record lacks its wake")
    if not wake and "wake" in record:
        raise RecordError(f"{path}: the record holds a wake that was not asked for")
    record["figures"] = scan_figures(record["scan"])
    if wake:
        record["figures"] |= wake_figures(record["wake"])
    return record


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--figures", required=True, help="block figures, JSON")
    parser.add_argument("--seed", type=int, required=True, help="seed of the dividers' start rotation")
    parser.add_argument("--out", required=True, help="codes found, scan and wake figures, JSON")
    parser.add_argument("--records", required=True, help="folder for the margin map and the training trace")
    parser.add_argument("--no-wake", dest="wake", action="store_false",
                        help="train and scan only, for figures without a settling time")
    args = parser.parse_args()

    try:
        figures = BlockFigures.load(args.figures)
    except FiguresError as error:
        print(f"train.py: {error}", file=sys.stderr)
        return 2
    if args.wake and figures.wake_settle_ns is None:
        print(f"train.py: {args.figures} carries no settling time for the wake", file=sys.stderr)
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
                  "LOGIC_OUT": str(raw), "LOGIC_WAKE": str(int(args.wake))})
    except BuildError as error:
        print(f"train.py: {error}", file=sys.stderr)
        return 2
    if not raw.is_file():
        print(f"train.py: the simulation wrote no codes; see {work}", file=sys.stderr)
        return 2
    try:
        record = read_record(raw, args.wake)
    except RecordError as error:
        print(f"train.py: {error}; see {work}", file=sys.stderr)
        return 2

    records = Path(args.records)
    records.mkdir(parents=True, exist_ok=True)
    (records / "training_trace.json").write_text(json.dumps(record["trace"]) + "\n")
    codes = record["codes"]
    result = {name: codes[name] for name in FIELDS}
    if "figures" in record:
        result.update(record["figures"])
        (records / "margin_map.json").write_text(json.dumps(record["scan"], indent=1) + "\n")
        if args.wake:
            (records / "wake.json").write_text(json.dumps(record["wake"], indent=1) + "\n")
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
    if result["status"] != 0 or not codes["framed"]:
        print(f"train.py: training failed with status {result['status']}; see {work}", file=sys.stderr)
        return 1
    for name, value in record["figures"].items():
        print(f"{name} = {value}")
    shutil.rmtree(work)
    return 0


if __name__ == "__main__":
    sys.exit(main())
