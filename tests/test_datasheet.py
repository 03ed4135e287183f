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
