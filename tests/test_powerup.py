import pytest

from ngspice_batch import figures, run_deck, with_params, with_stand_in

DECK = with_stand_in("powerup.sp", "follower_offset.spice")


@pytest.mark.parametrize("fast", [1, 0])
@pytest.mark.parametrize("offset", [3e-3, -1.5e-3])
def test_follower_error_reads_as_magnitude_in_mv(tmp_path, offset, fast):
    output = run_deck(with_params(DECK, offset=offset, fast=fast), tmp_path)

    assert figures(output, "powerup_error_mv") == pytest.approx([abs(offset) * 1e3], abs=1e-3)
