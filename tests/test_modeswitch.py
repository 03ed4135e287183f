import math

import pytest

from ngspice_batch import SpiceFailure, figures, run_deck, with_params, with_stand_in

VDD, BAND, RAMP = 3.3, 0.4e-3, 1e-9
PULSE_EDGES = "+ {pulse_start} 0 {pulse_start + 1n} {vdd} {pulse_start + pulse_width} {vdd} {pulse_start + pulse_width + 1n} 0)"


def bump(amplitude, tau):
    """Recovery time from the edge's midpoint and peak error of amplitude x VDD decaying with tau after a
    1 ns ramp."""
    peak = amplitude * VDD * tau / RAMP * (1 - math.exp(-RAMP / tau))
    end_of_ramp = peak
    recovery = RAMP / 2 + tau * math.log(end_of_ramp / BAND)
    return recovery * 1e9, peak * 1e3


def stand_in_deck():
    return with_stand_in("modeswitch.sp", "mode_bumps.spice")


def with_mode_edges(deck, edges):
    """The deck with the pulse's MODE edges replaced, which must be found."""
    changed = deck.replace(PULSE_EDGES, edges)
    assert changed != deck, "the bench's pulse edges were not found"
    return changed


@pytest.mark.parametrize("fast, slow", [((0.02, 8e-9), (0.01, 30e-9)), ((0.01, 30e-9), (0.02, 8e-9))])
def test_each_direction_reads_its_own_bump(tmp_path, fast, slow):
    output = run_deck(with_params(stand_in_deck(), bump_fast=fast[0], tau_fast=fast[1], bump_slow=slow[0],
                                  tau_slow=slow[1]), tmp_path)

    recovery_fast, peak_fast = bump(*fast)
    recovery_slow, peak_slow = bump(*slow)
    assert figures(output, "t_recover_ns") == pytest.approx([recovery_fast], abs=0.3)
    assert figures(output, "t_recover_slow_single_ns") == pytest.approx([recovery_slow], abs=0.3)
    assert figures(output, "t_recover_slow_pulse_ns") == pytest.approx([recovery_slow], abs=0.3)
    assert figures(output, "t_recover_slow_ns") == pytest.approx([recovery_slow], abs=0.3)
    assert figures(output, "excursion_to_fast_mv") == pytest.approx([peak_fast], rel=0.01)
    assert figures(output, "excursion_to_slow_mv") == pytest.approx([peak_slow], rel=0.01)
    assert figures(output, "excursion_after_pulse_mv") == pytest.approx([peak_slow], rel=0.01)


@pytest.mark.parametrize("single, pulse", [((0.02, 30e-9), (0.01, 20e-9)), ((0.01, 20e-9), (0.02, 30e-9))])
def test_worse_return_to_slow_is_taken(tmp_path, single, pulse):
    output = run_deck(with_params(stand_in_deck(), bump_slow=single[0], tau_slow=single[1], bump_pulse=pulse[0],
                                  tau_pulse=pulse[1]), tmp_path)

    recovery_single, peak_single = bump(*single)
    recovery_pulse, peak_pulse = bump(*pulse)
    assert figures(output, "t_recover_slow_single_ns") == pytest.approx([recovery_single], abs=0.3)
    assert figures(output, "t_recover_slow_pulse_ns") == pytest.approx([recovery_pulse], abs=0.3)
    assert figures(output, "t_recover_slow_ns") == pytest.approx([max(recovery_single, recovery_pulse)], abs=0.3)
    assert figures(output, "excursion_after_pulse_mv") == pytest.approx([peak_pulse], rel=0.01)


def test_no_bump_reads_zero(tmp_path):
    output = run_deck(with_params(stand_in_deck(), bump_fast=0, bump_slow=0, bump_pulse=0), tmp_path)

    assert figures(output, "t_recover_ns") == [0]
    assert figures(output, "t_recover_slow_single_ns") == [0]
    assert figures(output, "t_recover_slow_pulse_ns") == [0]
    assert figures(output, "t_recover_slow_ns") == [0]


def test_output_left_open_fails(tmp_path):
    deck = stand_in_deck().replace("bout out vss", "bout unused vss")
    with pytest.raises(SpiceFailure, match="does not follow"):
        run_deck(deck, tmp_path)


def test_pulse_that_never_comes_fails(tmp_path):
    deck = with_mode_edges(stand_in_deck(), ")")
    with pytest.raises(SpiceFailure, match="not high"):
        run_deck(deck, tmp_path)


def test_pulse_that_never_ends_fails(tmp_path):
    deck = with_mode_edges(stand_in_deck(), "+ {pulse_start} 0 {pulse_start + 1n} {vdd})")
    with pytest.raises(SpiceFailure, match="not low"):
        run_deck(deck, tmp_path)
