import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sweeps"))

import record  # noqa: E402
from record import RunFailure  # noqa: E402

CASE = ROOT / "tests" / "cases" / "signoff_sim"


# WORST OF TWO EDGES
@pytest.mark.parametrize("edges", [[21.5, 12.25], [12.25, 21.5]])
def test_worst_settling_takes_the_slower_edge(edges):
    assert record.worst_settling(edges) == 21.5


@pytest.mark.parametrize("edges", [[], [21.5], [21.5, 12.25, 30.0]])
def test_worst_settling_needs_both_edges(edges):
    with pytest.raises(RunFailure):
        record.worst_settling(edges)


# LEAST OF A GRID
@pytest.mark.parametrize("position", range(9))
def test_least_finds_the_low_point_anywhere_in_the_grid(position):
    grid = [95.0 + index for index in range(9)]
    grid[position] = 58.5
    assert record.least(grid, 9) == 58.5
    assert record.least(list(reversed(grid)), 9) == 58.5


def test_least_of_a_short_grid_fails():
    with pytest.raises(RunFailure, match="8 values instead of 9"):
        record.least([90.0] * 8, 9)


# SIGMA
def test_spread_uses_the_sample_sigma():
    mean, sigma, worst = record.spread([1.0, -3.0, 2.0, 4.0])
    assert mean == pytest.approx(1.0)
    assert sigma == pytest.approx(math.sqrt(26 / 3))
    assert worst == 4.0


@pytest.mark.parametrize("values", [[-5.0, 4.0], [4.0, -5.0]])
def test_spread_worst_is_farthest_from_zero_with_its_sign(values):
    assert record.spread(values)[2] == -5.0


def test_spread_of_one_sample_fails():
    with pytest.raises(RunFailure):
        record.spread([1.0])


# READING LOGS AND OUTPUT
def test_printed_values_in_order():
    text = "t_settle_ns = 1.6014020000e+01\nexit_rising = 2.6e-08\nt_settle_ns = 1.9658700000e+01\n"
    assert record.printed_values(text, "t_settle_ns") == [16.01402, 19.6587]


@pytest.mark.parametrize("line", ["t_settle_ns = nan", "t_settle_ns = 1.2.3", "t_settle_ns =", "t_settle_ns = 4e"])
def test_garbled_value_fails(line):
    with pytest.raises(RunFailure, match="unreadable"):
        record.printed_values(f"t_settle_ns = 12.0\n{line}\n", "t_settle_ns")


@pytest.mark.parametrize("output", ["", "SIGNOFF ERROR: the deck of bench settle never uses {fast}\n",
                                    "settle tt fast=1.0: t_settle_ns=16.0..19.7\n"])
def test_output_without_run_folder_fails(output):
    with pytest.raises(RunFailure, match="no run folder"):
        record.read_summary(output)


def test_summary_keeps_failures_and_garbled_lines():
    output = (CASE / "settle.out").read_text() + "settle tt fast=1.0: t_settle_ns=nan\n"
    folder, verdicts = record.read_summary(output)
    assert folder == Path("tests/cases/signoff_sim/spec")
    assert verdicts[("settle", "ss_3v6_cold", "1")] is None
    assert verdicts[("settle", "ff_3v0_hot", "1")].startswith("ngspice: Error: falling")
    assert verdicts[("settle", "tt", "1")] == "t_settle_ns=nan"


# ROWS
def test_crossing_rows_keep_every_corner_and_mode():
    rows = record.crossing_rows("settle", (CASE / "settle.out").read_text())
    assert [(corner, mode) for corner, mode, _, _ in rows] == [
        (corner, mode) for corner in record.CROSSINGS for mode in ["1", "0"]]

    by_key = {(corner, mode): (figures, failure) for corner, mode, figures, failure in rows}
    assert by_key[("ss_3v6_cold", "1")] == ([21.5], None)
    assert by_key[("ss_3v6_cold", "0")] == ([275.0], None)
    assert by_key[("ff_3v0_hot", "1")][0] is None
    assert "still outside" in by_key[("ff_3v0_hot", "1")][1]
    assert by_key[("ff_3v0_hot", "0")] == (None, "1 settling times, not one for each edge")
    assert by_key[("tt_3v0_hot", "1")] == (None, "signoff sim printed no result for this run")


def test_missing_output_fails_every_row():
    rows = record.crossing_rows("loop", "")
    assert len(rows) == 2 * len(record.CROSSINGS)
    assert all(figures is None and "no run folder" in failure for _, _, figures, failure in rows)


def test_sample_rows_and_a_garbled_sample():
    rows = dict((mode, (values, failure)) for mode, values, failure in
                record.sample_rows("offset", (CASE / "offset.out").read_text(), 4, ["1", "0"]))
    assert rows["1"] == ([1.0, -3.0, 2.0, 4.0], None)
    assert rows["0"][0] is None
    assert rows["0"][1].startswith("1 of 4 samples failed, first sample 3: unreadable")


def test_a_missing_sample_fails_its_row():
    rows = record.sample_rows("offset", (CASE / "offset.out").read_text(), 5, ["1"])
    assert rows == [("1", None, rows[0][2])]
    assert "sample 5: no log" in rows[0][2]


# LEAST MARGIN
@pytest.mark.parametrize("order", [1, -1])
def test_tightest_settling_is_against_its_own_limit(order):
    rows = [("ff_wcs_hot", "1", [30.0], None), ("ss_bcs_hot", "0", [350.0], None), ("tt_3v0_hot", "1", None, "run failed")]
    rows = rows[::order]
    pick = record.tightest(rows, lambda row: record.SETTLE_LIMIT_NS[row[1]] / row[2][0])
    assert pick[0] == "ss_bcs_hot"


@pytest.mark.parametrize("order", [1, -1])
def test_summary_counts_failed_and_missed_rows(order):
    settle = [("ff_wcs_hot", "1", [41.0], None), ("ss_bcs_hot", "0", None, "no log")][::order]
    loop = [("ff_wcs_hot", "1", [54.9, 40.0], None), ("ss_bcs_hot", "0", [70.0, 8.0], None)][::order]
    gain = [("ff_wcs_hot", "1", [60.0], None)]
    lines = record.crossings_summary(settle, loop, gain)
    assert lines[0] == "Of 5 runs, 1 failed and 2 miss their limit (marked fail below)."
    assert "- Phase margin: 54.9 deg at ff_wcs_hot in fast mode" in lines
