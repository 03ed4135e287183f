#!/usr/bin/env python3
import argparse
import fcntl
import json
import re
import shlex
import subprocess
import sys
import time
import tomllib
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DOCUMENT = ROOT / "doc" / "corners.md"
BUILD = "build/sweeps"
CORNERS = "sweeps/corners.toml"
CONFIGS = {"schematic": "sweeps/crossings.toml", "extracted": "sweeps/crossings_extracted.toml"}
WATCHED = ["circuits", "benches", "layout", "sweeps", "signoff/project.toml", "signoff/frelto.limits.toml"]

CROSSINGS = ["ss_3v6_cold", "ff_3v0_hot", "tt_3v0_hot", "tt_3v6_hot", "ss_bcs_cold", "ss_bcs_hot", "ff_wcs_cold",
             "ff_wcs_hot"]
MODES = ["1", "0"]
CROSSING_BENCHES = ["settle", "loop", "openloop"]
OFFSET_SAMPLES = 200
SETTLE_SAMPLES = 30

# Figures that the tables quote as signoff printed them, beside the rows
ALSO_PRINTED = {"loop": ["ugf_mhz"]}
OVER_SAMPLES = {"offset": ["vos_mv"], "settle": ["t_settle_ns"]}

RUN_FOLDER = re.compile(r"^Not a sign-off\. (?P<netlist>.+); runs in (?P<folder>\S+)$")
SUMMARY = re.compile(r"^(?P<bench>\w+) (?P<where>[^:]+?)(?P<mismatch> mismatch)?: (?P<text>.*)$")
ROW_LINE = re.compile(r"^row (?P<name>[\w.+-]+), (?P<verdict>not measured|measured|met|missed)"
                      r"(?P<netlist> on the schematic)?: (?P<text>.*)$")
ROW_FIGURE = re.compile(r"^(?P<value>[^ (]+)(?: (?P<unit>[^()]+?))? "
                        r"\((?P<limit>at least [^,)]+(?:, at most [^,)]+)?|at most [^,)]+|no limit)\) "
                        r"at (?P<where>[^;]+)(?:; (?P<spread>\d+ values from \S+ to \S+(?:, \d+ outside)?))?$")
WHERE = re.compile(r"^(?P<corner>[\w.+-]+)(?P<conditions>(?: \w+=[^ ,]+)*)"
                   r"(?: sample (?P<sample>\d+)|, (?P<statistic>[\w/]+) of (?P<samples>\d+) samples)?$")
FIGURE_PAIR = re.compile(r"^(?P<name>\w+)=(none|[-+0-9.eE]+(\.\.[-+0-9.eE]+)?(\(sigma [-+0-9.eE]+\))?)$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
SPICE_FAILURE = re.compile(r"^\s*(error|fatal)\b|failed!|simulation\(s\) aborted|timestep too small|no such vector", re.I)


class RunFailure(Exception):
    pass


# RUNS
@dataclass(frozen=True)
class Run:
    part: str
    design: str
    bench: str
    corner: str
    mode: str
    samples: int = 0

    @property
    def config(self):
        return CONFIGS[self.design]

    @property
    def key(self):
        design = f"{self.design}/" if self.part == "crossings" else ""
        return f"{design}{self.bench}/{self.corner}_fast_{self.mode}"

    @property
    def out(self):
        return f"{BUILD}/{self.part}/{self.key}"

    @property
    def where(self):
        """The run's conditions as signoff prints them, for a mode given by --at."""
        return f"{self.corner} fast={self.mode}.0"

    def command(self):
        words = ["signoff", "sim", self.config, self.bench, "--corner", self.corner, "--at", f"fast={self.mode}",
                 "-j", "2" if self.samples else "1", "--out", self.out]
        return words + (["--samples", str(self.samples)] if self.samples else [])

    def log_folders(self, kind):
        plain = self.where.replace(" ", "_").replace("=", "_")
        if kind == "samples":
            return [f"{plain}_sample_{sample}" for sample in range(1, self.samples + 1)]
        return [plain]


def crossing_runs():
    return [Run("crossings", design, bench, corner, mode) for design in CONFIGS for bench in CROSSING_BENCHES
            for corner in CROSSINGS for mode in MODES]


def mismatch_runs():
    return ([Run("mismatch", "schematic", "offset", "tt", mode, OFFSET_SAMPLES) for mode in MODES]
            + [Run("mismatch", "schematic", "settle", "tt", "1", SETTLE_SAMPLES)])


# CONFIGURATION
def configuration(path, base=ROOT):
    """The rows and corners of a configuration and of the files it includes, in the order signoff reads them."""
    data = tomllib.loads((base / path).read_text())
    included = data.get("include", [])
    corners, rows = [], []
    for name in [included] if isinstance(included, str) else included:
        inner_corners, inner_rows = configuration(name, base)
        corners += inner_corners
        rows += inner_rows
    return corners + data.get("corner", []), rows + data.get("spec", [])


def read_rows(path, base=ROOT):
    """The rows of a configuration by name, and its typical corner."""
    corners, rows = configuration(path, base)
    typical = next((corner["name"] for corner in corners if corner.get("process") == "tt"
                    and all(corner.get(part, "typ") == "typ" for part in ("res", "cap", "hbt"))), None)
    return {row["name"]: row for row in rows}, typical


def bench_of(row):
    return row.get("figure", "").rpartition(".")[0]


def outside(row, corner, conditions, typical):
    """Why a run lies outside a row's own corners and conditions, or an empty string."""
    # A sampled row with no corners of its own runs at the typical corner only.
    corners = row.get("corners") or ([typical] if row.get("samples") else [])
    if corners and corner not in corners:
        return f"its own corners are {' and '.join(corners)} only"
    own = row.get("at", {})
    for name, value in conditions.items():
        if name not in own:
            return f"it sets no {name}"
        wanted = own[name] if isinstance(own[name], list) else [own[name]]
        if float(value) not in [float(one) for one in wanted]:
            return f"it holds at {name} = {' and '.join(f'{one:g}' for one in wanted)} only"
    return ""


# READING SIGNOFF OUTPUT
@dataclass
class Record:
    run: Run
    rows: list = field(default_factory=list)
    left_out: list = field(default_factory=list)
    printed: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)
    netlist: str = ""


def printed_figures(text):
    """The figures of a summary line by name, or None where the line gives a fault in their place."""
    text = re.sub(r" and \d+ more$", "", text)
    pairs = [FIGURE_PAIR.match(pair) for pair in text.split(", ")]
    if not all(pairs):
        return None
    return {pair["name"]: pair[0] for pair in pairs}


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


def shown(path, base):
    try:
        return str(path.relative_to(base))
    except ValueError:
        return str(path)


def log_failure(path, base):
    if not path.is_file():
        return f"no run log at {shown(path, base)}"
    errors = [line.strip() for line in path.read_text(errors="replace").splitlines() if SPICE_FAILURE.search(line)]
    return f"{shown(path, base)}: {errors[0]}" if errors else ""


def read_run(run, output, rows, typical, base=ROOT):
    """What signoff sim printed for one run: the rows at their own conditions, those left out, and failures."""
    record = Record(run)
    lines = [line.rstrip() for line in output.splitlines() if line.strip()]
    if not lines:
        record.failures.append("signoff sim printed nothing")
        return record
    ends = [found for found in map(RUN_FOLDER.match, lines) if found]
    if not ends:
        record.failures.append(f"signoff sim printed no run folder, and its last line was: {lines[-1].strip()}")
        return record
    record.netlist = ends[-1]["netlist"]
    folder = base / ends[-1]["folder"]
    record.failures += [line.strip() for line in lines if line.startswith("SIGNOFF")]

    # FIGURES
    seen = set()
    for line in lines:
        found = SUMMARY.match(line)
        if line.startswith("row ") or not found or found["bench"] != run.bench:
            continue
        if found["where"] != run.where:
            record.failures.append(f"figures printed at {found['where']}, not at {run.where}")
            continue
        kind = "samples" if found["mismatch"] else "nominal"
        seen.add(kind)
        figures = printed_figures(found["text"])
        if figures is None:
            record.failures.append(f"{run.bench} at {run.where}{' over the samples' * bool(found['mismatch'])}: "
                                   f"{found['text']}")
        else:
            record.printed[kind] = figures
    wanted = "samples" if run.samples else "nominal"
    if wanted not in seen:
        record.failures.append(f"signoff sim printed no figures of {run.bench} at {run.where}"
                               + f" over {run.samples} samples" * bool(run.samples))

    # RUN LOGS
    if not folder.is_dir():
        record.failures.append(f"the run folder {shown(folder, base)} is missing")
    else:
        for kind in record.printed:
            failures = [log_failure(folder / run.bench / name / "run.log", base) for name in run.log_folders(kind)]
            failures = [failure for failure in failures if failure]
            if failures:
                record.failures.append(f"{len(failures)} of {len(run.log_folders(kind))} runs failed, first {failures[0]}")

    # ROWS
    named = set()
    for line in lines:
        if not line.startswith("row "):
            continue
        found = ROW_LINE.match(line)
        if not found:
            record.failures.append(f"unreadable row line: {line}")
            continue
        name = found["name"]
        named.add(name)
        if name not in rows:
            record.failures.append(f"row {name} is not in {run.config} or the files it includes")
            continue
        reason = outside(rows[name], run.corner, {"fast": run.mode}, typical)
        if reason:
            record.left_out.append((name, reason))
            continue
        if found["verdict"] == "not measured":
            record.failures.append(f"row {name}, not measured: {found['text']}")
            continue
        figure = ROW_FIGURE.match(found["text"])
        where = WHERE.match(figure["where"]) if figure else None
        if not where:
            record.failures.append(f"unreadable row line: {line}")
            continue
        conditions = dict(word.split("=", 1) for word in where["conditions"].split())
        if where["corner"] != run.corner or conditions.keys() != {"fast"} or float(conditions["fast"]) != float(run.mode):
            record.failures.append(f"row {name} printed at {figure['where']}, not at {run.where}")
            continue
        if where["samples"] and int(where["samples"]) != run.samples:
            record.failures.append(f"row {name} printed over {where['samples']} samples, not over {run.samples}")
            continue
        values = [f"{where['statistic']} of {where['samples']} samples" if where["statistic"] else "",
                  f"sample {where['sample']}" if where["sample"] else "", figure["spread"] or ""]
        record.rows.append({"name": name, "verdict": found["verdict"] + (found["netlist"] or ""),
                            "figure": f"{figure['value']} {figure['unit'] or ''}".strip(), "limit": figure["limit"],
                            "values": "; ".join(word for word in values if word)})

    for name, row in rows.items():
        if bench_of(row) == run.bench and name not in named and not outside(row, run.corner, {"fast": run.mode}, typical):
            record.failures.append(f"signoff sim printed no line for row {name}")
    return record


# RUNNING
def circuit_state():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    changes = subprocess.run(["git", "diff", "--stat", "--", *WATCHED], cwd=ROOT, capture_output=True, text=True)
    if commit.returncode != 0 or changes.returncode != 0:
        raise SystemExit("git could not describe the checkout")
    return {"commit": commit.stdout.strip(), "changes": changes.stdout.rstrip(),
            "time": time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime()), "seconds": {}, "exit": {}}


def simulate(run):
    """One signoff sim, its output saved beside its run folder. Returns the output, exit code and seconds."""
    saved = ROOT / f"{run.out}.out"
    saved.parent.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    try:
        done = subprocess.run(run.command(), cwd=ROOT, capture_output=True, text=True)
        text, code = done.stdout + done.stderr, done.returncode
    except OSError as error:
        text, code = f"signoff sim could not start: {error}\n", None
    saved.write_text(text)
    return text, code, round(time.monotonic() - start)


def run_part(part, runs, given):
    """Run, or find the saved output of, each signoff sim of a part. Returns the state and the outputs by run."""
    folder = ROOT / BUILD / part
    state_file = folder / "state.json"
    if given:
        state = json.loads(state_file.read_text()) if state_file.is_file() else None
        outputs = {}
        for run in runs:
            saved = ROOT / f"{run.out}.out"
            outputs[run] = saved.read_text() if saved.is_file() else ""
        return state, outputs

    folder.mkdir(parents=True, exist_ok=True)
    state = circuit_state()
    outputs = {}

    # Single runs go two at a time with one core each. Sampled runs take both cores themselves, one run at a time.
    workers = 1 if any(run.samples for run in runs) else 2
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for run, (text, code, seconds) in zip(runs, pool.map(simulate, runs)):
            print("$ " + shlex.join(run.command()) + "\n" + text, end="", flush=True)
            outputs[run] = text
            state["exit"][run.key] = code
            state["seconds"][run.key] = seconds

    state_file.write_text(json.dumps(state, indent=1) + "\n")
    return state, outputs


def read_part(runs, outputs, state, base=ROOT):
    records = []
    rows = {design: read_rows(CONFIGS[design]) for design in {run.design for run in runs}}
    for run in runs:
        record = read_run(run, outputs.get(run, ""), *rows[run.design], base)
        # signoff sim also exits 1 for a row missed outside its own conditions, so only its error exit fails here.
        code = (state or {}).get("exit", {}).get(run.key)
        if code not in (None, 0, 1):
            record.failures.append(f"signoff sim exited with {code}")
        records.append(record)
    return records


# DOCUMENT
def cell(text):
    return str(text).replace("|", "/").replace("\n", " ")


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
        watched = [name if "." in name else f"{name}/" for name in WATCHED]
        lines[0] += f" with no uncommitted change in {', '.join(watched[:-1])} or {watched[-1]}."
    return lines


def run_time(state, records):
    seconds = (state or {}).get("seconds", {})
    total = Counter()
    for record in records:
        if record.run.key in seconds:
            total[record.run.bench] += seconds[record.run.key]
    if not total:
        return ""
    return f"Time in signoff sim, summed over the runs of each bench: {', '.join(f'{bench} {value} s' for bench, value in total.items())}."


def ordered(records):
    return sorted(records, key=lambda record: (CROSSINGS.index(record.run.corner) if record.run.corner in CROSSINGS
                                               else -1, MODES.index(record.run.mode)))


def command_block(records):
    return ["```"] + [shlex.join(record.run.command()) for record in ordered(records)] + ["```"]


def table(records):
    also = ALSO_PRINTED.get(records[0].run.bench, []) if records else []
    lines = ["| Corner | Mode | Row | Verdict | Figure | Limit | Values |" + " Also printed |" * bool(also),
             "|---|---|---|---|---|---|---|" + "---|" * bool(also)]
    for record in ordered(records):
        run = record.run
        quoted = ", ".join(record.printed.get("nominal", {}).get(name, f"{name} not printed") for name in also)
        for row in record.rows:
            lines.append(f"| {run.corner} | {mode_label(run.mode)} | {row['name']} | {row['verdict']} | "
                         f"{row['figure']} | {row['limit']} | {row['values']} |" + f" {quoted} |" * bool(also))
        for failure in record.failures:
            lines.append(f"| {run.corner} | {mode_label(run.mode)} | | failed: {cell(failure)} | | | |" + " |" * bool(also))
    return lines


def places(points, every):
    """Runs named by mode, as 'in fast mode at every corner' where they are all those of that mode."""
    words = []
    for mode in MODES:
        corners = [corner for corner, found in points if found == mode]
        if not corners:
            continue
        if sorted(corners) == sorted(corner for corner, found in every if found == mode) and len(corners) > 1:
            words.append(f"in {mode_label(mode)} mode at every corner")
        else:
            words.append(f"in {mode_label(mode)} mode at {', '.join(corners)}")
    return " and ".join(words)


def left_out_lines(records):
    groups = {}
    for record in ordered(records):
        for name, reason in record.left_out:
            groups.setdefault((name, reason), []).append((record.run.corner, record.run.mode))
    if not groups:
        return []
    every = [(record.run.corner, record.run.mode) for record in records]
    lines = ["signoff sim also printed these rows outside their own conditions, and they are left out:", ""]
    return lines + [f"- {name}, {places(points, every)}: {reason}." for (name, reason), points in groups.items()]


def tally(records):
    failed = sum(1 for record in records if record.failures)
    if failed:
        lines = [f"Of the {len(records)} runs, {failed} failed (marked failed in the tables)."]
    else:
        lines = [f"All {len(records)} runs gave their figures."]
    verdicts = Counter(row["verdict"].split(" on ")[0] for record in records for row in record.rows)
    if verdicts:
        counted = " and ".join(f"{verdicts[word]} {word}" for word in ("met", "missed", "measured") if verdicts[word])
        total = sum(verdicts.values())
        lines[0] += f" At the rows' own conditions signoff printed {total} verdict{'s' * (total > 1)}: {counted}."
    netlists = sorted({record.netlist for record in records if record.netlist})
    if netlists:
        lines[0] += " signoff named the netlist " + " or ".join(f'"{netlist}"' for netlist in netlists) + "."
    return lines


BENCH_WORDS = {
    "settle": ("Settling", "The 0.25 to 0.65 V step settled to 0.1% into 2 pF, both edges."),
    "loop": ("Phase margin", "Loop gain by injection at INN at the two input levels (0.25 and 0.65 V). The "
                             "unity-gain frequency has no row and is quoted as signoff printed it over both levels."),
    "openloop": ("Open-loop gain", "Gain over the DC servo grid of three input levels (0.25, 0.45 and 0.65 V) and "
                                   "three output levels (0.2 V, VDD/2 and VDD - 0.3 V)."),
}


def corner_table():
    corners = {corner["name"]: corner for corner in configuration(CORNERS)[0]}
    lines = ["| Corner | Devices | VDD (V) | Temp (C) | Passives |", "|---|---|---|---|---|"]
    for name in CROSSINGS:
        corner = corners[name]
        lines.append(f"| {name} | {corner['process']} | {corner['vdd']} | {corner['temp']} | {corner.get('res', 'typical')} |")
    return lines


def crossings_section(state, records, design):
    if design == "schematic":
        lines = ["## Crossings", "",
                 "These corners pair the ends of the supply and temperature ranges in the ways the locked corners "
                 "do not, and set the passives against the transistors. Where only supply or temperature is "
                 "crossed, the passives follow the transistors as they do in the locked corners. The runs here are "
                 "of the schematic, one signoff sim for each bench, corner and mode, so that every row line "
                 "signoff prints belongs to one corner and mode.", ""]
        lines += corner_table()
    else:
        lines = ["## Crossings on the extracted core", "",
                 f"The same corners and benches on the netlist extracted from the layout ({CONFIGS['extracted']}), "
                 "run in the same make crossings as the schematic's."]
    lines += [""] + state_lines(state, "crossings")
    timing = run_time(state, records)
    lines += ["", timing] if timing else []
    lines += [""] + tally(records)

    for bench in CROSSING_BENCHES:
        chosen = [record for record in records if record.run.bench == bench]
        title, words = BENCH_WORDS[bench]
        lines += ["", f"### {title}", "", words, ""] + command_block(chosen) + [""] + table(chosen)
        left = left_out_lines(chosen)
        lines += [""] + left if left else []
    return lines, sum(1 for record in records if record.failures)


def sample_lines(records):
    lines, unjudged = ["signoff sim printed these figures over the samples:", ""], []
    for record in ordered(records):
        run = record.run
        figures = record.printed.get("samples")
        if not figures:
            lines.append(f"- {mode_label(run.mode)} mode, {run.samples} samples: none, the run failed")
            continue
        quoted = ", ".join(figures.get(name, f"{name} not printed") for name in OVER_SAMPLES.get(run.bench, []))
        lines.append(f"- {mode_label(run.mode)} mode, {run.samples} samples: {quoted}")
        if not any("sample" in row["values"] for row in record.rows):
            unjudged.append(f"signoff sim printed no row verdict over the {run.samples} samples in "
                            f"{mode_label(run.mode)} mode, so the figures above are quoted as printed and nothing "
                            f"judged them. The rows in the table are those of the nominal run at {run.corner} "
                            "that signoff sim made beside the samples.")
    return lines + [line for sentence in unjudged for line in ["", sentence]]


def mismatch_section(state, records):
    lines = ["## Mismatch at tt", "",
             "The runs are at tt (3.3 V, 27 C) on the schematic, one signoff sim for each bench and mode. Sample n "
             "draws the kit's mismatch with seed n, so the first 30 are those of the offset row in CI.", ""]
    lines += state_lines(state, "mismatch")
    timing = run_time(state, records)
    lines += ["", timing] if timing else []
    lines += [""] + tally(records)

    for bench, title, words in [
            ("offset", "Offset", f"Input offset at 0.45 V over {OFFSET_SAMPLES} samples a mode."),
            ("settle", "Fast settling", f"The 0.25 to 0.65 V step settled to 0.1% into 2 pF in fast mode, over "
                                        f"{SETTLE_SAMPLES} samples.")]:
        chosen = [record for record in records if record.run.bench == bench]
        lines += ["", f"### {title}", "", words, ""] + command_block(chosen) + [""] + table(chosen)
        lines += [""] + sample_lines(chosen)
        left = left_out_lines(chosen)
        lines += [""] + left if left else []
    return lines, sum(1 for record in records if record.failures)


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
            "Both sweep configurations include the locked limits (signoff/frelto.limits.toml) and "
            "signoff/project.toml, so signoff sim prints its own verdict for every row whose figure a bench "
            "prints. The tables quote those row lines as printed, and sweeps/record.py compares no figure "
            "with a limit. signoff sim also prints rows at conditions outside their own `at` and `corners`. "
            "Those lines are left out, and each table names them and says why. A run that gives no figure, "
            "an ngspice error in a run log, or a row line that cannot be read is marked failed, and the make "
            "target then exits 1. A missed row is only recorded.", "",
            "## Design under test", "",
            "The design is the schematic of the whole buffer (circuits/frelto.spice and the blocks it includes) "
            "with its estimated wire loads, simulated by the benches and spice options of the sign-off "
            f"configuration through {CONFIGS['schematic']}, and for the crossings also the netlist extracted from "
            f"the layout, through {CONFIGS['extracted']}. Each section gives the commit and the uncommitted "
            "changes it ran on.", ""] + wire_loads()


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


def write_document(heading, body, document=DOCUMENT):
    lock = ROOT / BUILD / "corners.lock"
    lock.parent.mkdir(parents=True, exist_ok=True)
    with open(lock, "w") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        old = sections(document.read_text()) if document.is_file() else {}
        old[heading] = "\n".join(body).rstrip()
        order = ["Crossings", "Crossings on the extracted core", "Mismatch at tt"]
        parts = ["\n".join(head_lines())]
        parts += [old[name] for name in order if name in old]
        parts += [old[name] for name in old if name not in order]
        document.write_text("\n\n".join(parts) + "\n")


def record_part(part, records, state, document=DOCUMENT):
    """Write the sections of a part and return the number of runs that failed."""
    if part == "crossings":
        failed = 0
        for design, heading in [("schematic", "Crossings"), ("extracted", "Crossings on the extracted core")]:
            lines, count = crossings_section(state, [record for record in records if record.run.design == design], design)
            write_document(heading, lines, document)
            failed += count
        return failed
    lines, failed = mismatch_section(state, records)
    write_document("Mismatch at tt", lines, document)
    return failed


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("part", choices=["crossings", "mismatch"])
    parser.add_argument("--given", action="store_true", help=f"read the saved output in {BUILD}/PART, run nothing")
    arguments = parser.parse_args()

    runs = crossing_runs() if arguments.part == "crossings" else mismatch_runs()
    state, outputs = run_part(arguments.part, runs, arguments.given)
    failed = record_part(arguments.part, read_part(runs, outputs, state), state)
    print(f"wrote {DOCUMENT.relative_to(ROOT)}, {failed} failed runs")

    # A failed run is recorded and still fails the target. A missed row is only recorded.
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
