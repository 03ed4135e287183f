import math

import numpy as np
import pytest

from ngspice_batch import SpiceFailure, figures, run_deck, with_params, with_stand_in

DECK = with_stand_in("psrr.sp", "psrr_divider.spice")
POINTS = {"psrr_db_1khz": 1e3, "psrr_db_100khz": 100e3, "psrr_db_1mhz": 1e6, "psrr_db_10mhz": 10e6}
FAST = dict(upper=99e3, lower=1e3, capacitance=5e-12)
SLOW = dict(upper=9e3, lower=1e3, capacitance=20e-12)


def rejection_db(frequency, upper, lower, capacitance):
    """20 log10 of VDD over its share at the divider's tap, which OUT carries."""
    upper_impedance = upper / (1 + 2j * math.pi * frequency * upper * capacitance)
    return 20 * math.log10(abs((upper_impedance + lower) / lower))


def divider_params(fast, slow):
    params = {}
    for mode, divider in (("fast", fast), ("slow", slow)):
        params.update({f"{mode}_{key}": value for key, value in divider.items()})
    return params


# Both dividers sit in the stand-in at once, and their figures differ at every point, so a bench
# that read the other mode or mixed up its frequencies would see the other numbers.
@pytest.mark.parametrize("fast, divider", [(1, FAST), (0, SLOW)])
def test_divider_reads_its_rejection(tmp_path, fast, divider):
    output = run_deck(with_params(DECK, fast=fast, **divider_params(FAST, SLOW)), tmp_path)

    for name, frequency in POINTS.items():
        assert figures(output, name) == pytest.approx([rejection_db(frequency, **divider)], abs=0.05), name

    # The curve file spans 1 Hz to 1 GHz and agrees with the divider everywhere.
    with open(tmp_path / "psrr.dat") as curve:
        assert curve.readline().split() == ["frequency", "psrr_db"]
        frequency, rejection = np.loadtxt(curve, unpack=True)
    assert frequency[0] == pytest.approx(1) and frequency[-1] == pytest.approx(1e9)
    expected = [rejection_db(one, **divider) for one in frequency]
    assert rejection == pytest.approx(expected, abs=1e-3)


def test_output_deaf_to_the_input_fails(tmp_path):
    with pytest.raises(SpiceFailure, match="does not follow"):
        run_deck(with_params(DECK, input_gain=0), tmp_path)


def test_floating_output_fails(tmp_path):
    # The stand-in drives a net of its own in place of OUT, which then floats on the load.
    deck = DECK.replace("eout out coupling", "eout out_open coupling")
    assert deck != DECK
    with pytest.raises(SpiceFailure):
        run_deck(deck, tmp_path)
