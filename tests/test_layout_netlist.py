import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "frelto.py"
ACTIV = (1, 0)
GATPOLY = (5, 0)


def draw(circuits, folder):
    """Run the layout script on a folder of decks; the GDS path, or the script's output when it fails."""
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH")
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the kit's PCells can't be found")
    gds = folder / "frelto.gds"
    done = subprocess.run(["klayout", "-zz", "-r", str(SCRIPT), "-rd", f"output={gds}", "-rd", f"circuits={circuits}"],
                          capture_output=True, text=True, timeout=300,
                          env=os.environ | {"KLAYOUT_PATH": f"{root}/ihp-sg13g2/libs.tech/klayout"})
    return gds if done.returncode == 0 and gds.is_file() else None, done.stdout + done.stderr


def copy_of_circuits(tmp_path):
    folder = tmp_path / "circuits"
    shutil.copytree(ROOT / "circuits", folder)
    return folder


def edit(folder, deck, old, new):
    path = folder / deck
    text = path.read_text()
    assert text.count(old) == 1, f"{old!r} is not in {deck} exactly once"
    path.write_text(text.replace(old, new))


def gate_area(gds, drawn_name):
    """Gate area, poly over active, of the PCell instance whose drawn-name property is drawn_name."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    found = [inst.cell for inst in top.each_inst()
             if inst.prop_id and dict(layout.properties(inst.prop_id)).get(1) == drawn_name]
    assert len(found) == 1, f"{drawn_name} is drawn {len(found)} times"
    poly = db.Region(found[0].begin_shapes_rec(layout.layer(*GATPOLY)))
    active = db.Region(found[0].begin_shapes_rec(layout.layer(*ACTIV)))
    return (poly & active).area() * layout.dbu ** 2


def test_a_device_twice_as_wide_is_drawn_with_twice_the_gate(tmp_path):
    circuits = copy_of_circuits(tmp_path)
    (tmp_path / "before").mkdir()
    (tmp_path / "after").mkdir()
    before, output = draw(circuits, tmp_path / "before")
    assert before, output
    path = circuits / "frelto_bias.spice"
    lines = path.read_text().splitlines()
    (at,) = [at for at, line in enumerate(lines) if line.startswith("xlate_n ")]
    width = float(re.search(r"\bw=([0-9.]+)u", lines[at])[1])
    lines[at] = lines[at].replace(f"w={width:g}u", f"w={2 * width:g}u")
    path.write_text("\n".join(lines) + "\n")
    after, output = draw(circuits, tmp_path / "after")

    assert after, output
    assert gate_area(after, "xbias.xlate_n") == pytest.approx(2 * gate_area(before, "xbias.xlate_n"), rel=1e-3)


def test_a_device_added_to_circuits_must_be_placed(tmp_path):
    circuits = copy_of_circuits(tmp_path)
    edit(circuits, "frelto_clamp.spice", ".ends frelto_clamp",
         "xextra bias_absent VSS VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1\n.ends frelto_clamp")
    gds, output = draw(circuits, tmp_path)

    assert gds is None
    assert "xclamp.xextra" in output and "not drawn" in output


def test_a_placed_device_missing_from_circuits_fails(tmp_path):
    circuits = copy_of_circuits(tmp_path)
    path = circuits / "frelto_clamp.spice"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("xinv_n ")))
    gds, output = draw(circuits, tmp_path)

    assert gds is None
    assert "xclamp.xinv_n is placed" in output


def commutator_block(folder, name):
    """The text of one commutator's subcircuit in a copy of circuits/, and the whole deck."""
    path = folder / "frelto_commutator.spice"
    text = path.read_text()
    block = re.search(rf"^\.subckt {name} .*?^\.ends {name}$", text, re.M | re.S)[0]
    return path, text, block


def test_a_commutator_with_more_fingers_is_drawn_with_them(tmp_path):
    circuits = copy_of_circuits(tmp_path)
    (tmp_path / "before").mkdir()
    (tmp_path / "after").mkdir()
    before, output = draw(circuits, tmp_path / "before")
    assert before, output
    path, text, block = commutator_block(circuits, "frelto_ch1")
    fingers = int(re.search(r"\bng=(\d+)", block)[1])
    width = float(re.search(r"\bw=([0-9.]+)u", block)[1])
    grown = block.replace(f"w={width:g}u", f"w={width / fingers * (fingers + 2):g}u").replace(
        f"ng={fingers}", f"ng={fingers + 2}")
    path.write_text(text.replace(block, grown))
    after, output = draw(circuits, tmp_path / "after")

    # Each half holds half the fingers of every switch and a dummy finger at either end.
    assert after, output
    halves = ("xfc.xch1.left", "xfc.xch1.right")
    drawn = [sum(gate_area(gds, half) for half in halves) for gds in (before, after)]
    assert drawn[1] / drawn[0] == pytest.approx((2 * (fingers + 2) + 2) / (2 * fingers + 2), rel=1e-3)


def test_a_commutator_that_does_not_cross_fails(tmp_path):
    circuits = copy_of_circuits(tmp_path)
    path, text, block = commutator_block(circuits, "frelto_ch1")
    line = next(line for line in block.splitlines() if line.startswith("xcross_left "))
    path.write_text(text.replace(block, block.replace(line, line.replace("OUT_RIGHT", "OUT_LEFT"))))
    gds, output = draw(circuits, tmp_path)

    assert gds is None
    assert "xfc.xch1 does not join LEFT and RIGHT" in output
