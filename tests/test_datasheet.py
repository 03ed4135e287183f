import json
import sys

import pytest

from ngspice_batch import ROOT

sys.path.insert(0, str(ROOT / "doc"))

import datasheet  # noqa: E402
from record import RunFailure  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def source(tmp_path, lines):
    folder = tmp_path / "build" / "signoff" / "frelto" / "spec"
    folder.mkdir(parents=True)
    (folder / "values.csv").write_text(HEADER + "".join(line + "\n" for line in lines))
    return datasheet.Source(tmp_path, "build/signoff/frelto", "signoff run signoff/frelto.toml")


def test_worst_of_each_corner_then_the_span(tmp_path):
    # Two figures a corner in both orders, so the worse of each is found whichever comes first.
    values = datasheet.read_values(source(tmp_path, [
        "settle_fast,tt fast=1,24.4,ns,configured", "settle_fast,tt fast=1,20.0,ns,configured",
        "settle_fast,slow_hot fast=1,28.0,ns,configured", "settle_fast,slow_hot fast=1,31.3,ns,configured",
        "settle_fast,fast_cold fast=0,90.0,ns,configured"]))
    assert datasheet.span(values, "settle_fast", "1", max) == (24.4, 24.4, 31.3, 2)
    assert datasheet.span(values, "settle_fast", "1", min) == (20.0, 20.0, 28.0, 2)


def test_modes_and_rows_without_a_mode_are_kept_apart(tmp_path):
    values = datasheet.read_values(source(tmp_path, [
        "gain,tt fast=1,88.9,dB,configured", "gain,tt fast=0,102.8,dB,configured",
        "mode_recovery,tt,66.3,ns,configured", "offset,\"tt fast=0, sigma of 30 samples\",1.94,mV,configured"]))
    assert datasheet.span(values, "gain", "0", min) == (102.8, 102.8, 102.8, 1)
    assert datasheet.span(values, "mode_recovery", None, max)[1] == 66.3
    assert datasheet.span(values, "offset", "0", max)[1] == 1.94


@pytest.mark.parametrize("lines, row, message", [
    (["gain,slow_hot fast=1,85.7,dB,configured"], "gain", "no figure at tt"),
    (["gain,tt fast=1,88.9,dB,configured"], "phase_margin", "no phase_margin row"),
    (["gain,tt fast=1,8x.9,dB,configured"], "gain", "not a number"),
])
def test_a_missing_or_garbled_figure_fails(tmp_path, lines, row, message):
    with pytest.raises(RunFailure, match=message):
        datasheet.span(datasheet.read_values(source(tmp_path, lines)), row, "1", min)


def test_a_missing_values_file_fails(tmp_path):
    with pytest.raises(RunFailure, match="values.csv"):
        datasheet.read_values(datasheet.Source(tmp_path, "build/signoff/frelto", "signoff run"))


# MISMATCH RUN
def state_file(tmp_path, text):
    path = tmp_path / "state.json"
    path.write_text(text)
    return path


@pytest.mark.parametrize("changes, expected", [
    ("", "commit 9d7d52d"),
    (" circuits/frelto_fc.spice | 2 +-\n 1 file changed", "commit 9d7d52d with uncommitted changes"),
])
def test_mismatch_commit_from_the_state_file(tmp_path, changes, expected):
    text = json.dumps({"commit": "9d7d52d", "changes": changes, "time": "2026-12-25 18:18 UTC"})
    assert datasheet.mismatch_commit(state_file(tmp_path, text)) == expected


@pytest.mark.parametrize("text", [
    '{"commit": "9d7d52d", "changes": ""',
    '{"changes": "", "time": "2026-12-25 18:18 UTC"}',
    '{"commit": "9d7d52d"}',
    '{"commit": "", "changes": ""}',
    '{"commit": "HEAD", "changes": ""}',
    '["9d7d52d"]',
])
def test_a_garbled_state_file_fails(tmp_path, text):
    with pytest.raises(RunFailure, match="which commit"):
        datasheet.mismatch_commit(state_file(tmp_path, text))


def test_a_missing_state_file_fails(tmp_path):
    with pytest.raises(RunFailure, match="make mismatch"):
        datasheet.mismatch_commit(tmp_path / "state.json")


def mismatch_runs(tmp_path, offsets):
    for mode, values in offsets.items():
        for sample, value in enumerate(values, start=1):
            folder = (tmp_path / f"build/sweeps/mismatch/offset/tt_fast_{mode}/spec/offset"
                      / f"tt_fast_{mode}.0_sample_{sample}")
            folder.mkdir(parents=True)
            (folder / "run.log").write_text(f"vos_mv = {value}\n")
            (folder / "cells.spice").write_text("* frelto\n.subckt frelto\n.ends\n")


def test_offset_histogram_names_the_commit_of_its_run(tmp_path, monkeypatch):
    # Unequal spreads in the two modes, so a swapped legend shows.
    mismatch_runs(tmp_path, {"1": [1.0, 3.0], "0": [-2.0, 2.0]})
    state = state_file(tmp_path, json.dumps({"commit": "9d7d52d", "changes": ""}))
    monkeypatch.setattr(datasheet.record, "OFFSET_SAMPLES", 2)
    monkeypatch.setattr(datasheet, "MISMATCH_RUNS", {mode: datasheet.Source(
        tmp_path, f"build/sweeps/mismatch/offset/tt_fast_{mode}", "make mismatch") for mode in ("1", "0")})
    monkeypatch.setattr(datasheet, "MISMATCH_STATE", state)
    figures = []
    monkeypatch.setattr(datasheet, "save", lambda figure, name: figures.append((figure, name)))

    datasheet.offset_plot()

    ((figure, name),) = figures
    axis = figure.axes[0]
    assert name == "offset.png"
    assert axis.get_title().splitlines()[1] == "schematic, make mismatch on commit 9d7d52d, tt"
    assert [text.get_text() for text in axis.get_legend().get_texts()] == [
        "fast mode, sigma 1.41 mV", "slow mode, sigma 2.83 mV"]
    datasheet.plt.close(figure)


def test_offset_histogram_without_its_state_file_fails(tmp_path, monkeypatch):
    mismatch_runs(tmp_path, {"1": [1.0, 3.0], "0": [-2.0, 2.0]})
    monkeypatch.setattr(datasheet.record, "OFFSET_SAMPLES", 2)
    monkeypatch.setattr(datasheet, "MISMATCH_RUNS", {mode: datasheet.Source(
        tmp_path, f"build/sweeps/mismatch/offset/tt_fast_{mode}", "make mismatch") for mode in ("1", "0")})
    monkeypatch.setattr(datasheet, "MISMATCH_STATE", tmp_path / "build/sweeps/mismatch/state.json")
    with pytest.raises(RunFailure, match="state.json"):
        datasheet.offset_plot()
