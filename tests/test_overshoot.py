import math

import pytest

from ngspice_batch import CASES, SpiceFailure, figures, run_deck, with_params

DECK = (CASES / "second_order_step.sp").read_text()


def expected_pct(zeta):
    return 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta * zeta))


@pytest.mark.parametrize("zeta", [0.3, 0.6])
@pytest.mark.parametrize("step", [0.1, -0.1])
def test_known_damping_reads_its_overshoot(tmp_path, zeta, step):
    output = run_deck(with_params(DECK, zeta=zeta, step=step), tmp_path)

    assert figures(output, "helper_overshoot_pct") == pytest.approx([expected_pct(zeta)], rel=0.01)


def test_slow_step_reads_no_overshoot(tmp_path):
    output = run_deck(with_params(DECK, zeta=0.999), tmp_path)

    assert figures(output, "helper_overshoot_pct")[0] == pytest.approx(0, abs=0.05)


def test_flat_signal_fails(tmp_path):
    with pytest.raises(SpiceFailure, match="did not step"):
        run_deck(with_params(DECK, step=0), tmp_path)


def test_missing_signal_fails(tmp_path):
    assert DECK.count("v(signal)") == 1
    with pytest.raises(SpiceFailure):
        run_deck(DECK.replace("v(signal)", "v(absent)"), tmp_path)
