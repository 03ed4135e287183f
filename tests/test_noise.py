import math

import pytest

from ngspice_batch import SpiceFailure, figures, run_deck, with_params, with_stand_in

DECK = with_stand_in("noise.sp", "noise_two_rc.spice")
KT = 1.380649e-23 * 300.15
SOURCE = 50
LOAD = 2e-12


@pytest.mark.parametrize("first_resistance, first_capacitance, second_resistance", [
    (20e3, 2e-12, 5e3),
    (5e3, 2e-12, 1e3),
])
def test_two_rc_noise(tmp_path, first_resistance, first_capacitance, second_resistance):
    params = dict(first_resistance=first_resistance, first_capacitance=first_capacitance,
                  second_resistance=second_resistance)
    output = run_deck(with_params(DECK, **params), tmp_path)

    # The source resistor and the first resistor pass both poles, the second resistor only its own.
    first_pole = 1 / (2 * math.pi * first_resistance * first_capacitance)
    second_pole = 1 / (2 * math.pi * second_resistance * LOAD)

    def one_pole(frequency):
        return second_pole * math.atan(frequency / second_pole)

    def two_poles(frequency):
        scale = first_pole**2 * second_pole**2 / (second_pole**2 - first_pole**2)
        return scale * (math.atan(frequency / first_pole) / first_pole
                        - math.atan(frequency / second_pole) / second_pole)

    power = 4 * KT * ((SOURCE + first_resistance) * (two_poles(1e9) - two_poles(10e3))
                      + second_resistance * (one_pole(1e9) - one_pole(10e3)))
    assert figures(output, "vout_rms_uv") == pytest.approx([math.sqrt(power) * 1e6], rel=0.01)

    # Referred to the input, the second resistor is lifted by the first pole.
    density = 4 * KT * (SOURCE + first_resistance + second_resistance * (1 + (1e6 / first_pole) ** 2))
    assert figures(output, "vin_nv_1mhz") == pytest.approx([math.sqrt(density) * 1e9], rel=0.01)


def test_output_deaf_to_the_input_fails(tmp_path):
    with pytest.raises(SpiceFailure):
        run_deck(with_params(DECK, input_gain=0), tmp_path)
