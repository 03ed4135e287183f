import csv
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "row_currents.py"
COMMAND = "signoff sim signoff/frelto_schematic.toml device_currents --corner fast_hot --at fast=1"


def draw(path, devices):
    """A top cell with one placed subcell for each (drawn name, row, shares text)."""
    layout = db.Layout()
    top = layout.create_cell("frelto")
    unit = layout.create_cell("unit")
    unit.shapes(layout.layer(1, 0)).insert(db.DBox(0, 0, 1, 1))
    for at, (name, row, shares) in enumerate(devices):
        properties = layout.properties_id([[1, name], [2, row], [3, shares]])
        top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(float(2 * at), 0.0)), properties)
    layout.write(str(path))
    return path


def run_folder(folder, lines):
    target = folder / "run" / "spec" / "device_currents" / "fast_hot_fast_1.0"
    target.mkdir(parents=True)
    (target / "device_currents.csv").write_text("device,net,current_ua\n" + "".join(f"{line}\n" for line in lines))
    return folder / "run"


def join(folder, gds, run):
    out = folder / "currents.csv"
    done = subprocess.run([sys.executable, str(SCRIPT), str(run), str(gds), str(out), "--command", COMMAND],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    table = {}
    if done.returncode == 0:
        text = out.read_text().splitlines()
        assert text[1].startswith(f"# run: {COMMAND} (commit ")
        for line in csv.DictReader(row for row in text if not row.startswith("#")):
            table[line["device"]] = (line["row"], line["net"], float(line["current_ua"]))
    return done, table


@pytest.mark.parametrize("left, right", [(200.0, 120.0), (120.0, 200.0)])
def test_shares_add_up_by_drawn_device(tmp_path, left, right):
    gds = draw(tmp_path / "a.gds", [("sink1.array", "sink1", "xfc.xsink_left 0.5 xfc.xsink_right 0.5"),
                                     ("sink2.array", "sink2", "xfc.xsink_left 0.5 xfc.xsink_right 0.5"),
                                     ("xout.xmno", "nout", "xout.xmno 1"),
                                     ("xfc.xin_left", "pair1", "xfc.xin_left 1")])
    run = run_folder(tmp_path, [f"xfc.xsink_left,VSS,{left}", f"xfc.xsink_right,VSS,{right}", "xout.xmno,VSS,358"])
    done, table = join(tmp_path, gds, run)

    assert done.returncode == 0, done.stderr
    assert table["sink1.array"] == ("sink1", "VSS", pytest.approx((left + right) / 2))
    assert table["xout.xmno"] == ("nout", "VSS", pytest.approx(358.0))
    assert "xfc.xin_left" not in table


def test_device_drawn_in_two_parts_splits_its_current(tmp_path):
    gds = draw(tmp_path / "a.gds", [("xfc.xtail.a", "ptail", "xfc.xtail 0.25"), ("xfc.xtail.b", "ptop", "xfc.xtail 0.75")])
    done, table = join(tmp_path, gds, run_folder(tmp_path, ["xfc.xtail,VDD,160"]))

    assert done.returncode == 0, done.stderr
    assert table["xfc.xtail.a"][2] == pytest.approx(40.0)
    assert table["xfc.xtail.b"][2] == pytest.approx(120.0)


@pytest.mark.parametrize("devices, lines, message", [
    ([("xfc.xtail", "ptail", "xfc.xtail 0.5")], ["xfc.xtail,VDD,160"], "not drawn once"),
    ([("xout.xmno", "nout", "xout.xmno 1")], ["xout.xmno,VSS,358", "xout.xmpo,VDD,358"], "not drawn once"),
    ([("mixed", "nout", "xout.xmno 1 xout.xmpo 1")], ["xout.xmno,VSS,358", "xout.xmpo,VDD,358"], "both supplies"),
    ([("xout.xmno", "nout", "xout.xmno 1")], ["xout.xmno,VSS,lots"], "no number"),
    ([("xout.xmno", "nout", "xout.xmno 1")], ["xout.xmno,VSS,-3"], "carries"),
    ([("xout.xmno", "nout", "xout.xmno 1")], ["xout.xmno,OUT,3"], "not a supply"),
    ([("xout.xmno", "nout", "xout.xmno one")], ["xout.xmno,VSS,3"], "unreadable shares"),
])
def test_inconsistent_inputs_fail(tmp_path, devices, lines, message):
    done, _ = join(tmp_path, draw(tmp_path / "a.gds", devices), run_folder(tmp_path, lines))
    assert done.returncode == 2 and message in done.stderr


def test_missing_run_fails(tmp_path):
    gds = draw(tmp_path / "a.gds", [("xout.xmno", "nout", "xout.xmno 1")])
    done, _ = join(tmp_path, gds, tmp_path / "nothing")
    assert done.returncode == 2 and "0 device_currents.csv" in done.stderr


def test_text_file_as_gds_fails(tmp_path):
    fake = tmp_path / "a.gds"
    fake.write_text("not a layout\n")
    done, _ = join(tmp_path, fake, run_folder(tmp_path, ["xout.xmno,VSS,3"]))
    assert done.returncode == 2 and "not a GDSII stream" in done.stderr


def test_missing_gds_fails(tmp_path):
    done, _ = join(tmp_path, tmp_path / "none.gds", run_folder(tmp_path, ["xout.xmno,VSS,3"]))
    assert done.returncode == 2 and "no GDS file" in done.stderr
