# ------------------------------------------------------------------------------
# stress.py  largest device voltages of a deck
# ------------------------------------------------------------------------------

import sys
from dataclasses import dataclass
from itertools import combinations
from pathlib import Path

import numpy as np

from model.waves import GROUND, WaveError, read_waves

# ------------------------------------------------------------------------------
# devices
# ------------------------------------------------------------------------------

HBT_PORTS = ("c", "b", "e", "bn")
HBT_THERMAL_PORTS = ("c", "b", "e", "bn", "t")
MOS_PORTS = ("d", "g", "s", "b")

DEVICES = {
    "npn13g2":      ("hbt", HBT_PORTS),
    "npn13g2_5t":   ("hbt", HBT_THERMAL_PORTS),
    "npn13g2l":     ("hbt", HBT_PORTS),
    "npn13g2l_5t":  ("hbt", HBT_THERMAL_PORTS),
    "npn13g2v":     ("hbt", HBT_PORTS),
    "npn13g2v_5t":  ("hbt", HBT_THERMAL_PORTS),
    "sg13_lv_nmos": ("mos", MOS_PORTS),
    "sg13_lv_pmos": ("mos", MOS_PORTS),
}

# Other subcircuits of the kit's ngspice models. They carry no rule here, and naming
# them lets an instance of any other undefined subcircuit stop the run.
KIT_CELLS = {
    "bondpad", "cap_cmim", "cap_rfcmim", "cparasitic", "dantenna", "ddnwpsub", "diodevdd_2kv",
    "diodevdd_4kv", "diodevss_2kv", "diodevss_4kv", "dpantenna", "dpwdnw", "isolbox", "nmoscl_2",
    "nmoscl_4", "ntap1", "pnpmpa", "ptap1", "rhigh", "rparasitic", "rppd", "rsil", "schottky_nbl1",
    "sg13_hv_nmos", "sg13_hv_pmos", "sg13_hv_svaricap",
}


class NetlistError(ValueError):
    """A deck that cannot be flattened."""


@dataclass(frozen=True)
class Instance:
    """One X line: name, nodes and subcircuit."""

    name: str
    nodes: tuple
    cell: str


@dataclass(frozen=True)
class Subckt:
    """One subcircuit definition."""

    name: str
    ports: tuple
    instances: tuple


@dataclass(frozen=True)
class Device:
    """A kit device in the flat deck with its full node names."""

    path: str
    cell: str
    kind: str
    nodes: dict


@dataclass(frozen=True)
class Netlist:
    """Top-level instances, subcircuits and global nodes of a deck."""

    top: tuple
    subckts: dict
    globals: frozenset


# ------------------------------------------------------------------------------
# reading
# ------------------------------------------------------------------------------

def strip_comment(line: str) -> str:
    """Line without ngspice's inline comments (; $ //)."""
    for marker in (";", " $", "\t$", "//"):
        at = line.find(marker)
        if at >= 0:
            line = line[:at]
    return line


def logical_lines(text: str, source: str, title=True) -> list:
    """Lines with comments removed and + continuations joined, as (where, text)."""
    raw = text.splitlines()
    if title:
        raw = raw[1:]
    start = 2 if title else 1

    joined = []
    for number, line in enumerate(raw, start=start):
        line = line.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        line = strip_comment(line).strip()
        if not line:
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"{source}:{number}: continuation with no line before it")
            where, previous = joined[-1]
            joined[-1] = (where, previous + " " + line[1:].strip())
        else:
            joined.append((f"{source}:{number}", line))
    return joined


def deck_lines(path, title=True, seen=None) -> list:
    """Logical lines of a deck with every .include read in place."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        raise NetlistError(f"{path} includes itself")
    seen = seen | {path.resolve()}
    if not path.is_file():
        raise NetlistError(f"{path}: no such deck")

    lines = []
    for where, line in logical_lines(path.read_text(), str(path), title):
        tokens = line.split()
        if tokens[0].lower() in (".include", ".inc"):
            if len(tokens) != 2:
                raise NetlistError(f"{where}: .include takes one file")
            name = tokens[1].strip("'\"")
            included = Path(name) if Path(name).is_absolute() else path.parent / name
            lines.extend(deck_lines(included, title=False, seen=seen))
        else:
            lines.append((where, line.lower()))
    return lines


def parameter_start(tokens) -> int:
    """Index of the first parameter token (params: or name=value)."""
    for index, token in enumerate(tokens):
        if token == "params:" or "=" in token:
            return index
    return len(tokens)


def join_equals(line: str) -> str:
    """Line with spaces around = removed, so each parameter is one token."""
    while " =" in line or "= " in line:
        line = line.replace(" =", "=").replace("= ", "=")
    return line


def parse_netlist(lines) -> Netlist:
    """Subcircuits, top-level X instances and .global nodes from logical lines."""
    subckts = {}
    top = []
    global_nodes = set()
    current = None
    in_control = False

    for where, line in lines:
        tokens = join_equals(line).split()
        card = tokens[0]

        # control blocks hold commands, not elements
        if in_control:
            if card == ".endc":
                in_control = False
            continue
        if card == ".control":
            in_control = True
            continue

        if card == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: nested .subckt inside {current[0]} is not read")
            body = tokens[1:parameter_start(tokens)]
            if not body:
                raise NetlistError(f"{where}: .subckt without a name")
            current = (body[0], tuple(body[1:]), [])
        elif card == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends outside a subcircuit")
            if len(tokens) > 1 and tokens[1] != current[0]:
                raise NetlistError(f"{where}: .ends {tokens[1]} closes {current[0]}")
            name, ports, instances = current
            if name in subckts:
                raise NetlistError(f"{where}: subcircuit {name} is defined twice")
            subckts[name] = Subckt(name, ports, tuple(instances))
            current = None
        elif card == ".global":
            global_nodes.update(tokens[1:])
        elif card == ".end":
            break
        elif card.startswith("x"):
            body = tokens[:parameter_start(tokens)]
            if len(body) < 3:
                raise NetlistError(f"{where}: instance {card} needs nodes and a subcircuit")
            instance = Instance(body[0], tuple(body[1:-1]), body[-1])
            (current[2] if current is not None else top).append(instance)

    if current is not None:
        raise NetlistError(f"subcircuit {current[0]} has no .ends")
    return Netlist(tuple(top), subckts, frozenset(global_nodes))


# ------------------------------------------------------------------------------
# flattening
# ------------------------------------------------------------------------------

def flatten(netlist: Netlist) -> list:
    """Every kit device with node names as ngspice writes them (x1.x2.net, ground 0)."""
    devices = []

    def node_name(node, prefix, ports):
        """Full name of a node seen inside the instance at prefix."""
        if node in ports:
            return ports[node]
        if node in GROUND:
            return "0"
        if node in netlist.globals:
            return node
        return prefix + node

    def walk(instances, prefix, ports, stack):
        """Collect devices below instances, with stack guarding recursion."""
        for instance in instances:
            path = prefix + instance.name
            nodes = [node_name(node, prefix, ports) for node in instance.nodes]

            if instance.cell in DEVICES:
                kind, names = DEVICES[instance.cell]
                if len(nodes) != len(names):
                    raise NetlistError(f"{path}: {instance.cell} takes {len(names)} nodes, got {len(nodes)}")
                devices.append(Device(path, instance.cell, kind, dict(zip(names, nodes))))
            elif instance.cell in netlist.subckts:
                cell = netlist.subckts[instance.cell]
                if cell.name in stack:
                    raise NetlistError(f"{path}: {cell.name} instantiates itself")
                if len(nodes) != len(cell.ports):
                    raise NetlistError(f"{path}: {cell.name} has {len(cell.ports)} ports, got {len(nodes)} nodes")
                walk(cell.instances, path + ".", dict(zip(cell.ports, nodes)), stack | {cell.name})
            elif instance.cell not in KIT_CELLS:
                raise NetlistError(f"{path}: subcircuit {instance.cell} is not defined")

    walk(netlist.top, "", {}, frozenset())
    return devices


def deck_devices(path) -> list:
    """Kit devices of a deck file, flattened."""
    devices = flatten(parse_netlist(deck_lines(path)))
    if not devices:
        raise NetlistError(f"{path}: no npn13G2 or sg13_lv device")
    return devices


# ------------------------------------------------------------------------------
# stress figures
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Worst:
    """Largest value of one stress figure and where it happened."""

    value: float
    device: str
    terminals: str
    time: float


def missing_nodes(devices, waves) -> list:
    """Device nodes that the waveforms do not hold, as 'device:terminal node'."""
    return [f"{device.path}:{terminal} {node}"
            for device in devices for terminal, node in device.nodes.items()
            if node not in GROUND and node not in waves]


def update(best, values, device, terminals, time):
    """The larger of best and the peak of values."""
    index = int(np.argmax(values))
    if best is None or values[index] > best.value:
        return Worst(float(values[index]), device, terminals, float(time[index]))
    return best


def stress(devices, waves) -> dict:
    """vce_max, vbe_reverse_max and lv_max over time and devices, None where no device of a kind."""
    missing = missing_nodes(devices, waves)
    if missing:
        raise WaveError(f"{len(missing)} device nodes are not in the waveforms: {', '.join(missing)}")

    figures = {"vce_max": None, "vbe_reverse_max": None, "lv_max": None}
    for device in devices:
        v = {terminal: waves.voltage(node) for terminal, node in device.nodes.items()}
        if device.kind == "hbt":
            figures["vce_max"] = update(figures["vce_max"], v["c"] - v["e"], device.path, "c-e", waves.time)
            figures["vbe_reverse_max"] = update(figures["vbe_reverse_max"], v["e"] - v["b"], device.path, "e-b",
                                                waves.time)
        else:
            for first, second in combinations(MOS_PORTS, 2):
                figures["lv_max"] = update(figures["lv_max"], np.abs(v[first] - v[second]), device.path,
                                           f"{first}-{second}", waves.time)
    return figures


def report(figures) -> str:
    """Figure lines for the bench log, each followed by a comment with its place."""
    lines = []
    for name, worst in figures.items():
        if worst is None:
            lines.append(f"# {name}: no device of this kind")
            continue
        lines.append(f"{name} = {worst.value:.4f}")
        lines.append(f"# {name} at {worst.device} ({worst.terminals}), t {worst.time:.4e} s")
    return "\n".join(lines)


def main(arguments=None) -> int:
    """Print the stress figures of DECK over the waveforms in RAW (ascii raw or wrdata with names)."""
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 2:
        print("usage: python -m model.stress DECK RAW", file=sys.stderr)
        return 2
    deck, waveforms = arguments
    try:
        devices = deck_devices(deck)
        figures = stress(devices, read_waves(waveforms))
    except (OSError, ValueError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    print(report(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
