# ------------------------------------------------------------------------------
# net_caps.py  wiring capacitance of differential nets
# ------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)f?$", re.IGNORECASE)


class NetlistError(Exception):
    pass


def farads(text):
    match = VALUE.match(text)
    if not match:
        raise NetlistError(f"capacitance {text!r} is not a number")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def net_capacitance(path):
    """Total wiring capacitance on each net, in fF, from the C elements of a netlist."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error}") from error

    total = {}
    for number, line in enumerate(lines, 1):
        if line[:1] not in ("C", "c"):
            continue
        fields = line.split()
        if len(fields) < 4:
            raise NetlistError(f"line {number}: capacitor without two nodes and a value")
        value = farads(fields[3]) * 1e15
        for node in fields[1:3]:
            total[node] = total.get(node, 0.0) + value
    if not total:
        raise NetlistError(f"{path} holds no capacitor")
    return total


def pair_mismatch(total, pairs):
    """Capacitance of both sides of each pair, and the pair with the largest difference."""
    rows = []
    for positive, negative in pairs:
        for net in (positive, negative):
            if net not in total:
                raise NetlistError(f"net {net} has no capacitance in the netlist")
        rows.append((positive, negative, total[positive], total[negative]))
    worst = max(rows, key=lambda row: abs(row[2] - row[3]))
    return rows, worst


def main(arguments):
    if len(arguments) < 2:
        print("usage: python -m layout.net_caps NETLIST P:N [P:N ...]", file=sys.stderr)
        return 2
    try:
        pairs = [tuple(item.split(":")) for item in arguments[1:]]
        if any(len(pair) != 2 for pair in pairs):
            raise NetlistError("pairs are written P:N")
        rows, worst = pair_mismatch(net_capacitance(arguments[0]), pairs)
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for positive, negative, first, second in rows:
        print(f"cap_{positive}_fF = {first:.3f}")
        print(f"cap_{negative}_fF = {second:.3f}")
    print(f"mismatch_max_fF = {abs(worst[2] - worst[3]):.3f}")
    print(f"# largest on {worst[0]}:{worst[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
