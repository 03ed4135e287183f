import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "rules.py"

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL = {
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}


# DRAWING
def tie(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1, y1, x2, y2))]


def n_active(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


def wires(layer, left, width, space, neighbour=0.2, length=5.0, run=None, y=0.0):
    """A wire of the given width and a neighbour to its right, facing it over run."""
    run = length if run is None else run
    return [
        (METAL[layer], (left, y, left + width, y + length)),
        (METAL[layer], (left + width + space, y, left + width + space + neighbour, y + run)),
    ]


# Every layout needs a tie, N+ Activ and Metal1 to be measured at all.
TIE_BASE = tie(-100, -100, -98, -98) + n_active(-96, -100, -95, -98)  # 3 um
METAL_BASE = [(METAL["metal1"], (-100, -110, -99.8, -105))]


def write_gds(path, shapes, top="core", child=(), child_offset=(0.0, 0.0)):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    if child:
        sub = layout.create_cell("sub")
        for layer, box in child:
            sub.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        cell.insert(db.DCellInstArray(sub.cell_index(), db.DTrans(db.DVector(*child_offset))))
    layout.write(str(path))
    return path


def run_rules(path, top="core"):
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(path), top],
        capture_output=True,
        text=True,
    )
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = value
    return result.returncode, figures


def number(figures, name):
    return float(figures[name])


# LU.B
@pytest.mark.parametrize("distance", [30.0, 10.0])
def test_lu_b_reads_the_drawn_distance(tmp_path, distance):
    shapes = tie(0, 0, 2, 2) + METAL_BASE
    far = n_active(2 + distance - 0.5, 0.75, 2 + distance, 1.25)
    code, figures = run_rules(write_gds(tmp_path / "lu.gds", shapes + far))

    assert number(figures, "lu_b_distance_um") == pytest.approx(distance, abs=0.02)
    assert number(figures, "lu_b_limit_um") == 20.0
    assert code == (1 if distance > 20 else 0)


def test_lu_b_follows_instances(tmp_path):
    # The N+ Activ sits in a child cell moved 30 um right of the tie.
    shapes = tie(0, 0, 2, 2) + METAL_BASE
    child = n_active(1.5, 0.75, 2, 1.25)
    code, figures = run_rules(write_gds(tmp_path / "lu.gds", shapes, child=child, child_offset=(30, 0)))

    assert number(figures, "lu_b_distance_um") == pytest.approx(30.0, abs=0.02)
    assert code == 1


def test_lu_b_distance_is_euclidean(tmp_path):
    # Far corner 18 um right and 18 um above the tie corner, 25.46 um away.
    shapes = tie(0, 0, 2, 2) + n_active(19.5, 19.5, 20, 20) + METAL_BASE
    code, figures = run_rules(write_gds(tmp_path / "lu.gds", shapes))

    assert number(figures, "lu_b_distance_um") == pytest.approx(18 * 2**0.5, abs=0.02)
    assert code == 1


def test_lu_b_measures_inside_a_large_active(tmp_path):
    # A tie ring around a 50 um square of N+ Activ leaves its centre 30 um from
    # the ring, while its edges are only 25 um from it.
    ring = tie(-2, -2, 62, 0) + tie(-2, 60, 62, 62) + tie(-2, 0, 0, 60) + tie(60, 0, 62, 60)
    shapes = ring + n_active(5, 5, 55, 55) + METAL_BASE
    code, figures = run_rules(write_gds(tmp_path / "lu.gds", shapes))

    assert number(figures, "lu_b_distance_um") == pytest.approx(30.0, abs=0.02)
    assert code == 1


def test_lu_b_skips_n_active_in_nwell(tmp_path):
    shapes = tie(0, 0, 2, 2) + n_active(11.5, 0.75, 12, 1.25) + METAL_BASE
    nwell_tap = n_active(41, 0, 42, 2) + [(NWELL, (40, -1, 43, 3))]
    code, figures = run_rules(write_gds(tmp_path / "lu.gds", shapes + nwell_tap))

    assert number(figures, "lu_b_distance_um") == pytest.approx(10.0, abs=0.02)
    assert code == 0


def test_lu_b_p_active_in_nwell_is_no_tie(tmp_path):
    shapes = tie(0, 0, 2, 2) + n_active(31.5, 0.75, 32, 1.25) + METAL_BASE
    p_device = tie(33, 0, 35, 2) + [(NWELL, (32.5, -1, 36, 3))]
    code, figures = run_rules(write_gds(tmp_path / "lu.gds", shapes + p_device))

    assert number(figures, "lu_b_distance_um") == pytest.approx(30.0, abs=0.02)
    assert code == 1


@pytest.mark.parametrize("worse_first", [True, False])
def test_lu_b_picks_the_farthest_in_both_orders(tmp_path, worse_first):
    far = n_active(19.5, 0.75, 20, 1.25)  # 18 um right of the tie
    near = n_active(-12, 0.75, -11.5, 1.25)  # 12 um left of the tie
    if not worse_first:
        far = n_active(-18, 0.75, -17.5, 1.25)
        near = n_active(13.5, 0.75, 14, 1.25)
    actives = far + near if worse_first else near + far
    shapes = actives + tie(0, 0, 2, 2) + METAL_BASE
    code, figures = run_rules(write_gds(tmp_path / "lu.gds", shapes))

    assert number(figures, "lu_b_distance_um") == pytest.approx(18.0, abs=0.02)
    assert code == 0


def test_lu_b_without_a_tie_fails(tmp_path):
    shapes = n_active(0, 0, 2, 2) + METAL_BASE
    code, figures = run_rules(write_gds(tmp_path / "lu.gds", shapes))

    assert code != 0
    assert "lu_b_distance_um" not in figures


# WIDE-METAL SPACING
def test_metal1_wide_space_violation(tmp_path):
    shapes = TIE_BASE + wires("metal1", 0, 1.0, 0.19)
    code, figures = run_rules(write_gds(tmp_path / "m1.gds", shapes))

    assert number(figures, "metal1_spacing_margin_um") == pytest.approx(-0.03, abs=0.002)
    assert number(figures, "metal_spacing_margin_um") == pytest.approx(-0.03, abs=0.002)
    assert code == 1


@pytest.mark.parametrize("layer", ["metal1", "metal4"])
def test_two_wide_lines_facing_each_other(tmp_path, layer):
    # Both lines are wide here, which a shielded check against the wide layer misses.
    shapes = TIE_BASE + METAL_BASE + wires(layer, 0, 1.0, 0.2, neighbour=1.0)
    code, figures = run_rules(write_gds(tmp_path / "pair.gds", shapes))

    required = 0.22 if layer == "metal1" else 0.24
    assert number(figures, f"{layer}_spacing_margin_um") == pytest.approx(0.2 - required, abs=0.002)
    assert code == 1


@pytest.mark.parametrize("layer", ["metal2", "metal3", "metal4", "metal5"])
def test_upper_metal_wide_space_violation(tmp_path, layer):
    shapes = TIE_BASE + METAL_BASE + wires(layer, 0, 1.0, 0.21)
    code, figures = run_rules(write_gds(tmp_path / "mn.gds", shapes))

    assert number(figures, f"{layer}_spacing_margin_um") == pytest.approx(-0.03, abs=0.002)
    assert number(figures, "metal_spacing_margin_um") == pytest.approx(-0.03, abs=0.002)
    assert figures["metal1_spacing_margin_um"] == "none"
    assert code == 1


@pytest.mark.parametrize("layer", ["metal1", "metal3"])
def test_very_wide_metal_needs_0_6_um(tmp_path, layer):
    # 0.5 um clears the 0.22 and 0.24 um rules but not the 0.6 um one.
    shapes = TIE_BASE + METAL_BASE + wires(layer, 0, 12.0, 0.5, neighbour=12.0, length=12.0)
    code, figures = run_rules(write_gds(tmp_path / "wide.gds", shapes))

    assert number(figures, f"{layer}_spacing_margin_um") == pytest.approx(-0.1, abs=0.002)
    assert code == 1


@pytest.mark.parametrize("run, margin", [(60.0, -1.0), (40.0, None)])
def test_topmetal2_wide_space(tmp_path, run, margin):
    shapes = TIE_BASE + METAL_BASE + wires("topmetal2", 0, 6.0, 4.0, neighbour=2.0, length=60.0, run=run)
    code, figures = run_rules(write_gds(tmp_path / "tm2.gds", shapes))

    if margin is None:
        assert figures["topmetal2_spacing_margin_um"] == "none"
        assert code == 0
    else:
        assert number(figures, "topmetal2_spacing_margin_um") == pytest.approx(margin, abs=0.002)
        assert code == 1


def test_clean_wide_spacing(tmp_path):
    shapes = TIE_BASE + wires("metal1", 0, 1.0, 0.25) + wires("metal2", 0, 1.0, 0.28)
    code, figures = run_rules(write_gds(tmp_path / "clean.gds", shapes))

    assert number(figures, "metal1_spacing_margin_um") == pytest.approx(0.03, abs=0.002)
    assert number(figures, "metal2_spacing_margin_um") == pytest.approx(0.04, abs=0.002)
    assert number(figures, "metal_spacing_margin_um") == pytest.approx(0.03, abs=0.002)
    assert number(figures, "lu_b_distance_um") == pytest.approx(3.0, abs=0.02)
    assert code == 0


def test_narrow_wires_may_sit_closer(tmp_path):
    # Two 0.2 um wires at 0.19 um pass, and only the wide pair 0.3 um apart counts.
    narrow = wires("metal1", 0, 0.2, 0.19)
    wide = wires("metal1", 10, 1.0, 0.30)
    code, figures = run_rules(write_gds(tmp_path / "narrow.gds", TIE_BASE + narrow + wide))

    assert number(figures, "metal1_spacing_margin_um") == pytest.approx(0.08, abs=0.002)
    assert code == 0


@pytest.mark.parametrize("width, margin", [(0.30, None), (0.31, -0.03)])
def test_metal1_width_threshold(tmp_path, width, margin):
    shapes = TIE_BASE + wires("metal1", 0, width, 0.19)
    code, figures = run_rules(write_gds(tmp_path / "edge.gds", shapes))

    if margin is None:
        assert figures["metal1_spacing_margin_um"] == "none"
        assert code == 0
    else:
        assert number(figures, "metal1_spacing_margin_um") == pytest.approx(margin, abs=0.002)
        assert code == 1


@pytest.mark.parametrize("run, margin", [(0.9, None), (1.1, -0.03)])
def test_metal1_parallel_run_threshold(tmp_path, run, margin):
    shapes = TIE_BASE + wires("metal1", 0, 1.0, 0.19, run=run)
    code, figures = run_rules(write_gds(tmp_path / "run.gds", shapes))

    if margin is None:
        assert figures["metal1_spacing_margin_um"] == "none"
        assert code == 0
    else:
        assert number(figures, "metal1_spacing_margin_um") == pytest.approx(margin, abs=0.002)
        assert code == 1


@pytest.mark.parametrize("worse_first", [True, False])
def test_metal_picks_the_least_margin_in_both_orders(tmp_path, worse_first):
    worse = wires("metal1", 0, 1.0, 0.19)  # -0.03 um
    better = wires("metal1", 10, 1.0, 0.21)  # -0.01 um
    if not worse_first:
        worse = wires("metal1", 10, 1.0, 0.19)
        better = wires("metal1", 0, 1.0, 0.21)
    pairs = worse + better if worse_first else better + worse
    code, figures = run_rules(write_gds(tmp_path / "worst.gds", TIE_BASE + pairs))

    assert number(figures, "metal1_spacing_margin_um") == pytest.approx(-0.03, abs=0.002)
    assert code == 1


@pytest.mark.parametrize("worse_layer", ["metal1", "metal2"])
def test_metal_picks_the_least_margin_over_layers(tmp_path, worse_layer):
    metal1_space, metal2_space = (0.18, 0.23) if worse_layer == "metal1" else (0.21, 0.20)
    shapes = TIE_BASE + wires("metal1", 0, 1.0, metal1_space) + wires("metal2", 0, 1.0, metal2_space)
    code, figures = run_rules(write_gds(tmp_path / "layers.gds", shapes))

    expected = {"metal1": -0.04, "metal2": -0.04}
    expected["metal2" if worse_layer == "metal1" else "metal1"] = -0.01
    assert number(figures, "metal1_spacing_margin_um") == pytest.approx(expected["metal1"], abs=0.002)
    assert number(figures, "metal2_spacing_margin_um") == pytest.approx(expected["metal2"], abs=0.002)
    assert number(figures, "metal_spacing_margin_um") == pytest.approx(-0.04, abs=0.002)
    assert code == 1


def test_missing_metal1_fails(tmp_path):
    code, figures = run_rules(write_gds(tmp_path / "bare.gds", TIE_BASE))

    assert code != 0
    assert "metal_spacing_margin_um" not in figures


# INPUTS
def test_missing_gds_fails(tmp_path):
    code, figures = run_rules(tmp_path / "absent.gds")

    assert code != 0
    assert figures == {}


def test_text_file_as_gds_fails(tmp_path):
    path = tmp_path / "text.gds"
    path.write_text("lu_b_distance_um = 1.0\n")
    code, figures = run_rules(path)

    assert code != 0
    assert figures == {}


def test_truncated_gds_fails(tmp_path):
    whole = write_gds(tmp_path / "whole.gds", TIE_BASE + METAL_BASE).read_bytes()
    path = tmp_path / "cut.gds"
    path.write_bytes(whole[: len(whole) // 2])
    code, figures = run_rules(path)

    assert code != 0
    assert figures == {}


def test_wrong_top_cell_fails(tmp_path):
    path = write_gds(tmp_path / "named.gds", TIE_BASE + METAL_BASE)
    code, figures = run_rules(path, top="frelto")

    assert code != 0
    assert figures == {}
