import pytest

from ngspice_batch import SpiceFailure, figures, run_deck, with_params, with_stand_in

N_DEVICES = ["xsink_left", "xsink_right", "xncas_left", "xncas_right"]
P_DEVICES = ["xtop_left", "xtop_right", "xpcas_left", "xpcas_right", "xtail"]

# Least drain voltage (vds of an NMOS, vsd of a PMOS) of each device over the servo grid at VDD 3.3 V, where
# OUT runs from 0.2 to 3.0 V. The ncas and pcas drains follow OUT, so their least falls at one end or the other.
LEAST_DRAIN_MV = {"xsink_left": 600, "xsink_right": 700, "xncas_left": 320, "xncas_right": 400,
                  "xtop_left": 550, "xtop_right": 650, "xpcas_left": 270, "xpcas_right": 500, "xtail": 450}


def margins(output):
    found = {}
    for device in N_DEVICES + P_DEVICES + ["least"]:
        values = figures(output, f"margin_{device}_mv" if device == "least" else f"margin_{device}")
        assert len(values) == 1, device
        found[device] = values[0]
    return found


@pytest.mark.parametrize("devices", [N_DEVICES, P_DEVICES])
def test_margins_follow_the_least_drain_voltage(tmp_path, devices):
    found = margins(run_deck(with_stand_in("margins.sp", "margin_devices.spice"), tmp_path, kit=True))

    # Within a type vdss is one value to within 1 mV (PSP moves it a little with vds), so each margin is its
    # device's least drain voltage less the same vdss. The drains differ by 50 mV or more, and a margin read at
    # the wrong end of the grid is off by 80 mV or more.
    vdss = {device: LEAST_DRAIN_MV[device] - found[device] for device in devices}
    assert 20 < vdss[devices[0]] < 400
    assert list(vdss.values()) == pytest.approx([vdss[devices[0]]] * len(devices), abs=2)


@pytest.mark.parametrize("n_shift, p_shift, least", [(-0.3, 0, "xncas_left"), (0, -0.3, "xpcas_left")])
def test_least_of_all_is_the_lower_type(tmp_path, n_shift, p_shift, least):
    deck = with_params(with_stand_in("margins.sp", "margin_devices.spice"), n_shift=n_shift, p_shift=p_shift)
    found = margins(run_deck(deck, tmp_path, kit=True))

    assert found["least"] == found[least]
    assert found["least"] < min(value for device, value in found.items() if device not in ("least", least)) - 50


def test_missing_device_fails(tmp_path):
    deck = with_stand_in("margins.sp", "margin_devices.spice")
    assert deck.count("\nxtail ") == 1
    with pytest.raises(SpiceFailure):
        run_deck(deck.replace("\nxtail ", "\n* xtail "), tmp_path, kit=True)
