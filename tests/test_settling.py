import math

import pytest

from ngspice_batch import CASES, SpiceFailure, figures, run_deck, with_params

DECK = (CASES / "first_order_edges.sp").read_text()


@pytest.mark.parametrize("tau_rise, tau_fall", [(4e-9, 9e-9), (9e-9, 4e-9)])
def test_unequal_edges_read_tau_ln1000(tmp_path, tau_rise, tau_fall):
    output = run_deck(with_params(DECK, tau_rise=tau_rise, tau_fall=tau_fall), tmp_path)

    rising, falling = figures(output, "t_settle_ns")
    assert rising == pytest.approx(tau_rise * math.log(1000) * 1e9, rel=0.005)
    assert falling == pytest.approx(tau_fall * math.log(1000) * 1e9, rel=0.005)


def test_ringing_reads_the_last_exit(tmp_path):
    tau, frequency, band = 9e-9, 50e6, 0.4e-3
    output = run_deck(with_params(DECK, tau_rise=tau, ring_frequency=frequency), tmp_path)

    # The error is 0.4 V exp(-t/tau) |cos(2 pi f t)|, and it dips through the band at every zero of the cosine.
    def error(time):
        return 0.4 * math.exp(-time / tau) * abs(math.cos(2 * math.pi * frequency * time))

    step = 1e-12
    last = max(index for index in range(200_000) if error(index * step) > band) * step
    rising = figures(output, "t_settle_ns")[0]
    assert rising == pytest.approx(last * 1e9, abs=0.02)
    assert rising < tau * math.log(1000) * 1e9


def test_ripple_inside_the_band_is_averaged_out(tmp_path):
    tau, ripple, band = 4e-9, 0.2e-3, 0.4e-3
    rise_mid, fall_mid, step = 10.5e-9, 210.5e-9, 1e-12
    output = run_deck(with_params(DECK, tau_rise=tau, ripple=ripple), tmp_path)

    def signal(time):
        return 0.25 + ripple * math.sin(2 * math.pi * time / 7e-9) + 0.4 * (1 - math.exp(-(time - rise_mid) / tau))

    times = [rise_mid + index * step for index in range(round((fall_mid - rise_mid) / step) + 1)]
    tail = [signal(time) for time in times if time >= fall_mid - 40e-9]
    final = sum(tail) / len(tail)
    last = max(time for time in times if abs(signal(time) - final) > band)
    rising = figures(output, "t_settle_ns")[0]
    assert rising == pytest.approx((last - rise_mid) * 1e9, abs=0.02)


def test_missing_signal_fails(tmp_path):
    assert DECK.count("v(signal)") == 1
    with pytest.raises(SpiceFailure):
        run_deck(DECK.replace("v(signal)", "v(absent)"), tmp_path)


def test_flat_signal_fails(tmp_path):
    with pytest.raises(SpiceFailure, match="never moved"):
        run_deck(with_params(DECK, step=0), tmp_path)


def test_unsettled_tail_fails(tmp_path):
    with pytest.raises(SpiceFailure, match="still outside"):
        run_deck(with_params(DECK, tau_fall=60e-9), tmp_path)


def test_lasting_ripple_fails(tmp_path):
    with pytest.raises(SpiceFailure, match="still outside"):
        run_deck(with_params(DECK, ripple=1e-3), tmp_path)


def test_window_past_the_run_fails(tmp_path):
    with pytest.raises(SpiceFailure, match="ends after the run"):
        run_deck(with_params(DECK, run_time=300e-9), tmp_path)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception):
        run_deck(DECK, tmp_path)
