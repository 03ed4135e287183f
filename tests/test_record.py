import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sweeps"))

import record  # noqa: E402
from record import Run  # noqa: E402

CASES = ROOT / "tests" / "cases" / "sweeps"
SETTLE = Run("crossings", "schematic", "settle", "ss_3v6_cold", "1")
MISSED = Run("crossings", "schematic", "settle", "ff_wcs_hot", "1")
OFFSET = Run("mismatch", "schematic", "offset", "tt", "1", 3)
SETTLE_SAMPLES = Run("mismatch", "schematic", "settle", "tt", "1", 3)


@pytest.fixture(scope="module")
def rows():
    return record.read_rows(record.CONFIGS["schematic"])


@pytest.fixture
def base(tmp_path):
    """The recorded and drawn run folders, where the printed output names them."""
    shutil.copytree(CASES / "probe", tmp_path / "build" / "sweeps" / "probe")
    shutil.copytree(CASES / "drawn", tmp_path / "build" / "sweeps" / "drawn")
    return tmp_path


def output(name):
    return (CASES / name).read_text()


def read(run, text, rows, base):
    return record.read_run(run, text, *rows, base)


# CONFIGURATION
def test_rows_come_from_the_locked_limits_and_the_project(rows):
    found, typical = rows
    assert typical == "tt"
    assert found["settle_fast"]["at"] == {"fast": 1}
    assert found["function_tt"]["corners"] == ["tt"]
    assert found["offset"]["samples"] == 30
    assert "helper_overshoot" in found


def test_both_sweep_configurations_hold_every_crossing():
    for path in record.CONFIGS.values():
        corners, _ = record.configuration(path)
        names = [corner["name"] for corner in corners]
        assert set(record.CROSSINGS) <= set(names)
        assert len(names) == len(set(names))


@pytest.mark.parametrize("corner, mode, reason", [
    ("ss_3v6_cold", "1", ""),
    ("ss_3v6_cold", "0", "it holds at fast = 1 only"),
    ("tt", "1", ""),
])
def test_conditions_of_a_row_with_one_mode(rows, corner, mode, reason):
    found, typical = rows
    assert record.outside(found["settle_fast"], corner, {"fast": mode}, typical) == reason


def test_own_corners_and_a_sampled_row_at_the_typical_corner(rows):
    found, typical = rows
    assert record.outside(found["function_tt"], "ss_3v6_cold", {"fast": "1"}, typical) == "its own corners are tt only"
    assert record.outside(found["offset"], "ff_wcs_hot", {"fast": "0"}, typical) == "its own corners are tt only"
    assert record.outside(found["offset"], "tt", {"fast": "0"}, typical) == ""
    assert record.outside(found["mode_recovery"], "tt", {"fast": "1"}, typical) == "it sets no fast"


# RECORDED RUNS
def test_a_met_row_in_signoffs_words(rows, base):
    found = read(SETTLE, output("settle_ss_3v6_cold_fast_1.out"), rows, base)
    assert found.failures == []
    assert found.rows == [{"name": "settle_fast", "verdict": "met on the schematic", "figure": "21.6619 ns",
                           "limit": "at most 40", "values": "2 values from 20.618 to 21.662"}]
    assert found.netlist == "Schematic of frelto"


def test_rows_outside_their_own_conditions_are_left_out(rows, base):
    found = read(SETTLE, output("settle_ss_3v6_cold_fast_1.out"), rows, base)
    assert found.left_out == [("function_tt", "its own corners are tt only"),
                              ("settle_slow", "it holds at fast = 0 only")]


def test_a_missed_row_in_signoffs_words(rows, base):
    found = read(MISSED, output("drawn/settle_missed.out"), rows, base)
    assert found.failures == []
    assert found.rows == [{"name": "settle_fast", "verdict": "missed on the schematic", "figure": "41.3 ns",
                           "limit": "at most 40", "values": "2 values from 30.41 to 41.3, 1 outside"}]
    # The missed function_tt line is outside its own corners and the met settle_slow line outside its mode.
    assert [name for name, _ in found.left_out] == ["function_tt", "settle_slow"]


def test_a_sampled_row_with_its_statistic(rows, base):
    found = read(OFFSET, output("offset_tt_fast_1_samples_3.out"), rows, base)
    assert found.failures == []
    assert found.rows == [{"name": "offset", "verdict": "met on the schematic", "figure": "3.690919 mV",
                           "limit": "at most 4", "values": "sigma of 3 samples"}]
    assert found.printed["samples"]["vos_mv"] == "vos_mv=-2.546..4.6827(sigma 3.69)"


def test_a_sampled_run_with_no_verdict_over_its_samples(rows, base):
    found = read(SETTLE_SAMPLES, output("drawn/settle_samples.out"), rows, base)
    assert found.failures == []
    assert [row["name"] for row in found.rows] == ["function_tt", "settle_fast"]
    text = "\n".join(record.sample_lines([found]))
    assert "fast mode, 3 samples: t_settle_ns=17.9..21.05(sigma 1.19)" in text
    assert "no row verdict over the 3 samples" in text


def test_a_sampled_row_verdict_gets_no_such_note(rows, base):
    found = read(OFFSET, output("offset_tt_fast_1_samples_3.out"), rows, base)
    assert "no row verdict" not in "\n".join(record.sample_lines([found]))


# FAILURES
def test_empty_output_fails(rows, base):
    assert read(SETTLE, "", rows, base).failures == ["signoff sim printed nothing"]


def test_output_without_its_last_line_fails(rows, base):
    text = output("settle_ss_3v6_cold_fast_1.out").rsplit("Not a sign-off", 1)[0]
    (failure,) = read(SETTLE, text, rows, base).failures
    assert failure.startswith("signoff sim printed no run folder")


def test_a_missing_run_folder_fails(rows, tmp_path):
    found = read(SETTLE, output("settle_ss_3v6_cold_fast_1.out"), rows, tmp_path)
    assert found.failures == ["the run folder build/sweeps/probe/settle/spec is missing"]


def test_a_missing_run_log_fails(rows, base):
    (base / "build/sweeps/probe/offset/spec/offset/tt_fast_1.0_sample_2/run.log").unlink()
    (failure,) = read(OFFSET, output("offset_tt_fast_1_samples_3.out"), rows, base).failures
    assert failure == ("1 of 3 runs failed, first no run log at "
                       "build/sweeps/probe/offset/spec/offset/tt_fast_1.0_sample_2/run.log")


def test_a_row_over_fewer_samples_than_asked_fails(rows, base):
    found = read(Run("mismatch", "schematic", "offset", "tt", "1", 4), output("offset_tt_fast_1_samples_3.out"), rows, base)
    assert found.rows == []
    assert found.failures == [
        "1 of 4 runs failed, first no run log at build/sweeps/probe/offset/spec/offset/tt_fast_1.0_sample_4/run.log",
        "row offset printed over 3 samples, not over 4"]


def test_an_ngspice_error_in_a_run_log_fails(rows, base):
    log = base / "build/sweeps/probe/settle/spec/settle/ss_3v6_cold_fast_1.0/run.log"
    log.write_text(log.read_text() + "Error: measure t_settle_ns failed!\n")
    (failure,) = read(SETTLE, output("settle_ss_3v6_cold_fast_1.out"), rows, base).failures
    assert failure.endswith("run.log: Error: measure t_settle_ns failed!")


def test_a_run_that_gave_no_figure_fails(rows, base):
    found = read(SETTLE, output("drawn/settle_fault.out"), rows, base)
    assert found.rows == []
    assert [failure.split(";")[0] for failure in found.failures] == [
        "settle at ss_3v6_cold fast=1.0: ngspice: Error: no such vector t_settle_ns",
        "row settle_fast, not measured: 1 of 1 runs gave no value: at ss_3v6_cold fast=1.0, ngspice: Error: "
        "no such vector t_settle_ns"]
    assert [name for name, _ in found.left_out] == ["function_tt", "settle_slow"]


def test_a_garbled_row_line_fails(rows, base):
    found = read(SETTLE, output("drawn/settle_garbled.out"), rows, base)
    assert found.rows == []
    assert found.failures == ["unreadable row line: row settle_fast, met on the schematic: 21.6619 ns at "
                              "ss_3v6_cold fast=1.0; 2 values from 20.618 to 21.662"]


def test_a_row_that_signoff_left_unprinted_fails(rows, base):
    text = "".join(line for line in output("settle_ss_3v6_cold_fast_1.out").splitlines(keepends=True)
                   if not line.startswith("row settle_fast"))
    assert read(SETTLE, text, rows, base).failures == ["signoff sim printed no line for row settle_fast"]


def test_the_output_of_another_run_fails(rows, base):
    failures = read(MISSED, output("settle_ss_3v6_cold_fast_1.out"), rows, base).failures
    assert failures[:2] == ["figures printed at ss_3v6_cold fast=1.0, not at ff_wcs_hot fast=1.0",
                            "signoff sim printed no figures of settle at ff_wcs_hot fast=1.0"]
    assert "row settle_fast printed at ss_3v6_cold fast=1.0, not at ff_wcs_hot fast=1.0" in failures


def test_failed_runs_are_counted_in_the_document(rows, base, tmp_path):
    runs = [SETTLE, MISSED]
    outputs = {SETTLE: output("settle_ss_3v6_cold_fast_1.out"), MISSED: ""}
    records = record.read_part(runs, outputs, {"exit": {}}, base)
    document = tmp_path / "corners.md"
    assert record.record_part("crossings", records, None, document) == 1
    text = document.read_text()
    assert "Of the 2 runs, 1 failed (marked failed in the tables)." in text
    assert "| ff_wcs_hot | fast | | failed: signoff sim printed nothing | | | |" in text


def test_an_error_exit_fails_a_run(rows, base):
    outputs = {SETTLE: output("settle_ss_3v6_cold_fast_1.out")}
    (found,) = record.read_part([SETTLE], outputs, {"exit": {SETTLE.key: 2}}, base)
    assert found.failures == ["signoff sim exited with 2"]
    (found,) = record.read_part([SETTLE], outputs, {"exit": {SETTLE.key: 1}}, base)
    assert found.failures == []


# UNEQUAL FIGURES
@pytest.mark.parametrize("order", [1, -1])
def test_each_figure_stays_with_its_run_and_none_is_picked(rows, base, order):
    records = [read(SETTLE, output("settle_ss_3v6_cold_fast_1.out"), rows, base),
               read(MISSED, output("drawn/settle_missed.out"), rows, base)][::order]
    lines, failed = record.crossings_section(None, records, "schematic")
    assert failed == 0
    settling = [line for line in lines if line.startswith("| ") and "settle_fast" in line]
    assert settling == [
        "| ss_3v6_cold | fast | settle_fast | met on the schematic | 21.6619 ns | at most 40 | 2 values from 20.618 to 21.662 |",
        "| ff_wcs_hot | fast | settle_fast | missed on the schematic | 41.3 ns | at most 40 | 2 values from 30.41 to 41.3, 1 outside |"]
    assert any(line.startswith("All 2 runs gave their figures. At the rows' own conditions signoff printed "
                               "2 verdicts: 1 met and 1 missed.") for line in lines)
    assert not any("least" in line.lower() for line in lines)


@pytest.mark.parametrize("order", [1, -1])
def test_the_section_does_not_depend_on_the_order_of_runs(rows, base, order):
    records = [read(SETTLE, output("settle_ss_3v6_cold_fast_1.out"), rows, base),
               read(MISSED, output("drawn/settle_missed.out"), rows, base)]
    assert (record.crossings_section(None, records[::order], "schematic")
            == record.crossings_section(None, records, "schematic"))


def test_left_out_rows_are_listed_with_their_reason(rows, base):
    records = [read(SETTLE, output("settle_ss_3v6_cold_fast_1.out"), rows, base),
               read(MISSED, output("drawn/settle_missed.out"), rows, base)]
    lines = record.left_out_lines(records)
    assert "- function_tt, in fast mode at every corner: its own corners are tt only." in lines
    assert "- settle_slow, in fast mode at every corner: it holds at fast = 0 only." in lines

