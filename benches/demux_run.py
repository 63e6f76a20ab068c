#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# demux_run.py  runs the demultiplexer bench at one corner
# ------------------------------------------------------------------------------

import argparse
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import measure, prbs, stress, waves     # noqa: E402

DECK      = ROOT / "benches" / "demux.spice"
CELLS     = [ROOT / "spice" / "cml2cmos.spice", ROOT / "spice" / "demux.spice"]
LIMITS    = ROOT / "signoff" / "drole.limits.toml"
KIT       = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
CHUNK     = 100           # vectors per wrdata file

WORD      = 3.2e-9
FIRST     = 8.0e-9        # word edges from here are compared, the pipeline has filled
EN_LOW    = 20.8e-9       # as in benches/demux_deck.py
SETTLED   = 0.8e-9        # after en falls, before clk312 is timed
STRESS_AT = 1.0e-9        # the clocks start here

# The logic samples the word bus within this window around clk312's rising
# edge at the demultiplexer's pin, its clock tree and flop setup and hold
# included.
BEFORE    = 1.0e-9
AFTER     = 1.0e-9


class BenchError(RuntimeError):
    """A run that gives no figures."""


# ------------------------------------------------------------------------------
# corner and run deck
# ------------------------------------------------------------------------------

def corner_settings(name: str) -> dict:
    """Model sections, supplies and temperature of a corner of the specification."""
    corners = {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}
    if name not in corners:
        raise BenchError(f"corner {name!r} is not one of {', '.join(corners)}")
    corner = corners[name]
    typical = {"res": "typ", "cap": "typ", "hbt": "typ"}
    return {"mos": corner["process"], **{key: corner.get(key, typical[key]) for key in typical},
            "vdd": corner["vdd"], "vcc": corner["params"]["vcc"], "temp": corner["temp"]}


def run_deck(settings: dict, nodes=None) -> str:
    """The bench deck with models, cells and, given nodes, the commands that write them."""
    body = DECK.read_text().splitlines()
    if not body or body[-1].strip().lower() != ".end":
        raise BenchError(f"{DECK} does not end with .end")
    models = KIT / "models"
    header = [f".lib {models / 'cornerMOSlv.lib'} mos_{settings['mos']}",
              f".lib {models / 'cornerHBT.lib'} hbt_{settings['hbt']}",
              f".lib {models / 'cornerRES.lib'} res_{settings['res']}",
              f".lib {models / 'cornerCAP.lib'} cap_{settings['cap']}",
              f".param vdd={settings['vdd']} vcc={settings['vcc']}",
              f".temp {settings['temp']}"]
    header += [f".include {cell}" for cell in CELLS]
    control = []
    if nodes is not None:
        control = [".control", "set num_threads=1", "run", "set wr_vecnames", "set wr_singlescale"]
        for index in range(0, len(nodes), CHUNK):
            chunk = " ".join(f"v({node})" for node in nodes[index:index + CHUNK])
            control.append(f"wrdata waves{index // CHUNK}.txt {chunk}")
        control.append(".endc")
    return "\n".join(body[:1] + header + body[1:-1] + control + [".end"]) + "\n"


def simulate(folder: Path, settings: dict):
    """Device list and waveforms of one run in folder."""
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("waves*.txt"):
        old.unlink()
    shutil.copy(KIT / ".spiceinit", folder / ".spiceinit")

    # every device node, the word bus and the named clocks
    (folder / "run.spice").write_text(run_deck(settings))
    devices = stress.deck_devices(folder / "run.spice")
    named = [f"q{index}" for index in range(32)] + ["clk312", "en"]
    named += [f"d{k}" for k in range(8)] + [f"xdmx.capture{k}" for k in range(8)]
    named += ["xdmx.loadearly", "xdmx.loadlate", "xdmx.loadlast"]
    nodes = list(dict.fromkeys(named + [node for device in devices for node in device.nodes.values()
                                        if node not in waves.GROUND]))
    (folder / "run.spice").write_text(run_deck(settings, nodes))

    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "run.spice", "-o", "run.log"], cwd=folder, env=environment)
    log = (folder / "run.log").read_text(errors="replace") if (folder / "run.log").exists() else ""
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}, see {folder / 'run.log'}")
    for line in log.splitlines():
        lowered = line.lower()
        if "error" in lowered or "timestep too small" in lowered or "aborted" in lowered:
            raise BenchError(f"ngspice reported {line.strip()!r}, see {folder / 'run.log'}")

    files = sorted(folder.glob("waves*.txt"), key=lambda path: int(path.stem[5:]))
    if len(files) != -(-len(nodes) // CHUNK):
        raise BenchError(f"{len(files)} waveform files, expected {-(-len(nodes) // CHUNK)}")
    parts = [waves.read_wrdata(path) for path in files]
    time = parts[0].time
    vectors = {}
    for part in parts:
        if not np.array_equal(part.time, time):
            raise BenchError("waveform files differ in their time points")
        vectors.update(part.vectors)
    return devices, waves.make_waves(time, vectors, str(folder))


# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------

def figures(devices, wave, vdd: float) -> tuple[dict, list]:
    """Figures as name and value, and comment lines."""
    time = wave.time
    half = vdd / 2
    comments = []

    # device voltages once the clocks run
    late = time >= STRESS_AT
    clipped = waves.make_waves(time[late], {name: values[late] for name, values in wave.vectors.items()},
                               "run after the clocks start")
    worst = stress.stress(devices, clipped)
    values = {name: found.value for name, found in worst.items() if found is not None}
    comments += [line for line in stress.report(worst).splitlines() if line.startswith("#")]

    # word edges with en high
    clock = wave["clk312"]
    rising = waves.crossings(time, clock, half, "rising")
    words = rising[(rising >= FIRST) & (rising <= EN_LOW)]
    if words.size < 4:
        raise BenchError(f"{words.size} word clock edges with en high, at least 4 needed")
    q = np.array([wave[f"q{index}"] for index in range(32)])

    # bits against the pattern
    window = time >= words[0] - 0.5 * WORD
    received = measure.sample_word_bus(time[window], q[:, window], clock[window], vdd)
    received = received[:32 * words.size]
    pattern = prbs.prbs7_period()
    match = measure.correlate_pattern(received, pattern)
    if match.peak < 0:
        raise BenchError(f"the received word is inverted (correlation {match.peak:.3f})")
    values["errors"], values["bits"] = measure.count_errors(received, pattern, match.offset)

    # word bus at the logic
    values["word_dips"] = measure.window_crossings(time, q, words, half, BEFORE, AFTER)
    setup, hold = measure.edge_margins(time, q, words, half, WORD)
    values["word_setup_ns"], values["word_hold_ns"] = setup * 1e9, hold * 1e9
    high, low = measure.steady_extremes(time, q, words, half)
    values["steady_high_min_v"], values["steady_low_max_v"] = high, low

    # capture and word load hand-offs inside the slices
    capture_setup, capture_hold, load_setup, load_hold = [], [], [], []
    for k in range(8):
        capture = wave[f"xdmx.capture{k}"]
        edges = waves.crossings(time, capture, half, "rising")
        edges = edges[(edges >= words[0] - WORD) & (edges <= words[-1])]
        setup, hold = measure.edge_margins(time, wave[f"d{k}"], edges, half, 0.8e-9)
        capture_setup.append(setup)
        capture_hold.append(hold)
        load = wave["xdmx.loadearly" if k < 2 else "xdmx.loadlate" if k < 6 else "xdmx.loadlast"]
        setup, hold = measure.edge_margins(time, load, edges, half, 0.8e-9)
        load_setup.append(setup)
        load_hold.append(hold)
    values["capture_setup_ns"] = min(capture_setup) * 1e9
    values["capture_hold_ns"] = min(capture_hold) * 1e9
    values["load_setup_ns"] = min(load_setup) * 1e9
    values["load_hold_ns"] = min(load_hold) * 1e9

    # word clock in idle
    idle_from = EN_LOW + SETTLED
    values["clk312_idle_mhz"] = measure.clock_frequency(time, clock, half, idle_from, time[-1]) / 1e6
    values["clk312_mhz"] = measure.clock_frequency(time, clock, half, FIRST, EN_LOW) / 1e6
    frozen = measure.window_crossings(time, q, [idle_from], half, 0.0, time[-1] - idle_from)
    values["idle_bus_moves"] = frozen
    comments.append(f"# {words.size} words compared, first clk312 edge at {words[0]:.4e} s")
    return values, comments


def main(arguments=None) -> int:
    parser = argparse.ArgumentParser(description="demultiplexer bench at one corner")
    parser.add_argument("--corner", default="tt")
    options = parser.parse_args(arguments)
    folder = ROOT / "build" / "demux" / options.corner
    try:
        settings = corner_settings(options.corner)
        devices, wave = simulate(folder, settings)
        values, comments = figures(devices, wave, settings["vdd"])
    except (BenchError, OSError, ValueError) as error:
        print(f"demux bench: {error}", file=sys.stderr)
        return 1
    print(f"# corner {options.corner}, {wave.time.size} time points, {folder}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print("\n".join(comments))
    return 0


if __name__ == "__main__":
    sys.exit(main())
