import math

import pytest

from ngspice_batch import SpiceFailure, figures, run_deck, with_params, with_stand_in

BAND, RAMP = 20e-6, 0.8e-9
EDGES = ["t_rise1_ns", "t_fall2_ns"]
PAIRS = ["pair1_error_uv", "pair2_error_uv"]


def chop_time_ns(offset, tau):
    """Time from an edge's midpoint until a step of twice the offset, taken through a first-order lag of tau
    over the stand-in's 0.8 ns phase ramp, stays within the band."""
    end_of_ramp = 2 * abs(offset) * tau / RAMP * (1 - math.exp(-RAMP / tau))
    return (RAMP / 2 + tau * math.log(end_of_ramp / BAND)) * 1e9


def stand_in_deck():
    return with_stand_in("chop_settle.sp", "chop_steps.spice")


def run(deck, folder, **params):
    output = run_deck(with_params(deck, **params), folder)
    # ngspice only warns when an expression names a vector that does not exist, and run_deck lets that pass.
    assert "is not available" not in output
    return output


@pytest.mark.parametrize("fast, offset, tau", [(1, 1e-3, 20e-9), (1, -0.5e-3, 40e-9), (0, 1e-3, 80e-9)])
def test_known_step_reads_its_settling_time(tmp_path, fast, offset, tau):
    output = run(stand_in_deck(), tmp_path, fast=fast, offset=offset, tau_rise=tau, tau_fall=tau)

    expected = chop_time_ns(offset, tau)
    for edge in EDGES:
        assert figures(output, edge) == pytest.approx([expected], rel=0.01)
    assert figures(output, "t_chop_ns") == pytest.approx([expected], rel=0.01)


@pytest.mark.parametrize("tau_rise, tau_fall", [(40e-9, 15e-9), (15e-9, 40e-9)])
def test_slower_edge_is_taken(tmp_path, tau_rise, tau_fall):
    output = run(stand_in_deck(), tmp_path, tau_rise=tau_rise, tau_fall=tau_fall)

    rising, falling = chop_time_ns(1e-3, tau_rise), chop_time_ns(1e-3, tau_fall)
    assert figures(output, "t_rise1_ns") == pytest.approx([rising], rel=0.01)
    assert figures(output, "t_fall2_ns") == pytest.approx([falling], rel=0.01)
    assert figures(output, "t_chop_ns") == pytest.approx([max(rising, falling)], rel=0.01)


def test_step_inside_the_band_reads_zero(tmp_path):
    output = run(stand_in_deck(), tmp_path, offset=5e-6)

    assert figures(output, "t_chop_ns") == [0]


# The residuals carry digits below 0.1 uV, which a sample of OUT itself, 0.45 V to seven digits, would lose.
@pytest.mark.parametrize("residual", [123.456e-6, -12.3456e-6])
def test_square_wave_reads_its_mean(tmp_path, residual):
    output = run(stand_in_deck(), tmp_path, offset=1e-3, **{f"residual_{index}": residual for index in range(1, 4)})

    # Straight half periods read the residual plus the offset, crossed ones the residual less the offset.
    straight, crossed = (residual + 1e-3) * 1e6, (residual - 1e-3) * 1e6
    for name, expected in zip(["vos_1_uv", "vos_2_uv", "vos_3_uv"], [straight, crossed, straight]):
        assert figures(output, name) == pytest.approx([expected], abs=0.01)
    for name in PAIRS + ["pair_error_uv"]:
        assert figures(output, name) == pytest.approx([abs(residual) * 1e6], abs=0.01)


@pytest.mark.parametrize("residuals, pairs", [
    ((300e-6, 100e-6, 0), (200, 50)),
    ((0, 100e-6, 300e-6), (50, 200)),
    ((-300e-6, -100e-6, 0), (200, 50)),
])
def test_worse_pair_is_taken(tmp_path, residuals, pairs):
    output = run(stand_in_deck(), tmp_path, **{f"residual_{index}": value for index, value in enumerate(residuals, 1)})

    for name, expected in zip(PAIRS, pairs):
        assert figures(output, name) == pytest.approx([expected], abs=0.01)
    assert figures(output, "pair_error_uv") == pytest.approx([max(pairs)], abs=0.01)


def test_output_still_moving_fails(tmp_path):
    with pytest.raises(SpiceFailure, match="not within the band"):
        run(stand_in_deck(), tmp_path, tau_fall=1e-6)


def test_lasting_ripple_fails(tmp_path):
    with pytest.raises(SpiceFailure, match="not within the band"):
        run(stand_in_deck(), tmp_path, ripple=30e-6)


def test_missing_output_fails(tmp_path):
    deck = stand_in_deck()
    assert deck.count("v(out)") == 2
    with pytest.raises(SpiceFailure):
        run_deck(deck.replace("v(out)", "v(absent)"), tmp_path)


def test_output_left_open_fails(tmp_path):
    deck = stand_in_deck().replace("bout out vss", "bout unused vss")
    with pytest.raises(SpiceFailure, match="does not follow"):
        run_deck(deck, tmp_path)


def test_chop_held_low_fails(tmp_path):
    deck = stand_in_deck().replace("rchop chop_drive chop 1k", "rchop chop_drive chop 1k\nrshort chop 0 1")
    with pytest.raises(SpiceFailure, match="CHOP is not high"):
        run_deck(deck, tmp_path)


# The stand-in draws each edge's charge as its phase follows CHOP. The slow case takes it over 200 ns, because
# the slow step limit of 1 ns reads a 20 ns charge 5% high through the trapezoid average.
@pytest.mark.parametrize("fast, capacitance, tau", [(1, 1e-12, 20e-9), (0, 1e-12, 200e-9), (1, 2.5e-12, 20e-9)])
def test_edge_charge_reads_as_added_supply_current(tmp_path, fast, capacitance, tau):
    # Two edges of capacitance x 3.3 V over two half periods, on top of an idle current that must cancel.
    output = run(stand_in_deck(), tmp_path, fast=fast, idle_current=50e-6, edge_capacitance=capacitance,
                 tau_rise=tau, tau_fall=tau)

    half_period = 1e-6 if fast else 4e-6
    assert figures(output, "added_idd_ua") == pytest.approx([capacitance * 3.3 / half_period * 1e6], rel=0.02)


def test_no_edge_charge_adds_no_supply_current(tmp_path):
    output = run(stand_in_deck(), tmp_path, idle_current=50e-6)

    assert figures(output, "added_idd_ua") == pytest.approx([0], abs=1e-3)


def test_missing_supply_current_fails(tmp_path):
    deck = stand_in_deck().replace("-1e6*i(vsupply)", "-1e6*i(vmissing)")
    with pytest.raises(SpiceFailure):
        run(deck, tmp_path, idle_current=50e-6)
