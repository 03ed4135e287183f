import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from model import opfile
from model.amplifier import MeasureError, bandwidth, error_pct, predict
from model.netlist import NetlistError, read_netlist
from model.opfile import OperatingPoint, OperatingPointError
from model.stages import StageError, find_stages

INSTANCE = "xdut"
NOISE_BAND = (10e3, 1e9)
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
FAILURE = re.compile(r"^\s*(error|fatal)\b|failed!|simulation\(s\) aborted|timestep too small|no such vector", re.I)
PROBE = re.compile(r"^(@\S+\[\w+\])\s*=\s*(\S+)\s*$")
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")

DECK = """\
Frelto model bench: operating point, closed-loop response, loop gain and output noise
.include {header}
.include {netlist}
* KLU returns wrong .noise results, so this deck stays on the sparse solver.
.options sparse

* SUPPLY, REFERENCE AND MODE
vsupply vdd 0 {{vdd}}
vref_supply ref_supply 0 {{vdd}}
iref ref_supply iref 10u
vmode mode_drive 0 {{fast*vdd}}
rmode mode_drive mode 1k
rchop 0 chop 1k

* INPUT
vinp input_drive 0 dc 0.45 ac 1
rsource input_drive inp 50

* BUFFER, LOAD AND INJECTION
{instance} vdd 0 inp inn out iref mode chop frelto
cload out 0 2p
vinject inn out dc 0 ac 0

.control
op
{probes}

* CLOSED LOOP
ac dec 40 1 1g
let closed_loop = mag(v(out)/v(inp))
set wr_singlescale
wrdata closed_loop.txt closed_loop

* LOOP GAIN AT 10 HZ
* Far below the dominant pole, the voltage injected between OUT and INN returns as the open-loop gain.
alter vinp acmag = 0
alter vinject acmag = 1
ac lin 1 10 10
let gain_db = db(-v(out)/v(inn))
print gain_db

* OUTPUT NOISE
alter vinject acmag = 0
alter vinp acmag = 1
noise v(out) vinp dec 50 {noise_low:g} {noise_high:g}
let noise_uv = onoise_total*1e6
print noise_uv
.endc

.end
"""


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def probed_elements(stages, elements):
    """Every element whose operating point the model reads."""
    nets = stages.node(stages.gp, stages.gn, "out", "inn", stages.fold_plus, stages.fold_minus, *stages.mirror)
    chosen = {element.name: element for element in stages.mos() + stages.switches}
    for element in elements:
        if element.is_mos and {element.nets["g"], element.nets["d"], element.nets["s"]} & nets:
            chosen[element.name] = element
    for network, _, _ in stages.nulling:
        chosen.update((element.name, element) for element in network)
    chosen.update((element.name, element) for element in stages.miller)
    return list(chosen.values())


def probe_lines(elements):
    lines, names = [], {}
    for element in elements:
        for parameter in opfile.PARAMETERS[element.kind]:
            vector = element.probe(INSTANCE, parameter)
            names[vector.lower()] = (element.name, parameter)
            lines.append(f"print {vector}")
    return "\n".join(lines), names


def spice_init(folder):
    kit = Path(environment("PDK_ROOT")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ngbehavior=hsa", "set numdgt=10"]
    for name in OSDI:
        if not (kit / name).is_file():
            raise BenchError(f"the kit has no {name} under {kit}")
        lines.append(f"osdi '{kit / name}'")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_ngspice(folder, deck, name="model"):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise BenchError("ngspice is not on PATH")
    (folder / f"{name}.sp").write_text(deck)
    done = subprocess.run([ngspice, "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)}, timeout=3000)
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    failures = [line.strip() for line in output.splitlines() if FAILURE.search(line)]
    if done.returncode != 0 or failures:
        raise BenchError(f"ngspice exited with {done.returncode}: " + "; ".join(failures[:5]))
    return output


def read_output(output, names, wanted=("gain_db", "noise_uv")):
    """Probe values by (element, parameter), and the figures in wanted that the deck printed by name."""
    values, figures = {}, {}
    for line in output.splitlines():
        line = line.strip()
        probe = PROBE.match(line)
        if probe and probe[1].lower() in names:
            element, parameter = names[probe[1].lower()]
            values.setdefault(element, {})[parameter] = opfile.value(probe[2], probe[1])
            continue
        figure = FIGURE.match(line)
        if figure and figure[1] in wanted:
            figures[figure[1]] = opfile.value(figure[2], figure[1])
    missing = [name for name, (element, parameter) in names.items() if parameter not in values.get(element, {})]
    if missing:
        raise BenchError(f"ngspice printed no value for {len(missing)} probes, the first {missing[0]}")
    for name in wanted:
        if name not in figures:
            raise BenchError(f"ngspice printed no {name}")
    return values, figures


def read_response(path):
    if not path.is_file():
        raise BenchError(f"ngspice wrote no {path.name}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2:
        raise BenchError(f"{path.name} has {data.shape[1]} columns, not frequency and magnitude")
    return data[:, 0], data[:, 1]


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    temperature = float(environment("SIGNOFF_TEMP"))
    _, elements = read_netlist(environment("SIGNOFF_NETLIST"))
    stages = find_stages(elements)

    # SIMULATION
    probes, names = probe_lines(probed_elements(stages, elements))
    spice_init(folder)
    output = run_ngspice(folder, DECK.format(header=environment("SIGNOFF_HEADER"),
                                             netlist=environment("SIGNOFF_NETLIST"),
                                             instance=INSTANCE, probes=probes, noise_low=NOISE_BAND[0],
                                             noise_high=NOISE_BAND[1]))
    values, transistors = read_output(output, names)
    opfile.write(folder / "operating_point.txt", temperature, values)
    frequency, magnitude = read_response(folder / "closed_loop.txt")

    # MODEL
    prediction = predict(OperatingPoint(folder / "operating_point.txt"), stages, elements)
    model_bw = prediction.bandwidth_hz()
    transistor_bw = bandwidth(frequency, magnitude)

    print(f"bw_error_pct = {error_pct(model_bw, transistor_bw):.3f}")
    print(f"bw_mhz = {transistor_bw / 1e6:.4f}")
    print(f"model_bw_mhz = {model_bw / 1e6:.4f}")
    print(f"slew_vus = {prediction.slew_vus:.3f}")
    print(f"gain_db = {transistors['gain_db']:.3f}")
    print(f"model_gain_db = {20 * math.log10(prediction.gain):.3f}")
    print(f"noise_uv = {transistors['noise_uv']:.3f}")
    print(f"model_noise_uv = {prediction.output_noise(*NOISE_BAND) * 1e6:.3f}")
    print(f"model_input_nv = {math.sqrt(prediction.input_noise) * 1e9:.3f}")
    for name, value in prediction.parts.items():
        print(f"model part {name}: {value:.4e}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, NetlistError, StageError, OperatingPointError, MeasureError, ValueError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
