import cmath
import math

import pytest

from ngspice_batch import SpiceFailure, figures, run_deck, with_params, with_stand_in

DECK = with_stand_in("loop.sp", "loop_two_pole.spice")


def loop_gain(frequency, gain, second_pole):
    """The stand-in's loop gain, with INN loading OUT in parallel with the 2 pF of the bench."""
    first_pole, input_resistance, output_resistance, load = 10e3, 10e3, 2e3, 2e-12
    s = 2j * math.pi * frequency
    amplifier = gain / ((1 + s / (2 * math.pi * first_pole)) * (1 + s / (2 * math.pi * second_pole)))
    output_load = 1 / (1 / input_resistance + s * load)
    return amplifier * output_load / (output_resistance + output_load)


def margin_and_crossover(gain, second_pole):
    low, high = 1e3, 10e9
    for _ in range(100):
        middle = math.sqrt(low * high)
        if abs(loop_gain(middle, gain, second_pole)) > 1:
            low = middle
        else:
            high = middle
    return 180 + math.degrees(cmath.phase(loop_gain(low, gain, second_pole))), low / 1e6


@pytest.mark.parametrize("gain, second_pole", [(1000, 20e6), (300, 5e6)])
def test_two_pole_loop_reads_its_margin_and_crossover(tmp_path, gain, second_pole):
    params = dict(gain_250=gain, gain_650=gain, second_pole_250=second_pole, second_pole_650=second_pole)
    output = run_deck(with_params(DECK, **params), tmp_path)

    margin, crossover = margin_and_crossover(gain, second_pole)
    assert figures(output, "pm_deg") == pytest.approx([margin] * 2, abs=0.05)
    assert figures(output, "ugf_mhz") == pytest.approx([crossover] * 2, rel=1e-3)


@pytest.mark.parametrize("low_common_mode, high_common_mode", [
    ((1000, 15e6), (600, 60e6)),
    ((600, 60e6), (1000, 15e6)),
])
def test_unequal_common_modes_read_in_order(tmp_path, low_common_mode, high_common_mode):
    params = dict(gain_250=low_common_mode[0], second_pole_250=low_common_mode[1],
                  gain_650=high_common_mode[0], second_pole_650=high_common_mode[1])
    output = run_deck(with_params(DECK, **params), tmp_path)

    low, high = margin_and_crossover(*low_common_mode), margin_and_crossover(*high_common_mode)
    assert abs(low[0] - high[0]) > 10
    assert figures(output, "pm_deg") == pytest.approx([low[0], high[0]], abs=0.05)
    assert figures(output, "ugf_mhz") == pytest.approx([low[1], high[1]], rel=1e-3)


@pytest.mark.parametrize("params, failing_measure", [
    (dict(gain_250=0.5, gain_650=0.5), "crossover_250"),
    (dict(gain_250=0.5), "crossover_250"),
    (dict(gain_650=0.5), "crossover_650"),
])
def test_loop_below_0db_fails(tmp_path, params, failing_measure):
    with pytest.raises(SpiceFailure, match=failing_measure):
        run_deck(with_params(DECK, **params), tmp_path)
