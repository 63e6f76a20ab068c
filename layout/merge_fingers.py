# ------------------------------------------------------------------------------
# merge_fingers.py  parallel MOS fingers of an extracted netlist as one device
# ------------------------------------------------------------------------------
"""Usage: python -m layout.merge_fingers EXTRACTED.spice MERGED.spice"""

import re
import sys
from pathlib import Path

from layout.net_caps import SCALE, NetlistError

MOS = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$")
AREAS = ("ad", "as", "pd", "ps")
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)$")


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    return float(match.group(1)) * SCALE[match.group(2)]


def finger(line, number):
    """Name, nets, model and parameters of a MOS line, or None for any other line."""
    fields = line.split()
    if len(fields) < 6 or fields[0][0] not in "Xx" or not MOS.match(fields[5]):
        return None
    parameters = {}
    for field in fields[6:]:
        name, equals, text = field.partition("=")
        if not equals or not text:
            raise NetlistError(f"line {number}: parameter {field!r} has no value")
        parameters[name.lower()] = text
    if "w" not in parameters or "l" not in parameters:
        raise NetlistError(f"line {number}: MOS device without w and l")
    return fields[0], fields[1:5], fields[5], parameters


def merge_block(lines, first):
    """One subcircuit's lines, with every set of parallel fingers as one device of m fingers."""
    groups, order, kept = {}, [], []
    for offset, line in enumerate(lines):
        device = finger(line, first + offset)
        if device is None or "m" in device[3]:
            kept.append(line)
            continue
        name, (drain, gate, source, bulk), model, parameters = device
        same = tuple(sorted((key, text) for key, text in parameters.items() if key not in AREAS))
        key = (frozenset((drain, source)), gate, bulk, model, same)
        if key not in groups:
            groups[key] = []
            order.append(key)
            kept.append(key)
        groups[key].append(device)

    merged = []
    for line in kept:
        if isinstance(line, str):
            merged.append(line)
            continue
        fingers = groups[line]
        name, nets, model, parameters = fingers[0]
        count = len(fingers)
        if count == 1:
            merged.append(" ".join([name, *nets, model] + [f"{key}={text}" for key, text in parameters.items()]))
            continue

        # A finger drawn the other way round has its drain area on the first
        # finger's source.
        totals = dict.fromkeys(AREAS, 0.0)
        for _, (drain, *_), _, own in fingers:
            flipped = drain != nets[0]
            for key in AREAS:
                if key in own:
                    twin = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[key] if flipped else key
                    totals[twin] += value(own[key])
        words = [name, *nets, model]
        for key, text in parameters.items():
            if key in AREAS:
                text = "%.9g" % (totals[key] / count)
            words.append(f"{key}={text}")
        words.append(f"m={count}")
        merged.append(" ".join(words))
    return merged


def merge(text):
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no subcircuit")
    result, block, start = [], None, 0
    for number, line in enumerate(lines, 1):
        low = line.lower()
        if low.startswith(".subckt"):
            if block is not None:
                raise NetlistError(f"line {number}: subcircuit opened inside another")
            block, start = [line], number
        elif block is not None:
            block.append(line)
            if low.startswith(".ends"):
                result += merge_block(block, start)
                block = None
        else:
            result.append(line)
    if block is not None:
        raise NetlistError(f"subcircuit of line {start} has no .ends")
    return "\n".join(result) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    try:
        text = Path(sys.argv[1]).read_text()
        Path(sys.argv[2]).write_text(merge(text))
    except (OSError, NetlistError) as error:
        raise SystemExit(f"merge_fingers: {error}")
