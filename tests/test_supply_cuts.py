import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "supply.py"

LAYER = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0),
}
PIN = {"metal1": (8, 25), "metal2": (10, 25), "metal3": (30, 25)}
STACK = [("metal1", "via1", "metal2"), ("metal2", "via2", "metal3"), ("metal3", "via3", "metal4")]
CUT = 0.19
CUT_PITCH = 0.41
PAD = 2.6

# Process figures the answers are worked out from
SHEET = {"metal1": (0.110, 0.135)}  # ohm/sq, typical and maximum
VIA = (9.0, 20.0)  # ohm per Via1 to Via4 cut

RUN = "signoff sim signoff/frelto_schematic.toml supply_rows --corner fast_hot --at fast=1 (commit 1a2b3c4, schematic)"


# DRAWING
class Drawing:
    def __init__(self, top="core"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(top)
        self.device = self.device_cell()

    def box(self, layer, x1, y1, x2, y2, cell=None):
        (cell or self.top).shapes(self.layout.layer(*LAYER[layer])).insert(db.DBox(x1, y1, x2, y2))

    def device_cell(self):
        """Activ crossed by one gate, a source stripe with three contacts at x 0.2 to 0.46 and a drain stripe,
        and a tap with two contacts under the source stripe, which must not count."""
        cell = self.layout.create_cell("device")
        self.box("activ", 0, 0, 2, 1, cell)
        self.box("gatpoly", 0.9, -0.3, 1.1, 1.3, cell)
        for left in (0.2, 1.54):
            self.box("metal1", left, -0.8, left + 0.26, 1, cell)
            for step in range(3):
                self.box("cont", left + 0.05, 0.1 + 0.3 * step, left + 0.21, 0.26 + 0.3 * step, cell)
        self.box("activ", 0, -0.8, 0.66, -0.4, cell)
        for left in (0.05, 0.35):
            self.box("cont", left + 0.04, -0.68, left + 0.2, -0.52, cell)
        return cell

    def place(self, name, x, y):
        """A device at (x, y) with its source strapped up on Metal1 to the point returned, (x + 0.33, y + 3)."""
        properties = self.layout.properties_id([[1, name]])
        self.top.insert(db.DCellInstArray(self.device.cell_index(), db.DTrans(db.DVector(x, y))), properties)
        self.box("metal1", x + 0.1, y + 1, x + 0.56, y + 3)
        return x + 0.33, y + 3

    def cuts(self, layer, x, y, count):
        columns = math.ceil(math.sqrt(count))
        rows = math.ceil(count / columns)
        placed = 0
        for row in range(rows):
            for column in range(columns):
                if placed == count:
                    return
                cx = x + (column - (columns - 1) / 2) * CUT_PITCH
                cy = y + (row - (rows - 1) / 2) * CUT_PITCH
                self.box(layer, cx - CUT / 2, cy - CUT / 2, cx + CUT / 2, cy + CUT / 2)
                placed += 1

    def stack(self, x, y, counts):
        """Square pads centred at (x, y) from Metal1 up, with the given number of cuts between each pair."""
        self.box("metal1", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
        for (_, cut, above), count in zip(STACK, counts):
            self.cuts(cut, x, y, count)
            self.box(above, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)

    def pin(self, layer, net, x, y):
        self.top.shapes(self.layout.layer(*PIN[layer])).insert(db.DText(net, db.DTrans(db.DVector(x, y))))

    def write(self, path):
        self.layout.write(str(path))
        return path


def with_idle_vss(drawing):
    """A VSS rail that carries no device, for cases that load VDD alone."""
    drawing.box("metal3", -20, -20, -10, -18)
    drawing.pin("metal3", "VSS", -15, -19)


def write_currents(path, rows, run=RUN, header="row,device,net,current_ua"):
    lines = ["# Device currents at the supply nets, written by layout/row_currents.py. Do not edit."]
    if run is not None:
        lines.append(f"# run: {run}")
    lines.append(header)
    lines += [",".join(str(field) for field in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def run_supply(gds, currents, top="core", drop=None):
    command = [sys.executable, str(SCRIPT), str(gds), top, str(currents)]
    if drop is not None:
        command += ["--drop", str(drop)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ", 1)
        figures[name] = value
    return result.returncode, figures, result.stderr


def number(figures, name):
    return float(figures[name])


def single_stack(tmp_path, via2_cuts=4):
    """One 0.24 mA device under a stack of 36 Via1 and the given Via2 cuts, VDD text on the Metal3 pad centre."""
    drawing = Drawing()
    x, y = drawing.place("xout.xmpo", 0, 0)
    drawing.stack(x, y + 1.3, [36, via2_cuts])
    drawing.pin("metal3", "VDD", x, y + 1.3)
    with_idle_vss(drawing)
    gds = drawing.write(tmp_path / "stack.gds")
    currents = write_currents(tmp_path / "currents.csv", [("pout", "xout.xmpo", "VDD", 240.0)])
    return gds, currents


# CUTS
def test_current_per_cut_of_a_clean_stack(tmp_path):
    code, figures, error = run_supply(*single_stack(tmp_path))

    assert code == 0, error
    assert figures["supply_run"] == RUN
    assert number(figures, "cut_via2_ma_max") == pytest.approx(0.06, rel=0.03)
    assert number(figures, "cut_via1_ma_max") == pytest.approx(0.24 / 36, rel=0.3)
    assert number(figures, "cut_via1_limit_ma") == 0.2
    assert number(figures, "cut_via2_limit_ma") == 0.2
    assert number(figures, "supply_cut_ma_max") == pytest.approx(0.06, rel=0.03)
    assert figures["supply_cut_net"] == "VDD"
    assert figures["supply_cut_layer"] == "via2"

    # The three source contacts share the current and the two tap contacts take none.
    assert number(figures, "cut_cont_ma_max") == pytest.approx(0.08, rel=1e-3)
    assert number(figures, "cut_cont_limit_ma") == 0.15

    # Four Via2 cuts in parallel dominate the drop.
    via2_drop = [0.24e-3 * resistance / 4 * 1e3 for resistance in VIA]
    assert via2_drop[0] < number(figures, "drop_mv_max_typical") < 2 * via2_drop[0]
    assert via2_drop[1] < number(figures, "drop_mv_max") < 2.0
    assert number(figures, "drop_limit_mv") == 2.0
    assert int(figures["supply_nodes"]) > 0
    for layer in ("metal1", "metal2", "metal3"):
        assert number(figures, f"metal_{layer}_ma_per_um_max") > 0
    assert number(figures, "metal_metal1_limit_ma_per_um") == 0.5
    assert number(figures, "metal_metal2_limit_ma_per_um") == 1.0


def test_one_via2_cut_left_fails_and_names_the_layer(tmp_path):
    code, figures, error = run_supply(*single_stack(tmp_path, via2_cuts=1))

    assert code == 1
    assert number(figures, "cut_via2_ma_max") == pytest.approx(0.24, rel=0.01)
    assert number(figures, "supply_cut_ma_max") == pytest.approx(0.24, rel=0.01)
    assert "via2 cut at" in error


# DROP
def straight_line(tmp_path, current_ua, length=200.0, width=1.0, via1_cuts=25, angle=0.0):
    """A device whose source feeds a Metal1 line of the given length and width, drawn at the given angle from
    the source stripe centre to a Via1 array under the VDD pad on Metal2."""
    drawing = Drawing()
    x, y = drawing.place("xbias.xpull", 0, 0)
    along = db.DVector(math.cos(math.radians(angle)), math.sin(math.radians(angle)))
    across = db.DVector(-along.y, along.x)
    start = db.DPoint(x, y)
    corners = [start - along * (width / 2) - across * (width / 2), start + along * length - across * (width / 2),
               start + along * length + across * (width / 2), start - along * (width / 2) + across * (width / 2)]
    drawing.top.shapes(drawing.layout.layer(*LAYER["metal1"])).insert(db.DPolygon(corners))
    end = start + along * length
    drawing.box("metal1", end.x - PAD / 2, end.y - PAD / 2, end.x + PAD / 2, end.y + PAD / 2)
    drawing.cuts("via1", end.x, end.y, via1_cuts)
    drawing.box("metal2", end.x - PAD / 2, end.y - PAD / 2, end.x + PAD / 2, end.y + PAD / 2)
    drawing.pin("metal2", "VDD", end.x, end.y)
    with_idle_vss(drawing)
    gds = drawing.write(tmp_path / "line.gds")
    currents = write_currents(tmp_path / "currents.csv", [("nb1", "xbias.xpull", "VDD", current_ua)])
    return gds, currents


def test_drop_along_a_straight_line(tmp_path):
    code, figures, error = run_supply(*straight_line(tmp_path, 50.0))

    # I * Rsq * L / W, and the Via1 array under the pad in series
    expected = [50e-6 * (sheet * 200.0 / 1.0 + via / 25) * 1e3 for sheet, via in zip(SHEET["metal1"], VIA)]
    assert code == 0, error
    assert number(figures, "drop_mv_max_typical") == pytest.approx(expected[0], rel=0.05)
    assert number(figures, "drop_mv_max") == pytest.approx(expected[1], rel=0.05)
    assert number(figures, "cut_via1_ma_max") == pytest.approx(0.05 / 25, rel=0.5)


def test_drop_over_2_mv_fails(tmp_path):
    code, figures, error = run_supply(*straight_line(tmp_path, 100.0))

    assert code == 1
    assert number(figures, "drop_mv_max") > 2.0
    assert "drop of" in error and "xbias.xpull" in error


def test_line_at_45_degrees_reads_as_drawn_straight(tmp_path):
    # The slanted line goes through the path for pieces that are not boxes.
    drops = []
    for angle in (0.0, 45.0):
        folder = tmp_path / f"angle_{angle:.0f}"
        folder.mkdir()
        code, figures, error = run_supply(*straight_line(folder, 50.0, length=100.0, angle=angle))
        assert code == 0, error
        drops.append(number(figures, "drop_mv_max"))
    assert drops[1] == pytest.approx(drops[0], rel=0.03)


# WORST OF TWO ROWS
@pytest.mark.parametrize("larger", ["VDD", "VSS"])
def test_worst_cut_and_drop_follow_the_larger_current(tmp_path, larger):
    # Two equal stacks 20 um apart, each with its own pin, one on VDD and one on VSS.
    drawing = Drawing()
    places = {"VDD": drawing.place("xout.xmpo", 0, 20), "VSS": drawing.place("xout.xmno", 0, 0)}
    for net, (x, y) in places.items():
        drawing.stack(x, y + 1.3, [36, 4])
        drawing.pin("metal3", net, x, y + 1.3)
    gds = drawing.write(tmp_path / "rows.gds")
    currents = {"VDD": 80.0, "VSS": 40.0} if larger == "VDD" else {"VDD": 40.0, "VSS": 80.0}
    rows = [("pout", "xout.xmpo", "VDD", currents["VDD"]), ("nout", "xout.xmno", "VSS", currents["VSS"])]
    table = tmp_path / "drop.md"
    code, figures, error = run_supply(gds, write_currents(tmp_path / "currents.csv", rows), drop=table)

    assert code == 0, error
    assert number(figures, "supply_cut_ma_max") == pytest.approx(0.08 / 4, rel=0.03)
    assert figures["supply_cut_net"] == larger
    x, y = (float(value) for value in figures["supply_cut_at"].split(","))
    assert abs(x - places[larger][0]) < PAD / 2 and abs(y - places[larger][1] - 1.3) < PAD / 2

    lines = table.read_text().splitlines()
    assert "layout/supply.py" in lines[0] and RUN in lines[0] and str(gds) in lines[0]
    drops = {}
    for line in lines:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if cells[0] in ("pout", "nout"):
            drops[cells[1]] = (float(cells[2]), float(cells[3]), float(cells[4]))
    assert drops["VDD"][0] == currents["VDD"] and drops["VSS"][0] == currents["VSS"]

    # Equal drawings, so the drops scale with the currents.
    smaller = "VSS" if larger == "VDD" else "VDD"
    for column in (1, 2):
        assert drops[larger][column] == pytest.approx(2 * drops[smaller][column], rel=0.02)
    assert number(figures, "drop_mv_max") == pytest.approx(drops[larger][2], abs=1e-4)
    assert number(figures, "drop_mv_max_typical") == pytest.approx(drops[larger][1], abs=1e-4)


# INPUTS
def test_missing_gds(tmp_path):
    _, currents = single_stack(tmp_path)
    code, figures, error = run_supply(tmp_path / "absent.gds", currents)
    assert code == 2 and figures == {} and "no GDS file" in error


def test_text_file_named_gds(tmp_path):
    _, currents = single_stack(tmp_path)
    path = tmp_path / "text.gds"
    path.write_text("supply_cut_ma_max = 0.01\n")
    code, figures, error = run_supply(path, currents)
    assert code == 2 and figures == {} and "not a GDSII stream" in error


def test_gds_without_the_top_cell(tmp_path):
    code, figures, error = run_supply(*single_stack(tmp_path), top="frelto")
    assert code == 2 and figures == {} and "no cell named frelto" in error


def test_gds_without_the_vdd_text(tmp_path):
    drawing = Drawing()
    x, y = drawing.place("xout.xmpo", 0, 0)
    drawing.stack(x, y + 1.3, [36, 4])
    with_idle_vss(drawing)
    gds = drawing.write(tmp_path / "bare.gds")
    currents = write_currents(tmp_path / "currents.csv", [("pout", "xout.xmpo", "VDD", 300.0)])
    code, figures, error = run_supply(gds, currents)
    assert code == 2 and figures == {} and "no VDD pin text" in error


def test_missing_currents_file(tmp_path):
    gds, _ = single_stack(tmp_path)
    code, figures, error = run_supply(gds, tmp_path / "absent.csv")
    assert code == 2 and figures == {} and "no currents file" in error


@pytest.mark.parametrize("rows, run, header, reason", [
    ([("pout", "xout.xmpo", "VDD", 300.0)], None, "row,device,net,current_ua", "'# run:' line"),
    ([("pout", "xout.xmpo", "VDD", "3OO")], RUN, "row,device,net,current_ua", "not a number"),
    ([("pout", "xout.xmpo", "VDD", "nan")], RUN, "row,device,net,current_ua", "finite"),
    ([("pout", "xout.xmpo", "VDD", -1.0)], RUN, "row,device,net,current_ua", "not negative"),
    ([("pout", "xout.xmpo", "VDD")], RUN, "row,device,net", "header"),
    ([("pout", "xout.xmpo", "VDD")], RUN, "row,device,net,current_ua", "expected 4 fields"),
    ([("pout", "xout.xmpo", "VCC", 300.0)], RUN, "row,device,net,current_ua", "neither VDD nor VSS"),
    ([("pout", "xout.xmpo", "VDD", 300.0)] * 2, RUN, "row,device,net,current_ua", "listed twice"),
    ([], RUN, "row,device,net,current_ua", "no device"),
    ([("pout", "xout.xmpo", "VDD", 300.0), ("pout", "xout.xmpx", "VDD", 1.0)], RUN,
     "row,device,net,current_ua", "not placed"),
    ([("nout", "xout.xmpo", "VSS", 300.0)], RUN, "row,device,net,current_ua", "no contact"),
], ids=["no_run_line", "garbled_number", "not_finite", "negative", "missing_column", "short_line",
        "other_net", "duplicated_device", "empty_table", "device_not_in_gds", "device_off_its_net"])
def test_bad_currents_table(tmp_path, rows, run, header, reason):
    gds, _ = single_stack(tmp_path)
    currents = write_currents(tmp_path / "bad.csv", rows, run=run, header=header)
    code, figures, error = run_supply(gds, currents)
    assert code == 2 and figures == {} and reason in error
