import pytest

from ngspice_batch import figures, run_deck, with_params, with_stand_in


@pytest.mark.parametrize("vdd", [3.0, 3.6])
@pytest.mark.parametrize("bench", ["supply.sp", "supply_open.sp"])
def test_resistive_load_reads_positive_ua(tmp_path, bench, vdd):
    deck = with_stand_in(bench, "supply_load.spice")
    output = run_deck(with_params(deck, vdd=vdd, supply_resistance=33e3), tmp_path)

    # IREF, MODE and the start-up current are all left out.
    assert figures(output, "idd_ua") == pytest.approx([vdd / 33e3 * 1e6], rel=1e-3)
