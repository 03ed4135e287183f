import math

import pytest

from ngspice_batch import SpiceFailure, figures, run_deck, with_params, with_stand_in

VDD, TAIL, REST, RAMP, TAU = 3.3, 1.2, 0.2, 1e-9, 20e-9


def least_vsd_mv(dip):
    """Least tail-to-fold voltage when a fold node rises by dip x VDD decaying with 20 ns after a 1 ns ramp."""
    peak = dip * VDD * TAU / RAMP * (1 - math.exp(-RAMP / TAU))
    return (TAIL - REST - peak) * 1e3


@pytest.mark.parametrize("dip_fast, dip_slow", [(0.1, 0.2), (0.2, 0.1)])
def test_each_change_reads_its_own_dip(tmp_path, dip_fast, dip_slow):
    deck = with_stand_in("pair_switch.sp", "pair_dips.spice")
    output = run_deck(with_params(deck, dip_fast=dip_fast, dip_slow=dip_slow), tmp_path)

    assert figures(output, "pair_vsd_to_fast_mv") == pytest.approx([least_vsd_mv(dip_fast)], abs=2)
    assert figures(output, "pair_vsd_to_slow_mv") == pytest.approx([least_vsd_mv(dip_slow)], abs=2)
    assert figures(output, "pair_vsd_least_mv") == pytest.approx([least_vsd_mv(max(dip_fast, dip_slow))], abs=2)


def test_no_dip_reads_the_rest_level(tmp_path):
    deck = with_stand_in("pair_switch.sp", "pair_dips.spice")
    output = run_deck(with_params(deck, dip_fast=0, dip_slow=0), tmp_path)

    assert figures(output, "pair_vsd_least_mv") == pytest.approx([(TAIL - REST) * 1e3], abs=0.5)


def test_missing_folding_node_fails(tmp_path):
    deck = with_stand_in("pair_switch.sp", "pair_dips.spice").replace("bright fold_right", "bright fold_other")
    with pytest.raises(SpiceFailure):
        run_deck(deck, tmp_path)
