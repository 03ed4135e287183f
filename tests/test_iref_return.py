import math

import pytest

from ngspice_batch import SpiceFailure, figures, run_deck, with_params, with_stand_in

BAND, EDGE = 0.4e-3, 10e-9


def recovery_ns(bump, tau):
    """Time from the edge's midpoint until a bump of the given size, rising through a first-order lag over the
    10 ns edge, has decayed into the band."""
    peak = abs(bump) * tau / EDGE * (1 - math.exp(-EDGE / tau))
    return (EDGE / 2 + tau * math.log(peak / BAND)) * 1e9


def stand_in():
    return with_stand_in("iref_return.sp", "reference_return.spice")


@pytest.mark.parametrize("powerup", [0, 1])
@pytest.mark.parametrize("bump, tau", [(0.05, 40e-9), (0.05, 80e-9), (-0.2, 20e-9)])
def test_recovery_reads_the_known_bump(tmp_path, powerup, bump, tau):
    output = run_deck(with_params(stand_in(), powerup=powerup, fast=1, bump=bump, tau=tau), tmp_path)

    assert figures(output, "t_iref_return_ns") == pytest.approx([recovery_ns(bump, tau)], abs=0.5)


def test_no_bump_reads_zero(tmp_path):
    output = run_deck(with_params(stand_in(), bump=0), tmp_path)

    assert figures(output, "t_iref_return_ns") == [0]


def test_bump_still_running_at_the_end_fails(tmp_path):
    with pytest.raises(SpiceFailure, match="still outside"):
        run_deck(with_params(stand_in(), bump=0.05, tau=1e-6), tmp_path)


def test_output_left_open_fails(tmp_path):
    deck = stand_in().replace("bout out vss", "bout unused vss")
    with pytest.raises(SpiceFailure, match="does not follow"):
        run_deck(deck, tmp_path)
