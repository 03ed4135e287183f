import math

import pytest

from ngspice_batch import CASES, SpiceFailure, figures, run_deck, with_params

DECK = (CASES / "servo_vcvs.sp").read_text()


@pytest.mark.parametrize("gain, vdd", [(2000, 3.0), (500, 3.6)])
def test_servo_reads_known_gain_at_every_point(tmp_path, gain, vdd):
    output = run_deck(with_params(DECK, gain=gain, vdd=vdd), tmp_path)

    gains = figures(output, "gain_db")
    assert gains == pytest.approx([20 * math.log10(gain)] * 12, abs=0.01)

    # Grid order: output level outside, input common mode inside.
    targets = [level for level in (0.2, 0.45, vdd / 2, vdd - 0.3) for _ in range(3)]
    levels = figures(output, "servo_out_v")
    assert levels == pytest.approx([target * gain / (1 + gain) for target in targets], abs=1e-5)
    assert min(levels) == pytest.approx(0.2, rel=0.005)
    assert max(levels) == pytest.approx(vdd - 0.3, rel=0.005)


@pytest.mark.parametrize("gain", [-2000, -500])
def test_inverted_gain_reads_negative(tmp_path, gain):
    # The servo balances an inverting amplifier too, one part in 2000 past the target, so only the sign of the
    # figure shows that the loop around it is positive feedback.
    output = run_deck(with_params(DECK, gain=gain, vdd=3.3), tmp_path)

    gains = figures(output, "gain_db")
    assert gains == pytest.approx([-20 * math.log10(-gain)] * 12, abs=0.01)


def test_output_clamped_above_the_lowest_target_fails(tmp_path):
    with pytest.raises(SpiceFailure, match="servo left OUT"):
        run_deck(with_params(DECK, output_floor=0.3), tmp_path)


def test_gain_too_low_for_the_top_target_fails(tmp_path):
    # 200 leaves OUT 16 mV short of 3.3 V, where the 500 of the passing case leaves 6.6 mV.
    with pytest.raises(SpiceFailure, match="servo left OUT"):
        run_deck(with_params(DECK, gain=200, vdd=3.6), tmp_path)
