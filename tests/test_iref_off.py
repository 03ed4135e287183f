import math

import pytest

from ngspice_batch import SpiceFailure, figures, run_deck, with_params, with_stand_in

REFERENCE, EDGE, OFF_TIME, DELAY, WINDOW = 10e-6, 10e-9, 1e-6, 10e-6, 500e-9


def lagged_supply_ua(gain, tau, off_current):
    """Mean supply current over the bench's window for a first-order lag of the reference, which falls
    linearly over EDGE from OFF_TIME."""
    after_edge = tau / EDGE * (math.exp(EDGE / tau) - 1)
    start, end = DELAY - WINDOW, DELAY
    mean = after_edge * tau / WINDOW * (math.exp(-start / tau) - math.exp(-end / tau))
    return (gain * REFERENCE * mean + off_current) * 1e6


@pytest.mark.parametrize("fast", [1, 0])
@pytest.mark.parametrize("gain, tau, off_current", [(20, 2e-6, 0.3e-6), (40, 3e-6, 0.05e-6)])
def test_supply_reads_the_lagging_reference(tmp_path, fast, gain, tau, off_current):
    deck = with_stand_in("iref_off.sp", "reference_lag.spice")
    output = run_deck(with_params(deck, fast=fast, supply_gain=gain, tau=tau, off_current=off_current), tmp_path)

    assert figures(output, "idd_off_ua") == pytest.approx([lagged_supply_ua(gain, tau, off_current)], rel=2e-3)


def test_buffer_that_never_goes_off_reads_full_current(tmp_path):
    deck = with_stand_in("iref_off.sp", "reference_lag.spice").replace("v(iref) - v(lag)", "0.1 - v(lag)")
    output = run_deck(with_params(deck, supply_gain=20, off_current=0), tmp_path)

    assert figures(output, "idd_off_ua") == pytest.approx([20 * REFERENCE * 1e6], rel=1e-3)


def test_supply_left_open_fails(tmp_path):
    deck = with_stand_in("iref_off.sp", "reference_lag.spice").replace("gsupply vdd vss", "gsupply vss vss")
    with pytest.raises(SpiceFailure, match="not running"):
        run_deck(with_params(deck, supply_gain=20), tmp_path)
