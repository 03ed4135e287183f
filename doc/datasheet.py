#!/usr/bin/env python3
import csv
import json
import re
import shlex
import statistics
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sweeps"))

import record  # noqa: E402
from record import RunFailure  # noqa: E402

DOC = ROOT / "doc"
LIMITS = ROOT / "signoff" / "frelto.limits.toml"
MODES = {"1": "fast mode", "0": "slow mode"}
SIZE = (7, 4.5)
DPI = 100


@dataclass
class Source:
    root: Path
    folder: str
    command: str


# SOURCES
# The signoff runs may lie in another checkout (a clean clone that CI ran in). The mismatch run is always this
# checkout's own, from make mismatch.
def run_sources(runs):
    state = commit_of(runs)
    whole = Source(runs, "build/signoff/frelto", f"signoff run signoff/frelto.toml on {state}")
    schematic = Source(runs, "build/signoff/frelto_schematic", f"signoff run signoff/frelto_schematic.toml on {state}")
    return whole, schematic


OFFSET_RUNS = [run for run in record.mismatch_runs() if run.bench == "offset"]
MISMATCH_RUNS = {run.mode: Source(ROOT, run.out, "make mismatch") for run in OFFSET_RUNS}
MISMATCH_STATE = ROOT / record.BUILD / "mismatch" / "state.json"


def commit_of(runs):
    """The commit of a checkout, and whether files under git differed from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=runs, capture_output=True, text=True)
    changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=runs,
                             capture_output=True, text=True)
    if head.returncode != 0 or changes.returncode != 0:
        raise RunFailure(f"{runs} is not a git checkout, so its runs can't be named")
    return f"commit {head.stdout.strip()}" + (" with uncommitted changes" if changes.stdout.strip() else "")


def mismatch_commit(path):
    """The commit that make mismatch ran on, from the state file that sweeps/record.py leaves beside its runs."""
    if not path.is_file():
        raise RunFailure(f"no {path}, so the mismatch run can't be named. Made by: make mismatch")
    try:
        state = json.loads(path.read_text())
        commit, changes = state["commit"], state["changes"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise RunFailure(f"{path} does not say which commit the mismatch run was made on ({error!r})")
    if not isinstance(commit, str) or not re.fullmatch(r"[0-9a-f]{7,40}", commit) or not isinstance(changes, str):
        raise RunFailure(f"{path} does not say which commit the mismatch run was made on")
    return f"commit {commit}" + (" with uncommitted changes" if changes.strip() else "")


# READING RUNS
def run_folder(source, bench, corner, mode, sample=None):
    """The folder of one run, after its log has been checked for ngspice failures."""
    # A mode from a row's own at is written fast_1, one given by --at is written fast_1.0.
    spec = source.root / source.folder / "spec" / bench
    suffix = f"_sample_{sample}" if sample else ""
    where = f"{bench} at {corner} in {MODES[mode]}" + (f", sample {sample}" if sample else "")
    found = [spec / f"{corner}_fast_{value}{suffix}" for value in (mode, f"{mode}.0")]
    found = [folder for folder in found if any(folder.glob("*.log"))]
    if not found:
        raise RunFailure(f"no run of {where} under {spec}. Made by: {source.command}")
    if len(found) > 1:
        raise RunFailure(f"two runs of {where} under {spec}")

    log = "".join(path.read_text(errors="replace") for path in found[0].glob("*.log"))
    errors = [line.strip() for line in log.splitlines() if record.SPICE_FAILURE.search(line)]
    if errors:
        raise RunFailure(f"{where}: {errors[0]}")
    return found[0]


def netlist(folder):
    """Which netlist of frelto a run simulated, from the header signoff writes into cells.spice."""
    path = folder / "cells.spice"
    if not path.is_file():
        raise RunFailure(f"no cells.spice in {path.parent}")
    header = [line.strip() for line in path.read_text().splitlines()[:5]]
    if "* frelto, extracted by Magic" in header:
        return "extracted"
    if "* frelto" in header:
        return "schematic"
    raise RunFailure(f"{path} does not say which netlist of frelto it holds")


def curve(folder, name, columns, source):
    """The columns of a wrdata file, checked by their names in its header line."""
    path = folder / name
    if not path.is_file():
        raise RunFailure(f"no {name} in {path.parent}. Made by: {source.command}")
    with open(path) as stream:
        header = stream.readline().split()
        data = np.loadtxt(stream, ndmin=2)
    if header != columns:
        raise RunFailure(f"{path} holds {header}, not {columns}")
    if data.shape[0] < 20 or data.shape[1] != len(columns) or not np.all(np.isfinite(data)):
        raise RunFailure(f"{path} holds {data.shape[0]} rows, or values that are not finite")
    return dict(zip(columns, data.T))


def origin(kind, source, corner, mode=None):
    words = [kind, source.command, corner] + ([MODES[mode]] if mode else [])
    return ", ".join(words)


def same_netlist(folders):
    kinds = {netlist(folder) for folder in folders}
    if len(kinds) != 1:
        raise RunFailure(f"the runs mix netlists: {', '.join(sorted(kinds))}")
    return kinds.pop()


# FIGURES
def save(figure, name):
    path = DOC / name
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = path.stat().st_size
    if size > 100_000:
        raise RunFailure(f"{path.relative_to(ROOT)} is {size // 1000} kB, over 100 kB")
    print(f"wrote {path.relative_to(ROOT)} ({size // 1000} kB)")


def settle_plot(whole):
    folders = {mode: run_folder(whole, "settle", "tt", mode) for mode in MODES}
    kind = same_netlist(folders.values())
    figure, axes = plt.subplots(1, 2, figsize=SIZE, constrained_layout=True)
    for axis, (mode, folder) in zip(axes, folders.items()):
        data = curve(folder, "settle.dat", ["time", "v(inp)", "v(out)"], whole)
        scale, unit = (1e9, "ns") if mode == "1" else (1e6, "us")
        axis.plot(data["time"] * scale, data["v(inp)"], color="0.6", linestyle="--", label="INP")
        axis.plot(data["time"] * scale, data["v(out)"], color="C0", label="OUT")
        axis.set_title(MODES[mode], fontsize=10)
        axis.set_xlabel(f"time ({unit})")
        axis.set_ylabel("voltage (V)")
        axis.grid(alpha=0.3)
        axis.legend(loc="center right", fontsize=8)
    figure.suptitle(f"Settling of 0.25 to 0.65 V into 2 pF\n{origin(kind, whole, 'tt')}", fontsize=10)
    save(figure, "settle.png")


def loop_plot(whole):
    folder = run_folder(whole, "loop", "tt", "1")
    kind = netlist(folder)
    figure, (gain, phase) = plt.subplots(2, 1, figsize=SIZE, sharex=True, constrained_layout=True)
    for level in ["250", "650"]:
        data = curve(folder, f"loop_{level}mv.dat", ["frequency", "loop_db", "loop_phase"], whole)
        label = f"input at {int(level) / 1000:.2f} V"
        gain.semilogx(data["frequency"], data["loop_db"], label=label)
        phase.semilogx(data["frequency"], data["loop_phase"], label=label)
    gain.axhline(0, color="0.5", linewidth=0.8)
    phase.axhline(-180, color="0.5", linewidth=0.8)
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axis in (gain, phase):
        axis.grid(alpha=0.3, which="both")
        axis.legend(fontsize=8)
    figure.suptitle(f"Loop gain by injection at INN\n{origin(kind, whole, 'tt', '1')}", fontsize=10)
    save(figure, "loop.png")


def noise_plot(whole):
    folder = run_folder(whole, "noise", "tt", "1")
    kind = netlist(folder)
    data = curve(folder, "noise.dat", ["frequency", "onoise_spectrum"], whole)
    figure, axis = plt.subplots(figsize=SIZE, constrained_layout=True)
    axis.loglog(data["frequency"], data["onoise_spectrum"] * 1e9)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/rtHz)")
    axis.grid(alpha=0.3, which="both")
    axis.set_title(f"Output noise density in unity gain\n{origin(kind, whole, 'tt', '1')}", fontsize=10)
    save(figure, "noise.png")


def psrr_plot(whole):
    folders = {mode: run_folder(whole, "psrr", "tt", mode) for mode in MODES}
    kind = same_netlist(folders.values())
    figure, axis = plt.subplots(figsize=SIZE, constrained_layout=True)
    for mode, folder in folders.items():
        data = curve(folder, "psrr.dat", ["frequency", "psrr_db"], whole)
        axis.semilogx(data["frequency"], data["psrr_db"], label=MODES[mode])
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("rejection (dB)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    axis.set_title(f"Supply rejection, VDD to OUT in unity gain\n{origin(kind, whole, 'tt')}", fontsize=10)
    save(figure, "psrr.png")


def chop_plot(whole):
    """OUT after the falling CHOP edge of the chop_settle run at tt, in both modes, against the 20 uV band."""
    folders = {mode: run_folder(whole, "chop_settle", "tt", mode) for mode in MODES}
    kind = same_netlist(folders.values())
    figure, axes = plt.subplots(1, 2, figsize=SIZE, constrained_layout=True)
    for axis, (mode, folder) in zip(axes, folders.items()):
        data = curve(folder, "chop_settle.dat", ["time", "edge_signal", "v(chop)"], whole)
        half_period, window, scale, unit = (1e-6, 60e-9, 1e9, "ns") if mode == "1" else (4e-6, 600e-9, 1e9, "ns")
        # The bench's first period is a quarter of a half period, so CHOP falls 1.25 half periods in.
        edge = 1.25 * half_period
        shown = (data["time"] >= edge - window / 10) & (data["time"] <= edge + window)
        if shown.sum() < 20:
            raise RunFailure(f"{folder / 'chop_settle.dat'} holds too few points after the falling edge")
        final = np.interp(edge + half_period, data["time"], data["edge_signal"])
        error_uv = (data["edge_signal"][shown] - final) * 1e6
        axis.plot((data["time"][shown] - edge) * scale, error_uv, color="C0", label="OUT less its final value")
        for bound in (-20, 20):
            axis.axhline(bound, color="0.5", linestyle="--", linewidth=0.8)
        axis.set_ylim(-200, 200)
        axis.set_title(MODES[mode], fontsize=10)
        axis.set_xlabel(f"time after the CHOP edge ({unit})")
        axis.set_ylabel("error (uV)")
        axis.grid(alpha=0.3)
        axis.legend(loc="upper right", fontsize=8)
    figure.suptitle(f"OUT after a falling CHOP edge at 0.45 V, 20 uV band dashed\n{origin(kind, whole, 'tt')}",
                    fontsize=10)
    save(figure, "chop_settle.png")


def timing_plot():
    """The precision range's timing: CHOP toggles just after the ADC's sampling switch opens, so the buffer
    settles in its new chop state before the next sample, and the two conversions of a pair, taken in one
    mode, are averaged. A drawing, not a simulation."""
    figure, axis = plt.subplots(figsize=(7, 3.2), constrained_layout=True)
    toggle = 0.4
    time = np.linspace(-0.1, 5.9, 3000)
    sampling = ((time % 1.0) < 0.3).astype(float)
    chop = (np.floor((time - toggle) % 2.0) == 0).astype(float)
    since = (time - toggle) % 1.0
    sign = np.where(chop > 0.5, -1.0, 1.0)
    out = sign * (1 - 2 * np.exp(-since / 0.07))
    for lane, (name, wave, colour) in enumerate([("ADC sampling switch", sampling, "C1"), ("CHOP", chop, "C0")]):
        axis.step(time, wave * 0.7 + 2.4 - 1.2 * lane, where="post", color=colour)
        axis.text(-0.2, 2.75 - 1.2 * lane, name, ha="right", va="center", fontsize=9)
    axis.plot(time, 0.3 * out - 0.5, color="C2")
    axis.text(-0.2, -0.5, "OUT less INP", ha="right", va="center", fontsize=9)
    for sample in range(1, 6):
        axis.text(sample + 0.15, 3.25, f"n{sample}", ha="center", fontsize=8, color="0.3")
    for first in (1, 3):
        axis.annotate("", xy=(first, -1.3), xytext=(first + 1.3, -1.3),
                      arrowprops={"arrowstyle": "<->", "color": "0.4"})
        axis.text(first + 0.65, -1.65, f"pair n{first}, n{first + 1} averaged", ha="center", fontsize=8,
                  color="0.3")
    axis.set_xlim(-2.2, 5.9)
    axis.set_ylim(-1.9, 3.5)
    axis.axis("off")
    axis.set_title("Precision range timing: CHOP toggles after each sample, pairs in one mode are averaged",
                   fontsize=10)
    save(figure, "timing.png")


def offset_plot():
    run = Source(ROOT, MISMATCH_RUNS["1"].folder, f"make mismatch on {mismatch_commit(MISMATCH_STATE)}")
    samples = record.OFFSET_SAMPLES
    folders, offsets = [], {}
    for mode in MODES:
        values = []
        for sample in range(1, samples + 1):
            folder = run_folder(MISMATCH_RUNS[mode], "offset", "tt", mode, sample)
            text = (folder / "run.log").read_text(errors="replace")
            found = record.printed_values(text, "vos_mv")
            if len(found) != 1:
                raise RunFailure(f"{folder / 'run.log'} prints vos_mv {len(found)} times, not once")
            values += found
            folders.append(folder)
        offsets[mode] = values
    kind = same_netlist(folders)

    figure, axis = plt.subplots(figsize=SIZE, constrained_layout=True)
    edges = np.linspace(-8, 8, 33)
    for mode, values in offsets.items():
        if min(values) < edges[0] or max(values) > edges[-1]:
            raise RunFailure(f"an offset in {MODES[mode]} lies outside the histogram's "
                             f"{edges[0]:g} to {edges[-1]:g} mV")
        sigma = statistics.stdev(values)
        axis.hist(values, bins=edges, histtype="step", linewidth=1.5,
                  label=f"{MODES[mode]}, sigma {sigma:.2f} mV")
    axis.set_ylim(0, axis.get_ylim()[1] * 1.12)
    axis.set_xlabel("input offset (mV)")
    axis.set_ylabel("samples")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    command = "\n".join(shlex.join(run.command()) for run in OFFSET_RUNS)
    axis.set_title(f"Input offset at 0.45 V, {samples} mismatch samples a mode\n"
                   f"{origin(kind, run, 'tt')}", fontsize=10)
    axis.text(0.01, 0.98, command, transform=axis.transAxes, fontsize=6.5, color="0.3", va="top")
    save(figure, "offset.png")


# TABLES
CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
DATASHEET = DOC / "datasheet.md"
BEGIN = "<!-- tables: begin, written by doc/datasheet.py -->"
END = "<!-- tables: end -->"

# Parameter, conditions, row, mode, the worse direction, and the decimals shown.
EXTRACTED_ROWS = [
    ("Settling to 0.1%, 0.25 to 0.65 V", "fast mode", "settle_fast", "1", max, 1),
    ("Settling to 0.1%, 0.25 to 0.65 V", "slow mode", "settle_slow", "0", max, 1),
    ("Open-loop gain", "fast mode", "gain", "1", min, 1),
    ("Open-loop gain", "slow mode", "gain", "0", min, 1),
    ("Phase margin", "fast mode", "phase_margin", "1", min, 1),
    ("Phase margin", "slow mode", "phase_margin", "0", min, 1),
    ("Output noise, 10 kHz to 1 GHz", "fast mode", "noise", "1", max, 1),
    ("Input noise density at 1 MHz", "fast mode", "noise_density", "1", max, 2),
    ("Input offset sigma, 30 samples", "fast mode", "offset", "1", max, 2),
    ("Input offset sigma, 30 samples", "slow mode", "offset", "0", max, 2),
    ("Supply current", "fast mode", "datasheet_idd_fast", "1", max, 1),
    ("Supply current", "slow mode", "datasheet_idd_slow", "0", max, 1),
    ("Supply current", "MODE and CHOP open", "idd_mode_open", None, max, 1),
    ("Supply rejection at 1 kHz", "fast mode", "datasheet_psrr_1khz", "1", min, 1),
    ("Supply rejection at 1 kHz", "slow mode", "datasheet_psrr_1khz", "0", min, 1),
    ("Supply rejection at 1 MHz", "fast mode", "datasheet_psrr_1mhz", "1", min, 1),
    ("Supply rejection at 1 MHz", "slow mode", "datasheet_psrr_1mhz", "0", min, 1),
    ("Recovery after a mode change", "slow to fast, to 0.1%", "mode_recovery", None, max, 1),
    ("Recovery after a mode change", "fast to slow, to 0.4 mV", "recovery_to_slow", None, max, 1),
    ("Output error after a 1 us supply ramp", "fast mode", "powerup", "1", max, 3),
    ("Output error after a 1 us supply ramp", "slow mode", "powerup", "0", max, 3),
    ("IREF overshoot after a 10% reference step", "fast mode", "helper_overshoot", "1", max, 2),
    ("IREF overshoot after a 10% reference step", "slow mode", "helper_overshoot", "0", max, 2),
    ("Model bandwidth against the transistors", "fast mode", "model_bw", "1", max, 1),
    ("Model bandwidth against the transistors", "slow mode", "model_bw", "0", max, 1),
    ("Supply current 10 us after IREF is removed", "fast mode", "idd_iref_off", "1", max, 3),
    ("Supply current 10 us after IREF is removed", "slow mode", "idd_iref_off", "0", max, 3),
    ("Recovery to 0.4 mV after IREF returns from 10 us away", "fast mode", "iref_return", "1", max, 1),
    ("Recovery to 0.4 mV after IREF returns from 10 us away", "slow mode", "iref_return", "0", max, 1),
    ("Recovery to 0.4 mV after IREF arrives 20 us after the supply", "fast mode", "iref_arrival", "1", max, 1),
    ("Recovery to 0.4 mV after IREF arrives 20 us after the supply", "slow mode", "iref_arrival", "0", max, 1),
    ("Settling to 0.1%, CHOP high", "fast mode", "settle_fast_chop", "1", max, 1),
    ("Settling to 0.1%, CHOP high", "slow mode", "settle_slow_chop", "0", max, 1),
    ("Open-loop gain, CHOP high", "fast mode", "gain_chop", "1", min, 1),
    ("Open-loop gain, CHOP high", "slow mode", "gain_chop", "0", min, 1),
    ("Phase margin, CHOP high", "fast mode", "phase_margin_chop", "1", min, 1),
    ("Phase margin, CHOP high", "slow mode", "phase_margin_chop", "0", min, 1),
    ("Settling to 20 uV after a CHOP edge", "fast mode", "t_chop_fast", "1", max, 1),
    ("Settling to 20 uV after a CHOP edge", "slow mode", "t_chop_slow", "0", max, 1),
    ("Error of a pair of conversions at 0.45 V", "fast mode", "pair_error", "1", max, 2),
    ("Error of a pair of conversions at 0.45 V", "slow mode", "pair_error", "0", max, 2),
    ("Supply current added by CHOP toggled at 1 MHz", "fast mode", "datasheet_chop_supply", "1", max, 2),
]

SCHEMATIC_ROWS = [
    ("Output noise, 10 kHz to 1 GHz", "fast mode", "noise", "1", max, 1),
    ("Input offset sigma, 30 samples", "fast mode", "offset", "1", max, 2),
    ("Input offset sigma, 30 samples", "slow mode", "offset", "0", max, 2),
    ("Supply current", "fast mode", "idd_fast", "1", max, 1),
    ("Supply current", "slow mode", "idd_slow", "0", max, 1),
    ("Least vds - vdsat, summing branches and tail", "fast mode", "saturation_margin", "1", min, 1),
    ("Least vds - vdsat, summing branches and tail", "slow mode", "saturation_margin", "0", min, 1),
    ("Model slew rate", "fast mode", "model_slew", "1", min, 1),
    ("Least input-pair source-drain voltage", "through both mode changes", "pair_headroom", None, min, 0),
    ("Residual offset sigma after pairing, 30 samples", "fast mode", "residual_uv", "1", max, 2),
    ("Residual offset sigma after pairing, 30 samples", "slow mode", "residual_uv", "0", max, 2),
    ("Settling to 20 uV after a CHOP edge, 30 samples", "fast mode", "t_chop_fast_samples", "1", max, 1),
    ("Settling to 20 uV after a CHOP edge, 30 samples", "slow mode", "t_chop_slow_samples", "0", max, 1),
]

# Figure printed by the model bench, its heading, and the decimals shown.
MODEL_FIGURES = [("bw_mhz", "Bandwidth (MHz)", 1), ("model_bw_mhz", "Model (MHz)", 1),
                 ("bw_error_pct", "Error (%)", 1), ("gain_db", "Gain (dB)", 1), ("model_gain_db", "Model (dB)", 1),
                 ("noise_uv", "Noise (uV)", 1), ("model_noise_uv", "Model (uV)", 1),
                 ("slew_vus", "Model slew (V/us)", 1)]


def read_values(source):
    """Every figure of a run's values.csv, by row and then by corner and mode."""
    path = source.root / source.folder / "spec" / "values.csv"
    if not path.is_file():
        raise RunFailure(f"no {path}. Made by: {source.command}")
    rows = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise RunFailure(f"{path} has the columns {reader.fieldnames}")
        for line in reader:
            if not record.NUMBER.match(line["value"]):
                raise RunFailure(f"{path}: {line['row']} at {line['where']} is not a number: {line['value']}")
            words = line["where"].replace(",", " ").split()
            corner = words[0] if words and words[0] in CORNERS else None
            mode = re.search(r"\bfast=([01])\b", line["where"])
            key = (corner, mode[1] if mode else None)
            rows.setdefault(line["row"], {}).setdefault(key, []).append(float(line["value"]))
    return rows


def span(values, row, mode, worse):
    """The worst figure of each corner, then min, typical (tt) and max over the corners."""
    if row not in values:
        raise RunFailure(f"the run holds no {row} row")
    figures = {corner: worse(found) for (corner, found_mode), found in values[row].items()
               if found_mode == mode and corner}
    if "tt" not in figures:
        raise RunFailure(f"{row} has no figure at tt" + (f" in {MODES[mode]}" if mode else ""))
    unknown = set(figures) - set(CORNERS)
    if unknown:
        raise RunFailure(f"{row} has figures at corners that are not locked: {sorted(unknown)}")
    return min(figures.values()), figures["tt"], max(figures.values()), len(figures)


def unit_of(source, row):
    path = source.root / source.folder / "spec" / "values.csv"
    with open(path, newline="") as stream:
        for line in csv.DictReader(stream):
            if line["row"] == row:
                return line["unit"]
    raise RunFailure(f"{path} has no {row} row")


def rows_table(source, entries):
    values = read_values(source)
    lines = ["| Parameter | Conditions | Min | Typ | Max | Unit | Corners |", "|---|---|---|---|---|---|---|"]
    for label, conditions, row, mode, worse, decimals in entries:
        least, typical, greatest, count = span(values, row, mode, worse)
        shown = [f"{figure:.{decimals}f}" for figure in (least, typical, greatest)]
        if count == 1:
            shown[0] = shown[2] = ""
        lines.append(f"| {label} | {conditions} | {' | '.join(shown)} | {unit_of(source, row)} | "
                     f"{'tt' if count == 1 else count} |")
    return lines


def area_line(source):
    values = read_values(source)
    if "area" not in values:
        raise RunFailure("the run holds no area row")
    (area,) = [figure for found in values["area"].values() for figure in found]
    return f"Area: {area:.0f} um2, the bounding box of the drawn core."


def model_table(whole):
    lines = ["| Corner | Mode | " + " | ".join(heading for _, heading, _ in MODEL_FIGURES) + " |",
             "|---|---|" + "---|" * len(MODEL_FIGURES)]
    for corner in CORNERS:
        for mode in MODES:
            folder = run_folder(whole, "model", corner, mode)
            text = (folder / "command.log").read_text(errors="replace")
            shown = []
            for name, _, decimals in MODEL_FIGURES:
                (figure,) = record.printed_values(text, name) or [None]
                if figure is None:
                    raise RunFailure(f"the model run at {corner} in {MODES[mode]} printed no {name}")
                shown.append(f"{figure:.{decimals}f}")
            lines.append(f"| {corner} | {MODES[mode].split()[0]} | " + " | ".join(shown) + " |")
    return lines


def write_tables(whole, schematic):
    text = DATASHEET.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise RunFailure(f"{DATASHEET.relative_to(ROOT)} must hold the two table markers once each")
    tables = ([f"From the extracted netlist, {whole.command}:", ""] + rows_table(whole, EXTRACTED_ROWS)
              + ["", area_line(whole), "",
                 f"From the schematic with its estimated wire loads, {schematic.command}:", ""]
              + rows_table(schematic, SCHEMATIC_ROWS)
              + ["", f"The model against the transistors on the extracted netlist at 0.45 V, {whole.command}:", ""]
              + model_table(whole))
    before, rest = text.split(BEGIN)
    _, after = rest.split(END)
    DATASHEET.write_text(before + BEGIN + "\n" + "\n".join(tables) + "\n" + END + after)
    print(f"wrote the tables of {DATASHEET.relative_to(ROOT)}")


def main():
    runs = Path(sys.argv[1]).resolve() if len(sys.argv) > 1 else ROOT
    try:
        whole, schematic = run_sources(runs)
        settle_plot(whole)
        loop_plot(whole)
        noise_plot(whole)
        psrr_plot(whole)
        chop_plot(whole)
        timing_plot()
        write_tables(whole, schematic)
        # Last, because its runs come from make mismatch in this checkout and are often older than the rest.
        offset_plot()
    except RunFailure as failure:
        print(f"datasheet: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
