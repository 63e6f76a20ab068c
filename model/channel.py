# ------------------------------------------------------------------------------
# channel.py  FR4 stripline, vias and pads, SPICE ladder
# ------------------------------------------------------------------------------

import argparse
import functools
import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import brentq, nnls
from skrf.media import DefinedGammaZ0, DistributedCircuit

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "channel.spice"
PLOT = ROOT / "doc" / "channel_loss.png"
COMMAND = ".venv/bin/python -m model.channel"

# ------------------------------------------------------------------------------
# Stripline, vias and pads
# ------------------------------------------------------------------------------

LIGHT     = 299792458.0
LENGTH    = 0.30        # m
Z0        = 50.0        # ohm, lossless impedance at F_REF
EPS_R     = 4.1         # at F_REF
TAN_DELTA = 0.02
F_REF     = 5e9
R_DC      = 8.1         # ohm/m, 125 um by 17 um copper
L_VIA     = 0.5e-9      # back-drilled via, split C either side
C_VIA     = 0.4e-12
C_PAD     = 200e-15     # pad and ESD, carried by tx.spice and rx_term
LOSS_DB   = 14.0        # at F_REF, pads and vias included
SWING     = 0.8         # V differential at DC into matched loads

# ------------------------------------------------------------------------------
# Ladder
# ------------------------------------------------------------------------------

SECTIONS  = 8
POLES     = np.geomspace(3e6, 60e9, 7)     # Hz, shared by skin and dielectric fits
FIT_BAND  = (10e6, 20e9)
FIT_SPAN  = 300

class ChannelError(RuntimeError):
    """A channel figure that cannot be made."""


# ------------------------------------------------------------------------------
# RLGC model
# ------------------------------------------------------------------------------

# The reactive partners of the skin and dielectric losses keep the model causal,
# so its pulse response can be compared with the ladder sample by sample. The
# skin term is Rs sqrt(f) (1 + j), and the capacitance falls as
# f^(-2 atan(tan_delta) / pi), which holds tan(delta) constant at every frequency.

def inductance() -> float:
    """External inductance per metre."""
    return Z0 * math.sqrt(EPS_R) / LIGHT


def capacitance(freq) -> np.ndarray:
    """Capacitance per metre, equal to sqrt(EPS_R) / (c Z0) at F_REF."""
    exponent = -2.0 * math.atan(TAN_DELTA) / math.pi
    return math.sqrt(EPS_R) / (LIGHT * Z0) * (np.asarray(freq, dtype=float) / F_REF) ** exponent


def skin_impedance(freq, rs: float) -> np.ndarray:
    """Skin resistance and internal reactance per metre."""
    return rs * (1 + 1j) * np.sqrt(np.asarray(freq, dtype=float))


def dielectric_admittance(freq) -> np.ndarray:
    """G + j omega C per metre, G = 2 pi f C tan(delta)."""
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    return omega * capacitance(freq) * (TAN_DELTA + 1j)


# The model is evaluated no lower than 1 kHz, because its conductance vanishes
# at DC, where scikit-rf finds no finite line impedance. Its DC point is 4e-4
# below the resistive divider, since Rs sqrt(f) is still 0.13 ohm/m at 1 kHz.
F_FLOOR = 1e3


def frequency(freq) -> skrf.Frequency:
    return skrf.Frequency.from_f(np.maximum(np.asarray(freq, dtype=float), F_FLOOR), unit="hz")


def line(band: skrf.Frequency, rs: float) -> skrf.Network:
    """The 30 cm stripline between 50 ohm ports."""
    f = band.f
    omega = 2 * np.pi * f
    skin = skin_impedance(f, rs)
    media = DistributedCircuit(band, z0_port=Z0,
                               R=R_DC + skin.real,
                               L=inductance() + skin.imag / omega,
                               C=capacitance(f),
                               G=dielectric_admittance(f).real)
    return media.line(LENGTH, unit="m")


def cascade(band: skrf.Frequency, rs: float, pads: bool = True) -> skrf.Network:
    """Pad, via, line, via, pad between 50 ohm ports."""
    lumped = DefinedGammaZ0(band, z0_port=Z0, z0=Z0)
    via = lumped.shunt_capacitor(C_VIA / 2) ** lumped.inductor(L_VIA) ** lumped.shunt_capacitor(C_VIA / 2)
    network = via ** line(band, rs) ** via
    if pads:
        pad = lumped.shunt_capacitor(C_PAD)
        network = pad ** network ** pad
    return network


def loss_db(freq, rs: float, pads: bool = True) -> np.ndarray:
    return -20 * np.log10(np.abs(cascade(frequency(freq), rs, pads).s[:, 1, 0]))


def fit_rs() -> float:
    """Skin coefficient that gives LOSS_DB at F_REF."""
    return brentq(lambda rs: loss_db([F_REF], rs)[0] - LOSS_DB, 1e-5, 1e-1, xtol=1e-12)


@functools.cache
def skin_coefficient() -> float:
    """Fitted Rs in ohm/(m sqrt(Hz))."""
    return fit_rs()


def s21(freq) -> np.ndarray:
    """S21 of pads, vias and line between 50 ohm ports, DC allowed."""
    return cascade(frequency(freq), skin_coefficient()).s[:, 1, 0]


# ------------------------------------------------------------------------------
# Pulse response
# ------------------------------------------------------------------------------

FFT_STEP   = 0.5e-12
FFT_WINDOW = 32e-9


def ramp(edge: float) -> float:
    """Full length of a linear edge whose 10-90 % time is edge."""
    return edge / 0.8


def pulse_spectrum(freq, ui: float, edge: float) -> np.ndarray:
    """Unit trapezoid, 50 % points at 0 and ui, linear edges."""
    f = np.asarray(freq, dtype=float)
    return ui * np.sinc(f * ui) * np.sinc(f * ramp(edge)) * np.exp(-1j * np.pi * f * ui)


def check_pulse(ui: float, edge: float) -> None:
    if not (ui > 0 and edge > 0):
        raise ValueError(f"ui {ui} and edge {edge} must be positive")
    if ramp(edge) >= ui:
        raise ValueError(f"edge {edge} leaves no flat top in ui {ui}")


def response(freq, transfer, ui: float, edge: float, amplitude: float, start: float):
    """Pulse through transfer on the FFT grid, over one window from start."""
    points = 2 * (len(freq) - 1)
    spectrum = transfer * pulse_spectrum(freq, ui, edge) * np.exp(2j * np.pi * freq * start)
    wave = amplitude * np.fft.irfft(spectrum, points) / FFT_STEP
    return start + np.arange(points) * FFT_STEP, wave


@functools.cache
def fft_s21() -> tuple[np.ndarray, np.ndarray]:
    freq = np.fft.rfftfreq(int(round(FFT_WINDOW / FFT_STEP)), FFT_STEP)
    return freq, s21(freq)


@functools.cache
def fft_s22() -> np.ndarray:
    freq, _ = fft_s21()
    return cascade(frequency(freq), skin_coefficient()).s[:, 1, 1]


def load_transfer(load: float) -> np.ndarray:
    """Pad voltage into load against that into 50 ohm, on the FFT grid.

    With the source matched, b2 = S21 a1 / (1 - S22 gamma) and v2 = b2 (1 + gamma),
    gamma = (load - 50) / (load + 50).
    """
    if not (math.isfinite(load) and load > 0):
        raise ValueError(f"load {load} ohm must be positive")
    gamma = (load - Z0) / (load + Z0)
    return (1 + gamma) / (1 - fft_s22() * gamma)


def track_transfer(freq, track: float) -> np.ndarray:
    """A sampler's track stage, 1 / (1 + j w tau), advanced by tau.

    The sampling run maps every held value back to the instant at which a ramp
    at the pads had that value, and a first-order stage delays a ramp by
    exactly tau, so that instant already holds the delay: only the stage's
    smoothing is left to add, with zero group delay at DC.
    """
    if not (math.isfinite(track) and track >= 0):
        raise ValueError(f"track time constant {track} s must be zero or positive")
    w = 2 * np.pi * np.asarray(freq, dtype=float)
    return np.exp(1j * w * track) / (1 + 1j * w * track)


def nominal_delay() -> float:
    return LENGTH * math.sqrt(EPS_R) / LIGHT


def window_start() -> float:
    """Start of the FFT window, well before the first arrival.

    The window opens halfway to the line delay, so the response's tail wraps
    into a stretch that is otherwise empty, and the window stays 32 ns long.
    """
    return nominal_delay() / 2


def pulse_response(ui: float = 100e-12, edge: float = 25e-12, step: float = 1e-12,
                   duration: float = 6e-9, amplitude: float = SWING, load: float = Z0, track: float = 0.0):
    """Differential volts at the receiver pads for one bit of the bench transmitter.

    Time starts at the 50 % point of the bit's first edge, and samples are step
    apart up to duration. The level before the bit is zero, and a long run of
    ones settles at dc_level(amplitude) into 50 ohm loads. load is the
    receiver's resistance from each pad, in place of the 50 ohm port, and
    track a sampler's first-order track time constant, which the result then
    carries as the volts that the sampler holds (track_transfer).
    """
    check_pulse(ui, edge)
    if not (step > 0 and duration > step):
        raise ValueError(f"step {step} and duration {duration} must be positive, duration longer")
    if duration > FFT_WINDOW / 2:
        raise ValueError(f"duration {duration} is beyond half the FFT window")
    freq, transfer = fft_s21()
    if load != Z0:
        transfer = transfer * load_transfer(load)
    if track != 0.0:
        transfer = transfer * track_transfer(freq, track)
    fine_times, fine = response(freq, transfer, ui, edge, amplitude, window_start())
    times = np.arange(int(math.floor(duration / step)) + 1) * step
    return times, np.interp(times, fine_times, fine, left=0.0)


def dc_level(amplitude: float = SWING) -> float:
    return amplitude * float(s21([0.0])[0].real)


def cursors(ui: float = 100e-12, edge: float = 25e-12, pre: int = 1, post: int = 3):
    """Pulse samples at the peak and whole UIs around it, over the DC level.

    Returns the peak time and the cursors h[-pre] .. h[post].
    """
    times, wave = pulse_response(ui, edge, step=0.1e-12)
    peak = int(np.argmax(wave))
    offsets = np.arange(-pre, post + 1)
    samples = np.interp(times[peak] + offsets * ui, times, wave)
    return times[peak], samples / dc_level()


# ------------------------------------------------------------------------------
# Ladder fit
# ------------------------------------------------------------------------------

# Every section is balanced. Half of each skin and dielectric branch sits in the
# series arm and half, as its dual, in the shunt arm, so series Z equals Z0^2
# times shunt Y and the sections do not reflect. Skin loss kept in series and
# dielectric loss kept in shunt differ by R/Z0 against G Z0. In a NumPy check,
# eight such sections spread along the T line missed S21 by up to 4 dB below
# 10 GHz, at stop bands near multiples of 8/(2 TD). The balanced ladder keeps the
# line's loss and dispersion and drops only its impedance departure from 50 ohm,
# a reflection under 1.5 % above 1 GHz and 6 % at 100 MHz.

@dataclass
class Ladder:
    rs: float
    delay: float                  # T line TD, s
    section_r: float              # ohm, DC resistance per section
    series_r: np.ndarray          # ohm, R of each parallel R-L branch
    series_l: np.ndarray          # H
    shunt_r: np.ndarray           # ohm, R of each series R-C branch
    shunt_c: np.ndarray           # F
    skin_error: float             # largest relative error of the fitted skin term
    dielectric_error: float       # largest relative error of the fitted G and C


def fit_poles(target: np.ndarray, band: np.ndarray) -> tuple[np.ndarray, float]:
    """Non-negative weights of s tau/(1 + s tau) for each pole, then of s."""
    s = 2j * np.pi * band
    tau = 1 / (2 * np.pi * POLES)
    columns = np.array([s * t / (1 + s * t) for t in tau] + [s]).T
    weight = 1 / np.abs(target)
    matrix = np.vstack([columns.real * weight[:, None], columns.imag * weight[:, None]])
    vector = np.concatenate([target.real * weight, target.imag * weight])
    weights, _ = nnls(matrix, vector)
    fitted = columns @ weights
    error = max(np.max(np.abs(fitted.real / target.real - 1)), np.max(np.abs(fitted.imag / target.imag - 1)))
    return weights, float(error)


def fit_ladder(rs: float | None = None) -> Ladder:
    rs = skin_coefficient() if rs is None else rs
    band = np.geomspace(*FIT_BAND, FIT_SPAN)
    skin, skin_error = fit_poles(skin_impedance(band, rs), band)
    dielectric, dielectric_error = fit_poles(dielectric_admittance(band), band)

    # constant L and C go to the T line at 50 ohm, balanced like the branches
    shunt_constant = ((inductance() + skin[-1]) / Z0**2 + dielectric[-1]) / 2
    delay = LENGTH * Z0 * shunt_constant

    tau = 1 / (2 * np.pi * POLES)
    balanced = (skin[:-1] + Z0**2 * dielectric[:-1]) / 2 * LENGTH / SECTIONS
    keep = balanced > 1e-6 * balanced.max()
    return Ladder(rs=rs, delay=delay, section_r=R_DC * LENGTH / SECTIONS,
                  series_r=balanced[keep], series_l=balanced[keep] * tau[keep],
                  shunt_r=Z0**2 / balanced[keep], shunt_c=balanced[keep] * tau[keep] / Z0**2,
                  skin_error=skin_error, dielectric_error=dielectric_error)


@functools.cache
def ladder() -> Ladder:
    return fit_ladder()


# ------------------------------------------------------------------------------
# SPICE deck
# ------------------------------------------------------------------------------

RULE = "* " + "-" * 78


def value(number: float) -> str:
    return f"{number:.6g}"


def series_arm(name: str, start: str, end: str, fit: Ladder, scale: float) -> list[str]:
    """Rdc, then one parallel R-L branch for each pole."""
    nodes = [start] + [f"{name}_{k}" for k in range(len(fit.series_r))] + [end]
    lines = [f"R{name} {nodes[0]} {nodes[1]} {value(fit.section_r * scale)}"]
    for k, (resistance, inductance_) in enumerate(zip(fit.series_r, fit.series_l)):
        lines.append(f"R{name}_{k} {nodes[k + 1]} {nodes[k + 2]} {value(resistance * scale)}")
        lines.append(f"L{name}_{k} {nodes[k + 1]} {nodes[k + 2]} {value(inductance_ * scale)}")
    return lines


def shunt_arm(name: str, node: str, fit: Ladder) -> list[str]:
    """One series R-C branch for each pole."""
    lines = []
    for k, (resistance, capacitance_) in enumerate(zip(fit.shunt_r, fit.shunt_c)):
        lines.append(f"R{name}_{k} {node} {name}_{k} {value(resistance)}")
        lines.append(f"C{name}_{k} {name}_{k} ref {value(capacitance_)}")
    return lines


def half_ladder(side: int, start: str, end: str, fit: Ladder) -> list[str]:
    """SECTIONS / 2 shunt arms between series arms, half-size series arms at both ends."""
    # The half arms keep each half symmetric, so the lumping error falls as
    # 1/N^2. Whole arms at the ends left an error falling only as 1/N.
    count = SECTIONS // 2
    lines = []
    node = start
    for index in range(count + 1):
        series = side * (count + 1) + index + 1
        shunt = side * count + index + 1
        following = end if index == count else f"n{shunt}"
        scale = 0.5 if index in (0, count) else 1.0
        lines += [f"* series arm {series}"] + series_arm(f"s{series}", node, following, fit, scale)
        if index < count:
            lines += [f"* shunt arm {shunt}"] + shunt_arm(f"p{shunt}", following, fit)
        lines.append("")
        node = following
    return lines


def deck_text(fit: Ladder) -> str:
    if SECTIONS % 2:
        raise ChannelError(f"SECTIONS must be even, not {SECTIONS}")
    body = [
        ".subckt channel in out ref",
        "",
        "* via at the input",
        f"Cv1 in ref {value(C_VIA / 2)}",
        f"Lv1 in v1 {value(L_VIA)}",
        f"Cv2 v1 ref {value(C_VIA / 2)}",
        "",
    ]
    body += half_ladder(0, "v1", "t1", fit)
    body += ["* bulk delay", f"T1 t1 ref t2 ref Z0={value(Z0)} TD={value(fit.delay)} rel=10", ""]
    body += half_ladder(1, "t2", "v2", fit)
    body += [
        "* via at the output",
        f"Cv3 v2 ref {value(C_VIA / 2)}",
        f"Lv2 v2 out {value(L_VIA)}",
        f"Cv4 out ref {value(C_VIA / 2)}",
        "",
        ".ends channel",
        "",
    ]
    elements = element_count("\n".join(body))
    header = [
        RULE,
        "* channel.spice  FR4 stripline with two vias, RLGC ladder",
        RULE,
        f"* Generated by `{COMMAND}`. Do not edit. Change the generator and rerun it.",
        f"* {LENGTH * 100:g} cm stripline, {LOSS_DB:g} dB at 5 GHz with 200 fF pads, which this file does not hold.",
        f"* Rs {fit.rs:.5g} ohm/(m sqrt(Hz)), Rdc {R_DC:g} ohm/m, eps_r {EPS_R:g} and tan(delta) {TAN_DELTA:g}"
        f" at 5 GHz.",
        f"* {SECTIONS} balanced sections, {elements} elements.",
        "",
    ]
    return "\n".join(header + body)


def element_count(text: str) -> int:
    inside = text.split(".subckt", 1)[-1]
    return sum(1 for line_ in inside.splitlines() if line_[:1] in ("R", "L", "C", "T"))


def write_deck(path: Path = DECK, fit: Ladder | None = None) -> Path:
    fit = ladder() if fit is None else fit
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(deck_text(fit))
    return path


# ------------------------------------------------------------------------------
# ngspice runs of the ladder
# ------------------------------------------------------------------------------

def run_ngspice(deck: str, folder: Path, name: str, output: str) -> Path:
    """Run a deck in batch mode in folder and return the path of its output file."""
    executable = shutil.which("ngspice")
    if executable is None:
        raise ChannelError("ngspice is not on the PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.cir").write_text(deck)
    (folder / output).unlink(missing_ok=True)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run([executable, "-b", f"{name}.cir"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise ChannelError(f"ngspice exited with {result.returncode} on {folder / name}.cir")

    # ngspice drops a malformed element with a warning and still runs
    complaints = [line_ for line_ in log.splitlines() if re.search(r"\b(warning|error)\b", line_, re.IGNORECASE)]
    if complaints:
        raise ChannelError(f"ngspice complained on {folder / name}.cir: {complaints[0].strip()}")
    return folder / output


def read_columns(path: Path, columns: int, rows: int = 2) -> np.ndarray:
    """Columns of a wrdata file with its header line."""
    if not path.exists():
        raise ChannelError(f"ngspice wrote no {path.name}")
    data = np.loadtxt(path, ndmin=2, skiprows=1)
    if data.shape[0] < rows or data.shape[1] != columns or not np.all(np.isfinite(data)):
        raise ChannelError(f"{path.name} holds {data.shape} values, not {rows} or more rows of {columns}")
    return data


def bench_text(title: str, analysis: str, save: str, source: str, deck: Path) -> str:
    """Source through 50 ohm and a pad, the ladder, a pad and 50 ohm."""
    return "\n".join([
        title,
        f".include {Path(deck).resolve()}",
        f"Vs src 0 {source}",
        "Rs src in 50",
        f"Cin in 0 {value(C_PAD)}",
        "X1 in out 0 channel",
        f"Cout out 0 {value(C_PAD)}",
        "Rl out 0 50",
        analysis,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        save,
        ".endc",
        ".end",
        "",
    ])


def ladder_s21(folder: Path, start: float, stop: float, points: int, deck: Path = DECK):
    """Frequencies and S21 of the ladder with pads between 50 ohm ports, from an ngspice AC run."""
    if not (0 < start <= stop and points >= 1 and (points > 1 or start == stop)):
        raise ValueError(f"no linear sweep from {start} to {stop} in {points} points")
    # AC 2 from 50 ohm puts S21 directly on the output node
    analysis = f".ac lin {points} {value(start)} {value(stop)}"
    save = "wrdata s21.txt real(v(out)) imag(v(out))"
    output = run_ngspice(bench_text("* channel ladder AC", analysis, save, "dc 0 ac 2", deck), folder, "ac", "s21.txt")
    data = read_columns(output, 3, rows=points)
    if data.shape[0] != points:
        raise ChannelError(f"s21.txt holds {data.shape[0]} frequencies, not {points}")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def ladder_pulse(folder: Path, ui: float = 100e-12, edge: float = 25e-12, step: float = 0.5e-12,
                 duration: float = 6e-9, deck: Path = DECK):
    """Ladder with pads and 50 ohm ports, pulsed from an ngspice transient.

    The 2 V source behind 50 ohm makes the output the unit pulse through S21,
    and its 50 % points fall at 0 and ui, as in pulse_response.
    """
    check_pulse(ui, edge)
    length = ramp(edge)
    start = 100e-12
    source = f"pulse(0 2 {value(start - length / 2)} {value(length)} {value(length)} {value(ui - length)} 1)"
    analysis = f".tran {value(step)} {value(duration + start)} 0 {value(step)}"
    save = "linearize v(out)\nwrdata pulse.txt v(out)"
    output = run_ngspice(bench_text("* channel ladder pulse", analysis, save, source, deck), folder, "pulse", "pulse.txt")
    data = read_columns(output, 2)
    times = data[:, 0] - start
    keep = times >= 0
    return times[keep], data[keep, 1]


# ------------------------------------------------------------------------------
# Loss plot
# ------------------------------------------------------------------------------

def plot_loss(path: Path, folder: Path) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    freq, ladder_response = ladder_s21(folder, 50e6, 20e9, 400)
    model_db = 20 * np.log10(np.abs(s21(freq)))
    ladder_db = 20 * np.log10(np.abs(ladder_response))

    figure, axes = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    axes.plot(freq / 1e9, model_db, color="tab:blue", linewidth=1.6, label="RLGC model")
    axes.plot(freq / 1e9, ladder_db, color="tab:orange", linewidth=1.0, linestyle="--", label="SPICE ladder (ngspice AC)")
    axes.plot([F_REF / 1e9], [-LOSS_DB], marker="o", color="black", linestyle="none")
    axes.annotate(f"{-LOSS_DB:g} dB at 5 GHz", (F_REF / 1e9, -LOSS_DB), xytext=(8, 10), textcoords="offset points")
    axes.set_xlim(0, 20)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("|S21| (dB)")
    axes.set_title("30 cm FR4 stripline, two vias, 200 fF pads, 50 ohm ports", fontsize=9)
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=8)
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)
    return path


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def summary(fit: Ladder) -> list[str]:
    peak_time, samples = cursors()
    group = group_delay(F_REF)
    return [
        f"rs_ohm_per_m_sqrt_hz = {fit.rs:.6g}",
        f"rdc_ohm_per_m = {R_DC:g}",
        f"l_nh_per_m = {inductance() * 1e9:.6g}",
        f"c_pf_per_m_at_5ghz = {float(capacitance(F_REF)) * 1e12:.6g}",
        f"tan_delta = {TAN_DELTA:g}",
        f"loss_db_at_5ghz = {loss_db([F_REF], fit.rs)[0]:.4f}",
        f"loss_db_at_5ghz_without_pads = {loss_db([F_REF], fit.rs, pads=False)[0]:.4f}",
        f"skin_fit_error = {fit.skin_error:.4f}",
        f"dielectric_fit_error = {fit.dielectric_error:.4f}",
        f"sections = {SECTIONS}",
        f"branches_per_arm = {len(fit.series_r)}",
        f"elements = {element_count(deck_text(fit))}",
        f"t_line_delay_ps = {fit.delay * 1e12:.2f}",
        f"group_delay_ps_at_5ghz = {group * 1e12:.2f}",
        f"pulse_peak_ps = {peak_time * 1e12:.2f}",
        "cursors = " + " ".join(f"{value_:.4f}" for value_ in samples),
        f"dc_level_v = {dc_level():.4f}",
    ]


def group_delay(freq: float, step: float = 10e6) -> float:
    phase = np.unwrap(np.angle(s21([freq - step, freq + step])))
    return float(-(phase[1] - phase[0]) / (2 * np.pi * 2 * step))


def main() -> None:
    parser = argparse.ArgumentParser(description="Fit the channel and write its SPICE ladder.")
    parser.add_argument("--deck", type=Path, default=DECK)
    parser.add_argument("--plot", type=Path, nargs="?", const=PLOT, default=None,
                        help="also write the loss plot, from an ngspice AC run of the ladder")
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "channel",
                        help="folder for the ngspice run behind the plot")
    arguments = parser.parse_args()

    fit = ladder()
    write_deck(arguments.deck, fit)
    print(f"deck = {arguments.deck}")
    for line_ in summary(fit):
        print(line_)
    if arguments.plot is not None:
        print(f"plot = {plot_loss(arguments.plot, arguments.run)}")


if __name__ == "__main__":
    main()
