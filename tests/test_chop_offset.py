import math

import pytest

from ngspice_batch import SpiceFailure, figures, run_deck, with_params, with_stand_in

INPUT, GAIN, RAMP = 0.45, 1e6, 0.8e-9


def offset_uv(shift):
    """OUT less INP in uV for the stand-in's loop of gain 1e6 around an input shift."""
    return (GAIN * shift - INPUT) / (1 + GAIN) * 1e6


def stand_in_deck():
    return with_stand_in("chop_offset.sp", "chop_follower.spice")


def run(deck, folder, **params):
    output = run_deck(with_params(deck, **params), folder)
    # ngspice only warns when an expression names a vector that does not exist, and run_deck lets that pass.
    assert "is not available" not in output
    return output


@pytest.mark.parametrize("fast", [1, 0])
@pytest.mark.parametrize("offset, residual", [(2e-3, 0.3e-3), (-1.5e-3, -0.1e-3)])
def test_each_phase_reads_its_own_offset(tmp_path, fast, offset, residual):
    output = run(stand_in_deck(), tmp_path, fast=fast, offset=offset, residual=residual)

    straight, crossed = offset_uv(residual + offset), offset_uv(residual - offset)
    assert figures(output, "vos_low_uv") == pytest.approx([straight], abs=0.02)
    assert figures(output, "vos_high_uv") == pytest.approx([crossed], abs=0.02)
    assert figures(output, "residual_uv") == pytest.approx([(straight + crossed) / 2], abs=0.02)


def test_average_covers_the_last_tenth_of_each_phase(tmp_path):
    offset, residual, tau, part = 2e-3, 0.3e-3, 60e-9, 300e-9
    output = run(stand_in_deck(), tmp_path, offset=offset, residual=residual, tau=tau)

    # The phase ramps over the middle 0.8 ns of the edge at the end of the first part, and the lag is still
    # 0.9% short of the crossed offset over the last tenth of the second part.
    ramp_end = part + 0.9e-9
    left = tau / RAMP * (1 - math.exp(-RAMP / tau))
    start, end = 1.9 * part - ramp_end, 2 * part - ramp_end
    lag_short = left * tau / (end - start) * (math.exp(-start / tau) - math.exp(-end / tau))
    crossed = offset_uv(residual - offset) + 2 * offset * lag_short * 1e6
    assert figures(output, "vos_low_uv") == pytest.approx([offset_uv(residual + offset)], abs=0.02)
    # ngspice's avg over the 1 ns points reads about 1% high on a 60 ns decay, 0.3 uV here. A window a tenth of the
    # part early would read 23 uV higher.
    assert figures(output, "vos_high_uv") == pytest.approx([crossed], abs=0.5)


def test_output_still_moving_fails(tmp_path):
    with pytest.raises(SpiceFailure, match="still moving at the end of the cross phase"):
        run(stand_in_deck(), tmp_path, tau=150e-9)


def test_missing_output_fails(tmp_path):
    deck = stand_in_deck()
    assert deck.count("v(out)") == 1
    with pytest.raises(SpiceFailure):
        run_deck(deck.replace("v(out)", "v(absent)"), tmp_path)


def test_output_left_open_fails(tmp_path):
    deck = stand_in_deck().replace("eamp out vss", "eamp unused vss")
    with pytest.raises(SpiceFailure, match="does not follow"):
        run_deck(deck, tmp_path)


def test_chop_held_low_fails(tmp_path):
    deck = stand_in_deck().replace("rchop chop_drive chop 1k", "rchop chop_drive chop 1k\nrshort chop 0 1")
    with pytest.raises(SpiceFailure, match="CHOP is not high"):
        run_deck(deck, tmp_path)
