import pytest

from ngspice_batch import figures, run_deck, with_params, with_stand_in

DECK = with_stand_in("offset.sp", "follower_offset.spice")


@pytest.mark.parametrize("fast", [1, 0])
@pytest.mark.parametrize("offset", [3e-3, -1.5e-3])
def test_follower_offset_reads_in_mv_with_its_sign(tmp_path, offset, fast):
    output = run_deck(with_params(DECK, offset=offset, fast=fast), tmp_path)

    # A gain of 1e6 leaves OUT 0.45 uV below inp plus the offset.
    assert figures(output, "vos_mv") == pytest.approx([offset * 1e3], abs=1e-3)
