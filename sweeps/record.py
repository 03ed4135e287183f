#!/usr/bin/env python3
import argparse
import fcntl
import json
import math
import re
import shlex
import statistics
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "sweeps/crossings.toml"
EXTRACTED_CONFIG = "sweeps/crossings_extracted.toml"
CORNERS = "sweeps/corners.toml"
DOCUMENT = ROOT / "doc" / "corners.md"
BUILD = "build/sweeps"

CROSSINGS = ["ss_3v6_cold", "ff_3v0_hot", "tt_3v0_hot", "ss_bcs_cold", "ss_bcs_hot", "ff_wcs_cold", "ff_wcs_hot"]
MODES = ["1", "0"]
CROSSING_BENCHES = ["settle", "loop", "openloop"]
OFFSET_SAMPLES = 200
SETTLE_SAMPLES = 30

SETTLE_LIMIT_NS = {"1": 40, "0": 400}
PHASE_MARGIN_MIN = 55
GAIN_MIN = 60
SIGMA_MAX_MV = 4

SUMMARY = re.compile(r"^(?P<bench>\w+) (?P<corner>\S+) fast=(?P<fast>[0-9.]+)(?P<mismatch> mismatch)?: (?P<rest>.*)$")
FIGURE_PAIR = re.compile(r"^[A-Za-z_]\w*=[-+0-9.eE]+(\.\.[-+0-9.eE]+)?(\(sigma [-+0-9.eE]+\))?$")
RUN_FOLDER = re.compile(r"^Not a sign-off\..*runs in (\S+)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
SPICE_FAILURE = re.compile(r"^\s*(error|fatal)\b|failed!|simulation\(s\) aborted|timestep too small|no such vector", re.I)


class RunFailure(Exception):
    pass


# FIGURES
def worst_settling(values):
    if len(values) != 2:
        raise RunFailure(f"{len(values)} settling times, not one for each edge")
    return max(values)


def least(values, count):
    if len(values) != count:
        raise RunFailure(f"{len(values)} values instead of {count}")
    return min(values)


def spread(values):
    """Mean, sample sigma and the value farthest from zero."""
    if len(values) < 2:
        raise RunFailure(f"{len(values)} samples, too few for a sigma")
    return statistics.fmean(values), statistics.stdev(values), max(values, key=abs)


# READING SIGNOFF OUTPUT
def printed_values(log_text, name):
    """Every value that an ngspice log prints as 'name = number', in order."""
    values = []
    for line in log_text.splitlines():
        words = line.split("=", 1)
        if len(words) != 2 or words[0].strip() != name:
            continue
        text = words[1].split()[0] if words[1].split() else ""
        if not NUMBER.match(text):
            raise RunFailure(f"unreadable {name} line: {line.strip()}")
        values.append(float(text))
    return values


def read_summary(output):
    """The verdict of every run in the printed output of signoff sim, and its run folder."""
    lines = output.splitlines()
    folder = None
    for line in lines:
        found = RUN_FOLDER.match(line)
        if found:
            folder = found.group(1)
    if folder is None:
        last = next((line.strip() for line in reversed(lines) if line.strip()), "no output")
        raise RunFailure(f"signoff sim gave no run folder ({last})")

    verdicts = {}
    for line in lines:
        found = SUMMARY.match(line)
        if not found:
            continue
        key = (found["bench"], found["corner"], mode_name(found["fast"]))
        rest = found["rest"].strip()
        pairs = rest.split(", ")
        if all(FIGURE_PAIR.match(pair) for pair in pairs):
            verdicts[key] = None
        else:
            verdicts[key] = rest
    return Path(folder), verdicts


def mode_name(fast):
    value = float(fast)
    if value not in (0.0, 1.0):
        raise RunFailure(f"unexpected mode fast={fast}")
    return str(int(value))


def run_log(folder, bench, corner, mode, sample=None):
    name = f"{corner}_fast_{mode}.0" + (f"_sample_{sample}" if sample else "")
    path = folder / bench / name / "run.log"
    if not path.is_file():
        raise RunFailure(f"no log at {path.relative_to(ROOT) if path.is_absolute() else path}")
    text = path.read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if SPICE_FAILURE.search(line)]
    if errors:
        raise RunFailure(errors[0])
    return text


def checked(verdicts, bench, corner, mode):
    key = (bench, corner, mode)
    if key not in verdicts:
        raise RunFailure("signoff sim printed no result for this run")
    if verdicts[key] is not None:
        raise RunFailure(verdicts[key])


# RUNNING
def sim_command(bench, corners, out, modes=MODES, samples=None, config=CONFIG):
    words = ["signoff", "sim", config, bench, "--corner", ",".join(corners), "--at", "fast=" + ",".join(modes),
             "-j", "2", "--out", out]
    if samples:
        words += ["--samples", str(samples)]
    return words


def circuit_state():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    changes = subprocess.run(["git", "diff", "--stat", "--", "circuits", "benches", "layout", "signoff/project.toml"],
                             cwd=ROOT, capture_output=True, text=True)
    if commit.returncode != 0 or changes.returncode != 0:
        raise SystemExit("git could not describe the checkout")
    return {"commit": commit.stdout.strip(), "changes": changes.stdout.rstrip(),
            "time": time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())}


def run_part(part, jobs, given):
    """Run, or find the saved output of, each signoff sim of a part. Returns the state and the outputs."""
    folder = ROOT / BUILD / part
    state_file = folder / "state.json"
    if given:
        state = json.loads(state_file.read_text()) if state_file.is_file() else None
    else:
        folder.mkdir(parents=True, exist_ok=True)
        state = circuit_state()
        state["seconds"] = {}

    outputs = {}
    for name, words in jobs:
        saved = folder / f"{name}.out"
        if not given:
            print("$ " + shlex.join(words), flush=True)
            start = time.monotonic()
            try:
                done = subprocess.run(words, cwd=ROOT, capture_output=True, text=True)
                text = done.stdout + done.stderr
            except OSError as error:
                text = f"signoff sim could not start: {error}\n"
            state["seconds"][name] = round(time.monotonic() - start)
            saved.write_text(text)
            print(text, end="", flush=True)
        outputs[name] = saved.read_text() if saved.is_file() else ""

    if not given:
        state_file.write_text(json.dumps(state, indent=1) + "\n")
    return state, outputs


# TABLE ROWS
def crossing_rows(bench, output):
    """Rows of corner, mode, figures and a failure reason (None when the run gave its figures)."""
    rows = []
    try:
        folder, verdicts = read_summary(output)
        folder = folder if folder.is_absolute() else ROOT / folder
    except RunFailure as failure:
        return [(corner, mode, None, str(failure)) for corner in CROSSINGS for mode in MODES]

    for corner in CROSSINGS:
        for mode in MODES:
            try:
                checked(verdicts, bench, corner, mode)
                text = run_log(folder, bench, corner, mode)
                if bench == "settle":
                    figures = [worst_settling(printed_values(text, "t_settle_ns"))]
                elif bench == "loop":
                    figures = [least(printed_values(text, "pm_deg"), 2), least(printed_values(text, "ugf_mhz"), 2)]
                else:
                    figures = [least(printed_values(text, "gain_db"), 9)]
                rows.append((corner, mode, figures, None))
            except RunFailure as failure:
                rows.append((corner, mode, None, str(failure)))
    return rows


def sample_rows(bench, output, samples, modes):
    """One row a mode over every sample. A failed sample fails its whole row."""
    try:
        folder, verdicts = read_summary(output)
        folder = folder if folder.is_absolute() else ROOT / folder
    except RunFailure as failure:
        return [(mode, None, str(failure)) for mode in modes]

    rows = []
    for mode in modes:
        try:
            checked(verdicts, bench, "tt", mode)
            values, failed = [], []
            for sample in range(1, samples + 1):
                try:
                    text = run_log(folder, bench, "tt", mode, sample)
                    if bench == "offset":
                        values.append(least(printed_values(text, "vos_mv"), 1))
                    else:
                        values.append(worst_settling(printed_values(text, "t_settle_ns")))
                except RunFailure as failure:
                    failed.append(f"sample {sample}: {failure}")
            if failed:
                raise RunFailure(f"{len(failed)} of {samples} samples failed, first {failed[0]}")
            rows.append((mode, values, None))
        except RunFailure as failure:
            rows.append((mode, None, str(failure)))
    return rows


# DOCUMENT
def cell(text):
    text = str(text).replace("|", "/").replace("\n", " ")
    return text if len(text) <= 110 else text[:107] + "..."


def verdict(ok):
    return "pass" if ok else "fail"


def mode_label(mode):
    return "fast" if mode == "1" else "slow"


def state_lines(state, part):
    if state is None:
        return [f"The saved output in {BUILD}/{part} carries no record of the checkout it ran on."]
    lines = [f"Run at {state['time']} on commit {state['commit']}"]
    if state["changes"]:
        lines[0] += ", with these uncommitted changes:"
        lines += ["", "```", state["changes"], "```"]
    else:
        lines[0] += " with no uncommitted change in circuits/, benches/ or layout/."
    seconds = state.get("seconds", {})
    if seconds:
        lines += ["", "Wall time: " + ", ".join(f"{name} {value} s" for name, value in seconds.items()) + "."]
    return lines


def command_block(words):
    return ["```", shlex.join(words), "```"]


def corner_table():
    config = tomllib.loads((ROOT / CORNERS).read_text())
    corners = {corner["name"]: corner for corner in config["corner"]}
    lines = ["| Corner | Devices | VDD (V) | Temp (C) | Passives |", "|---|---|---|---|---|"]
    for name in CROSSINGS:
        corner = corners[name]
        passives = corner.get("res", "typical")
        lines.append(f"| {name} | {corner['process']} | {corner['vdd']} | {corner['temp']} | {passives} |")
    return lines


def crossings_section(state, jobs, outputs, design):
    """The crossings of one design, schematic or extracted, whose jobs and outputs are keyed by bench."""
    settle_rows = crossing_rows("settle", outputs["settle"])
    loop_rows = crossing_rows("loop", outputs["loop"])
    gain_rows = crossing_rows("openloop", outputs["openloop"])

    if design == "schematic":
        lines = ["## Crossings", "",
                 "These corners pair the ends of the supply and temperature ranges in the ways the locked corners "
                 "do not, and set the passives against the transistors. Where only supply or temperature is "
                 "crossed, the passives follow the transistors as they do in the locked corners. The runs here are "
                 "of the schematic.", ""]
        lines += corner_table()
    else:
        lines = ["## Crossings on the extracted core", "",
                 f"The same corners and benches on the netlist extracted from the layout ({EXTRACTED_CONFIG}), "
                 "run in the same make crossings as the schematic's."]
    lines += [""] + state_lines(state, "crossings")
    lines += [""] + crossings_summary(settle_rows, loop_rows, gain_rows)

    lines += ["", "### Settling", "",
              "Worst of the rising and falling edge of the 0.25 to 0.65 V step, settled to 0.1% into 2 pF.", ""]
    lines += command_block(jobs["settle"])
    lines += ["", "| Corner | Mode | Settling (ns) | Limit (ns) | Result |", "|---|---|---|---|---|"]
    for corner, mode, figures, failure in settle_rows:
        limit = SETTLE_LIMIT_NS[mode]
        if failure:
            lines.append(f"| {corner} | {mode_label(mode)} | failed | {limit} | run failed: {cell(failure)} |")
        else:
            lines.append(f"| {corner} | {mode_label(mode)} | {figures[0]:.1f} | {limit} | {verdict(figures[0] <= limit)} |")

    lines += ["", "### Phase margin", "",
              "Loop gain by injection at INN, least of the two input levels (0.25 and 0.65 V).", ""]
    lines += command_block(jobs["loop"])
    lines += ["", "| Corner | Mode | Phase margin (deg) | Unity-gain frequency (MHz) | Limit (deg) | Result |",
              "|---|---|---|---|---|---|"]
    for corner, mode, figures, failure in loop_rows:
        if failure:
            lines.append(f"| {corner} | {mode_label(mode)} | failed | failed | {PHASE_MARGIN_MIN} | run failed: {cell(failure)} |")
        else:
            margin, unity = figures
            lines.append(f"| {corner} | {mode_label(mode)} | {margin:.1f} | {unity:.1f} | {PHASE_MARGIN_MIN} | "
                         f"{verdict(margin >= PHASE_MARGIN_MIN)} |")

    lines += ["", "### Open-loop gain", "",
              "Least gain over the DC servo grid of three input levels (0.25, 0.45 and 0.65 V) and three output "
              "levels (0.2 V, VDD/2 and VDD - 0.3 V).", ""]
    lines += command_block(jobs["openloop"])
    lines += ["", "| Corner | Mode | Gain (dB) | Limit (dB) | Result |", "|---|---|---|---|---|"]
    for corner, mode, figures, failure in gain_rows:
        if failure:
            lines.append(f"| {corner} | {mode_label(mode)} | failed | {GAIN_MIN} | run failed: {cell(failure)} |")
        else:
            lines.append(f"| {corner} | {mode_label(mode)} | {figures[0]:.1f} | {GAIN_MIN} | {verdict(figures[0] >= GAIN_MIN)} |")

    failed = sum(1 for row in settle_rows + loop_rows + gain_rows if row[3])
    return lines, failed


def tightest(rows, margin):
    """The row of least margin among those that gave figures, or None."""
    good = [row for row in rows if row[3] is None]
    return min(good, key=margin) if good else None


def crossings_summary(settle_rows, loop_rows, gain_rows):
    rows = settle_rows + loop_rows + gain_rows
    failed = sum(1 for row in rows if row[3])
    missed = sum(1 for row in settle_rows if row[3] is None and row[2][0] > SETTLE_LIMIT_NS[row[1]])
    missed += sum(1 for row in loop_rows if row[3] is None and row[2][0] < PHASE_MARGIN_MIN)
    missed += sum(1 for row in gain_rows if row[3] is None and row[2][0] < GAIN_MIN)
    if failed or missed:
        lines = [f"Of {len(rows)} runs, {failed} failed and {missed} miss their limit (marked fail below)."]
    else:
        lines = [f"All {len(rows)} runs gave their figures, and every figure meets its limit."]

    picks = [("Settling", tightest(settle_rows, lambda row: SETTLE_LIMIT_NS[row[1]] / row[2][0]), "ns"),
             ("Phase margin", tightest(loop_rows, lambda row: row[2][0]), "deg"),
             ("Open-loop gain", tightest(gain_rows, lambda row: row[2][0]), "dB")]
    picks = [(name, row, unit) for name, row, unit in picks if row]
    if picks:
        lines += ["", "The least margins are:", ""]
        lines += [f"- {name}: {row[2][0]:.1f} {unit} at {row[0]} in {mode_label(row[1])} mode" for name, row, unit in picks]
    return lines


def mismatch_section(state, jobs, outputs):
    offset_rows = sample_rows("offset", outputs["offset"], OFFSET_SAMPLES, MODES)
    settle_rows = sample_rows("settle", outputs["settle"], SETTLE_SAMPLES, ["1"])

    lines = ["## Mismatch at tt", "",
             "The runs are at tt (3.3 V, 27 C). Sample n draws the kit's mismatch with seed n, so the first 30 "
             "are those of the offset row in CI. A sample that fails fails its whole row.", ""]
    lines += state_lines(state, "mismatch")

    lines += ["", "### Offset", "",
              f"Input offset at 0.45 V over {OFFSET_SAMPLES} samples a mode. The worst is the sample farthest from zero.", ""]
    lines += command_block(jobs["offset"])
    lines += ["", "| Mode | Samples | Mean (mV) | Sigma (mV) | Worst (mV) | Sigma limit (mV) | Result |",
              "|---|---|---|---|---|---|---|"]
    for mode, values, failure in offset_rows:
        if failure:
            lines.append(f"| {mode_label(mode)} | {OFFSET_SAMPLES} | failed | failed | failed | {SIGMA_MAX_MV} | "
                         f"run failed: {cell(failure)} |")
        else:
            mean, sigma, worst = spread(values)
            lines.append(f"| {mode_label(mode)} | {len(values)} | {mean:.2f} | {sigma:.2f} | {worst:.2f} | "
                         f"{SIGMA_MAX_MV} | {verdict(sigma <= SIGMA_MAX_MV)} |")

    lines += ["", "### Fast settling", "",
              f"Worst settling time over {SETTLE_SAMPLES} samples, each the worse of its two edges.", ""]
    lines += command_block(jobs["settle"])
    lines += ["", "| Mode | Samples | Worst settling (ns) | Limit (ns) | Result |", "|---|---|---|---|---|"]
    for mode, values, failure in settle_rows:
        if failure:
            lines.append(f"| fast | {SETTLE_SAMPLES} | failed | 40 | run failed: {cell(failure)} |")
        else:
            worst = max(values)
            lines.append(f"| fast | {len(values)} | {worst:.1f} | 40 | {verdict(worst <= SETTLE_LIMIT_NS['1'])} |")

    failed = sum(1 for row in offset_rows + settle_rows if row[2])
    return lines, failed


def wire_loads():
    lines = ["| File | Wire loads | Total (fF) |", "|---|---|---|"]
    for path in sorted((ROOT / "circuits").glob("*.spice")):
        loads = re.findall(r"^\s*x\S+\s+\S+\s+\S+\s+cparasitic\s+c=([0-9.]+)f", path.read_text(), re.M | re.I)
        if loads:
            lines.append(f"| circuits/{path.name} | {len(loads)} | {sum(float(load) for load in loads):g} |")
    return lines


def head_lines():
    return ["# Frelto beyond the locked corners", "",
            "We run the buffer's short benches outside the five locked corners, at the crossings of supply, "
            "temperature and passives that the specification's ranges allow, and with mismatch samples at tt. "
            "None of this is signed off and CI does not run it. `make crossings` and `make mismatch` rewrite "
            "their own sections of this page.", "",
            "## Design under test", "",
            "The design is the schematic of the whole buffer (circuits/frelto.spice and the blocks it includes) "
            "with its estimated wire loads, simulated by the benches and spice options of the sign-off "
            f"configuration through {CONFIG}, and for the crossings also the netlist extracted from the layout, "
            f"through {EXTRACTED_CONFIG}. Each section gives the commit and the uncommitted changes it ran on.", ""] + wire_loads()


def sections(text):
    """The level-two sections of a document by heading, leaving out the design section that is always rewritten."""
    found, name = {}, None
    for line in text.splitlines():
        if line.startswith("## "):
            name = line[3:].strip()
            found[name] = []
        if name:
            found[name].append(line)
    found.pop("Design under test", None)
    return {name: "\n".join(body).rstrip() for name, body in found.items()}


def write_document(heading, body):
    lock = ROOT / BUILD / "corners.lock"
    lock.parent.mkdir(parents=True, exist_ok=True)
    with open(lock, "w") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        old = sections(DOCUMENT.read_text()) if DOCUMENT.is_file() else {}
        old[heading] = "\n".join(body).rstrip()
        order = ["Crossings", "Crossings on the extracted core", "Mismatch at tt"]
        parts = ["\n".join(head_lines())]
        parts += [old[name] for name in order if name in old]
        parts += [old[name] for name in old if name not in order]
        DOCUMENT.write_text("\n\n".join(parts) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("part", choices=["crossings", "mismatch"])
    parser.add_argument("--given", action="store_true", help=f"read the saved output in {BUILD}/PART, run nothing")
    arguments = parser.parse_args()

    out = f"{BUILD}/{arguments.part}"
    if arguments.part == "crossings":
        jobs = {bench: sim_command(bench, CROSSINGS, f"{out}/{bench}") for bench in CROSSING_BENCHES}
        jobs |= {f"{bench}_extracted": sim_command(bench, CROSSINGS, f"{out}/{bench}_extracted",
                                                   config=EXTRACTED_CONFIG) for bench in CROSSING_BENCHES}
    else:
        jobs = {"offset": sim_command("offset", ["tt"], f"{out}/offset", samples=OFFSET_SAMPLES),
                "settle": sim_command("settle", ["tt"], f"{out}/settle", ["1"], SETTLE_SAMPLES)}

    state, outputs = run_part(arguments.part, list(jobs.items()), arguments.given)
    if arguments.part == "crossings":
        lines, failed = crossings_section(state, jobs, outputs, "schematic")
        write_document("Crossings", lines)
        extracted = {bench: f"{bench}_extracted" for bench in CROSSING_BENCHES}
        lines, failed_extracted = crossings_section(state, {bench: jobs[name] for bench, name in extracted.items()},
                                                    {bench: outputs[name] for bench, name in extracted.items()},
                                                    "extracted")
        write_document("Crossings on the extracted core", lines)
        failed += failed_extracted
    else:
        lines, failed = mismatch_section(state, jobs, outputs)
        write_document("Mismatch at tt", lines)
    print(f"wrote {DOCUMENT.relative_to(ROOT)}, {failed} failed rows")

    # A failed run is recorded and still fails the target. A figure over its limit is only recorded.
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
