import math

import pytest

from ngspice_batch import SpiceFailure, figures, run_deck, with_params, with_stand_in

VDD, BAND, RAMP = 3.3, 0.4e-3, 1e-9


def bump(amplitude, tau):
    """Recovery time from the edge's midpoint and peak error of amplitude x VDD decaying with tau after a
    1 ns ramp."""
    peak = amplitude * VDD * tau / RAMP * (1 - math.exp(-RAMP / tau))
    end_of_ramp = peak
    recovery = RAMP / 2 + tau * math.log(end_of_ramp / BAND)
    return recovery * 1e9, peak * 1e3


@pytest.mark.parametrize("fast, slow", [((0.02, 8e-9), (0.01, 30e-9)), ((0.01, 30e-9), (0.02, 8e-9))])
def test_each_direction_reads_its_own_bump(tmp_path, fast, slow):
    deck = with_stand_in("modeswitch.sp", "mode_bumps.spice")
    output = run_deck(with_params(deck, bump_fast=fast[0], tau_fast=fast[1], bump_slow=slow[0], tau_slow=slow[1]),
                      tmp_path)

    recovery_fast, peak_fast = bump(*fast)
    recovery_slow, peak_slow = bump(*slow)
    assert figures(output, "t_recover_ns") == pytest.approx([recovery_fast], abs=0.3)
    assert figures(output, "t_recover_slow_ns") == pytest.approx([recovery_slow], abs=0.3)
    assert figures(output, "excursion_to_fast_mv") == pytest.approx([peak_fast], rel=0.01)
    assert figures(output, "excursion_to_slow_mv") == pytest.approx([peak_slow], rel=0.01)


def test_no_bump_reads_zero(tmp_path):
    deck = with_stand_in("modeswitch.sp", "mode_bumps.spice")
    output = run_deck(with_params(deck, bump_fast=0, bump_slow=0), tmp_path)

    assert figures(output, "t_recover_ns") == [0]
    assert figures(output, "t_recover_slow_ns") == [0]


def test_output_left_open_fails(tmp_path):
    deck = with_stand_in("modeswitch.sp", "mode_bumps.spice").replace("bout out vss", "bout unused vss")
    with pytest.raises(SpiceFailure, match="does not follow"):
        run_deck(deck, tmp_path)
