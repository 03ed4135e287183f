import csv
import os
import subprocess
import sys
from pathlib import Path

import pytest

from ngspice_batch import CASES, kit_init

ROOT = Path(__file__).resolve().parents[1]
STAND_IN = CASES / "supply_devices.spice"


def stand_in(folder, ratio):
    """The stand-in with its mirror at ratio times the reference diode."""
    path = folder / "cells.spice"
    path.write_text(STAND_IN.read_text().replace("w=8u", f"w={2 * ratio:g}u"))
    return path


def run_bench(folder, netlist):
    """The device_currents command bench on a netlist, with a header as signoff writes it at tt."""
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    kit_init()
    (folder / "header.spice").write_text(f".lib {kit / 'cornerMOShv.lib'} mos_tt\n.temp 27\n.param vdd=3.3\n"
                                         ".param fast=1\n")
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment |= {"SIGNOFF_DIR": str(folder), "SIGNOFF_NETLIST": str(netlist),
                    "SIGNOFF_HEADER": str(folder / "header.spice")}
    return subprocess.run([sys.executable, "-m", "layout.device_currents"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def printed(done):
    values = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


def written(folder):
    with open(folder / "device_currents.csv", newline="") as handle:
        return {line["device"]: (line["net"], float(line["current_ua"])) for line in csv.DictReader(handle)}


@pytest.mark.parametrize("ratio", [4, 0.25])
def test_known_devices_read_their_currents(tmp_path, ratio):
    done = run_bench(tmp_path, stand_in(tmp_path, ratio))
    assert done.returncode == 0, done.stderr
    currents, figures = written(tmp_path), printed(done)

    # The reference diode carries exactly the bench's 10 uA, and VDD feeds the mirrored branch alone.
    assert currents["xref"] == ("VSS", pytest.approx(10.0, rel=1e-3))
    assert currents["xload"] == ("VDD", pytest.approx(figures["supply_ua"], rel=1e-3))
    assert currents["xmir"] == ("VSS", pytest.approx(currents["xload"][1], rel=1e-3))
    # The mirror ratio is not exact at these widths, but the two orders must not swap.
    assert (currents["xmir"][1] > 20.0) if ratio > 1 else (currents["xmir"][1] < 5.0)
    assert figures["largest_device_ua"] == pytest.approx(max(10.0, currents["xmir"][1]), rel=1e-3)
    assert figures["vss_devices_ua"] == pytest.approx(figures["supply_ua"] + 10.0, rel=1e-3)


def test_current_that_bypasses_the_devices_fails(tmp_path):
    leaky = tmp_path / "leaky.spice"
    leaky.write_text(STAND_IN.read_text().replace("rout   out   inp 1", "rout   out   inp 1\nrleak  vdd vss 100k"))
    done = run_bench(tmp_path, leaky)
    assert done.returncode != 0 and "from the sources" in done.stderr


def test_missing_netlist_fails(tmp_path):
    done = run_bench(tmp_path, tmp_path / "missing.spice")
    assert done.returncode != 0 and "no netlist" in done.stderr


def test_netlist_without_supply_devices_fails(tmp_path):
    bare = tmp_path / "bare.spice"
    bare.write_text(".subckt frelto vdd vss inp inn out iref mode chop\nrinp inp vss 1meg\n.ends frelto\n")
    done = run_bench(tmp_path, bare)
    assert done.returncode != 0 and "no transistor" in done.stderr
