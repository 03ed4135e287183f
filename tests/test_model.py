import math
import os
import random
import subprocess
import sys

import numpy as np
import pytest

from ngspice_batch import CASES, ROOT, figures, run_deck, with_params

sys.path.insert(0, str(ROOT))

from model import bench, opfile  # noqa: E402
from model.amplifier import (BOLTZMANN, MeasureError, Prediction, band_noise, bandwidth, current_noise,  # noqa: E402
                             error_pct, integrated_noise, node_capacitance, nulling_resistance)
from model.netlist import flatten, read_netlist  # noqa: E402
from model.opfile import OperatingPoint, OperatingPointError  # noqa: E402
from model.stages import StageError, _nulling_network, find_stages  # noqa: E402

ROOM_K = 300.15


# KT/C
@pytest.mark.parametrize("r_ohm", ["1k", "100k"])
def test_rc_noise_is_kt_over_c_whatever_the_resistor(tmp_path, r_ohm):
    # A resistor's 4kTR through its own RC pole integrates to kT/C. The two resistors differ by 100, so a noise
    # bandwidth read from anything but the product RC would show here.
    output = run_deck(with_params((CASES / "rc_ktc.sp").read_text(), r_ohm=r_ohm, c_farad="1p"), tmp_path)
    expected_uv = math.sqrt(BOLTZMANN * ROOM_K / 1e-12) * 1e6
    assert figures(output, "vout_uv") == pytest.approx([expected_uv], rel=0.02)

    resistance = {"1k": 1e3, "100k": 1e5}[r_ohm]
    model_uv = integrated_noise(4 * BOLTZMANN * ROOM_K * resistance, resistance * 1e-12) * 1e6
    assert model_uv == pytest.approx(expected_uv, rel=1e-6)


def test_band_noise_of_the_whole_band_is_the_noise_bandwidth():
    density, tau = 3e-16, 1e-9
    assert band_noise(density, tau, 0, math.inf) == pytest.approx(integrated_noise(density, tau), rel=1e-12)
    # Half of the power of one pole lies below the pole.
    pole = 1 / (2 * math.pi * tau)
    assert band_noise(density, tau, 0, pole) ** 2 == pytest.approx(0.5 * integrated_noise(density, tau) ** 2)


# COMMON-SOURCE STAGE
def common_source(tmp_path, current, load_ohm, band_low):
    """Model and .noise output noise of the stage in tests/cases/cs_stage.sp over the same band, in uV."""
    text = with_params((CASES / "cs_stage.sp").read_text(), current=current, load_ohm=load_ohm, band_low=band_low)
    _, elements = flatten(text, top="cs_stage")
    probes, names = bench.probe_lines([element for element in elements if element.is_mos])
    output = run_deck(text.replace("* PROBES\n", "* PROBES\n" + probes + "\n"), tmp_path, kit=True)
    values, printed = bench.read_output(output, names, wanted=("noise_uv",))
    opfile.write(tmp_path / "operating_point.txt", 27, values)
    op = OperatingPoint(tmp_path / "operating_point.txt")

    device = next(element for element in elements if element.is_mos)
    conductance = op.of(device, "gds") + 1 / float(load_ohm)
    capacitance, _ = node_capacitance(op, elements, {"out"})
    density = current_noise(op, [device]) / conductance ** 2
    model_uv = band_noise(density, capacitance / conductance, float(band_low), 1e12) * 1e6
    return model_uv, printed["noise_uv"], op, device


def test_common_source_noise_in_strong_inversion(tmp_path):
    model_uv, spice_uv, op, device = common_source(tmp_path, current=200e-6, load_ohm=5e3, band_low=30e6)
    assert op.of(device, "gm") * 0.0259 / op.of(device, "ids") < 0.3

    # The model's gamma of 2/3 sits below the channel noise of PSP in strong inversion (near 2n/3), and .noise
    # holds the gate resistance and what is left of the flicker noise as well, so the model reads low: by 16% in
    # rms at this bias, on the kit's typical models.
    assert 0.8 < model_uv / spice_uv < 1.1


def test_common_source_noise_in_weak_inversion(tmp_path):
    model_uv, spice_uv, op, device = common_source(tmp_path, current=1e-6, load_ohm=200e3, band_low=300e3)
    assert op.of(device, "gm") * 0.0259 / op.of(device, "ids") > 0.6

    # In weak inversion n/2 is shot noise, 2qI, which PSP gives too. The model reads 6% low here.
    assert 0.85 < model_uv / spice_uv < 1.15


# OPERATING-POINT FILE
def test_operating_point_reads_back(tmp_path):
    opfile.write(tmp_path / "op.txt", 110, {"xdut.xfc.xin_right": {"gm": 1.2e-3, "ids": -8e-5}})
    op = OperatingPoint(tmp_path / "op.txt")
    assert op.get("xdut.xfc.xin_right", "gm") == 1.2e-3
    assert op.get("xdut.xfc.xin_right", "ids") == -8e-5
    assert op.temperature_k == pytest.approx(383.15)


def test_missing_operating_point_file_fails(tmp_path):
    with pytest.raises(OperatingPointError, match="no operating-point file"):
        OperatingPoint(tmp_path / "op.txt")


@pytest.mark.parametrize("text, message", [
    ("circuit temp_c 27\nx1 gm 1.2e-3 extra\n", "expected device"),
    ("circuit temp_c 27\nx1 gm 1.2e-3e\n", "not a number"),
    ("circuit temp_c 27\nx1 gm nan\n", "is nan"),
    ("circuit temp_c 27\nx1 gm 1e-3\nx1 gm 2e-3\n", "twice"),
    ("x1 gm 1e-3\n", "no temp_c of circuit"),
    ("circuit temp_c 27\nx1 gm\n", "expected device"),
])
def test_garbled_operating_point_file_fails(tmp_path, text, message):
    (tmp_path / "op.txt").write_text(text)
    with pytest.raises(OperatingPointError, match=message):
        OperatingPoint(tmp_path / "op.txt")


def test_a_parameter_missing_from_the_operating_point_fails(tmp_path):
    (tmp_path / "op.txt").write_text("circuit temp_c 27\nx1 gm 1e-3\n")
    with pytest.raises(OperatingPointError, match="no gds of x1"):
        OperatingPoint(tmp_path / "op.txt").get("x1", "gds")


# BANDWIDTH MEASUREMENT
FREQUENCY = np.logspace(0, 10, 1001)


def test_bandwidth_of_one_pole():
    corner = 37e6
    magnitude = 2.0 / np.abs(1 + 1j * FREQUENCY / corner)
    assert bandwidth(FREQUENCY, magnitude) == pytest.approx(corner, rel=0.005)


@pytest.mark.parametrize("damping", [0.3, 0.7])
def test_bandwidth_of_two_poles_with_and_without_peaking(damping):
    natural = 50e6
    s = 1j * FREQUENCY / natural
    magnitude = np.abs(1 / (1 + 2 * damping * s + s ** 2))
    squared = damping ** 2
    expected = natural * math.sqrt(1 - 2 * squared + math.sqrt(4 * squared ** 2 - 4 * squared + 2))
    assert bandwidth(FREQUENCY, magnitude) == pytest.approx(expected, rel=0.005)


@pytest.mark.parametrize("frequency, magnitude, message", [
    (FREQUENCY, np.ones_like(FREQUENCY), "never falls"),
    (FREQUENCY, np.where(FREQUENCY > 1e6, np.nan, 1.0), "not finite"),
    (FREQUENCY[::-1], 1 / np.abs(1 + 1j * FREQUENCY[::-1] / 1e6), "rising"),
    (FREQUENCY, np.ones(10), "one length"),
    (FREQUENCY, np.zeros_like(FREQUENCY), "starts at zero"),
])
def test_garbled_response_fails(frequency, magnitude, message):
    with pytest.raises(MeasureError, match=message):
        bandwidth(frequency, magnitude)


@pytest.mark.parametrize("model, transistors, expected", [(80e6, 100e6, 20.0), (125e6, 100e6, 25.0),
                                                          (100e6, 80e6, 25.0), (100e6, 125e6, 20.0)])
def test_bandwidth_error_is_taken_against_the_transistors(model, transistors, expected):
    assert error_pct(model, transistors) == pytest.approx(expected)


@pytest.mark.parametrize("model, transistors", [(0, 1e6), (1e6, -1e6), (math.nan, 1e6)])
def test_bandwidth_error_refuses_what_is_not_a_bandwidth(model, transistors):
    with pytest.raises(MeasureError):
        error_pct(model, transistors)


# STAGE FINDING
def schematic_text():
    return "\n".join(path.read_text() for path in sorted((ROOT / "circuits").glob("*.spice")))


def split_flat_netlist(text, seed):
    """The schematic as an extraction gives it: one device a finger with numbered names in a shuffled order,
    source and drain swapped on every other finger, inner nets named by path with underscores."""
    ports, elements = flatten(text)
    lines = []
    for element in elements:
        net = {terminal: name.replace(".", "_") for terminal, name in element.nets.items()}
        if element.is_mos:
            fingers = int(element.params.get("ng", 1))
            width = element.params["w"] / fingers
            for finger in range(fingers):
                drain, source = (net["d"], net["s"]) if finger % 2 == 0 else (net["s"], net["d"])
                lines.append(f"{drain} {net['g']} {source} {net['b']} {element.kind} w={width:.4g} "
                             f"l={element.params['l']:.4g}")
        elif element.kind == "cap_cmim":
            lines.append(f"{net['plus']} {net['minus']} cap_cmim w={element.params['w']:.4g} "
                         f"l={element.params['l']:.4g}")
        elif element.kind == "rsil":
            ends = [net["a"], f"joint_{len(lines)}_1", f"joint_{len(lines)}_2", net["b"]]
            for segment in range(3):
                lines.append(f"{ends[segment]} {ends[segment + 1]} {net['body']} rsil w=1u l=40u")
    random.Random(seed).shuffle(lines)
    body = "\n".join(f"X{number} {line}" for number, line in enumerate(lines))
    return f".subckt frelto {' '.join(ports)}\n{body}\n.ends frelto\n"


def group_widths(stages):
    return {name: round(sum(device.params["w"] for device in value) * 1e6, 3)
            for name, value in vars(stages).items() if isinstance(value, list) and name not in ("miller", "nulling")}


@pytest.mark.parametrize("seed", [1, 2])
def test_stages_of_a_split_renumbered_netlist_match_the_schematic(seed):
    _, schematic = flatten(schematic_text())
    reference = find_stages(schematic)
    _, split = flatten(split_flat_netlist(schematic_text(), seed))
    stages = find_stages(split)

    assert group_widths(stages) == group_widths(reference)
    assert len(stages.pair_plus) == 32 and len(stages.out_p) == 30
    assert (stages.tail, stages.fold_plus, stages.gp) == ("xfc_tail", "xfc_fold_right", "gp")
    # Three segments for each of the two resistors, and a switch of 16 fingers on GP and of 5 on GN.
    assert sorted(len(network) for network, _, _ in stages.nulling) == [47, 58]

    # Four switches in each of the three commutators, each finger a device of its own.
    switch_fingers = sum(int(element.params.get("ng", 1)) for element in schematic
                         if ".xch" in element.name and element.is_mos)
    assert switch_fingers > 12 and len(stages.switches) == switch_fingers
    assert stages.node("gp", "gn") == {"gp", "gn", "xfc_pcas_drain_right", "xfc_ncas_drain_right"}
    assert stages.node(*stages.mirror) == {"xl", "yl", "xfc_pcas_drain_left", "xfc_ncas_drain_left"}
    assert stages.node("inn") == {"inn", "xfc_gate_left"}


def test_stages_of_the_schematic():
    _, elements = flatten(schematic_text())
    stages = find_stages(elements)
    assert [device.name for device in stages.pair_plus] == ["xfc.xin_right"]
    assert [device.name for device in stages.ncas_plus] == ["xfc.xncas_right"]
    assert [device.name for device in stages.pcas_plus] == ["xfc.xpcas_right"]
    assert [device.name for device in stages.top_minus] == ["xfc.xtop_left"]
    assert (stages.fold_minus, stages.mirror) == ("xfc.fold_left", ("xl", "yl"))
    assert {far for _, far, _ in stages.nulling} == {"gp", "gn"}
    assert sorted(device.name for device in stages.switches if device.nets["g"] == "phi_a") == [
        "xfc.xch1.xstraight_left", "xfc.xch1.xstraight_right", "xfc.xch2.xstraight_left", "xfc.xch2.xstraight_right"]
    assert not {device.name for device in stages.switches} & {device.name for device in stages.mos()}
    assert stages.node("inp") == {"inp", "xfc.gate_right"}
    assert sorted(device.name for device in stages.float_pair) == ["xab.xab_n", "xab.xab_p"]
    assert [device.name for device in stages.float_cascode] == ["xab.xab_cas"]


def test_a_missing_stage_fails():
    _, elements = flatten(schematic_text())
    without_output_nmos = [element for element in elements if element.name != "xout.xmno"]
    with pytest.raises(StageError, match="output NMOS"):
        find_stages(without_output_nmos)


def test_a_class_ab_pair_without_its_cascode_fails():
    # The NMOS of the pair wired straight to GP, as before it had a cascode, and the cascode left out.
    text = schematic_text()
    cascode = next(line for line in text.splitlines() if line.startswith("xab_cas "))
    pair_n = next(line for line in text.splitlines() if line.startswith("xab_n "))
    _, elements = flatten(text.replace(cascode, "").replace(pair_n, pair_n.replace("ab_drain", "GP", 1)))
    with pytest.raises(StageError, match="cascode of the class-AB pair"):
        find_stages(elements)


@pytest.mark.parametrize("line, wired, message", [
    ("xch2        VSS ncas_drain_left ncas_drain_right YL GN PHI_A PHI_B frelto_ch2", "",
     "NMOS leg commutator: xfc.ncas_drain_right reaches no closed switch"),
    ("xstraight_right RIGHT PHI_STRAIGHT OUT_RIGHT VSS sg13_hv_nmos w=32u",
     "xstraight_right RIGHT PHI_CROSS OUT_RIGHT VSS sg13_hv_nmos w=32u",
     "no device found for the input device behind INP"),
    ("xcross_left     LEFT  PHI_CROSS    OUT_RIGHT VSS sg13_hv_nmos w=32u",
     "xcross_left     LEFT  PHI_STRAIGHT OUT_RIGHT VSS sg13_hv_nmos w=32u", "join 4 nets into one node"),
    ("xcross_left     LEFT  PHI_CROSS_N    OUT_RIGHT VDD", "xcross_left     LEFT  PHI_CROSS_N    OUT_LEFT  VDD",
     "PMOS leg commutator: open switches join xfc.pcas_drain_left to xl, not to gp"),
    ("xstraight_left  LEFT  PHI_STRAIGHT_N OUT_LEFT  VDD", "xstraight_left  LEFT  PHI_CROSS_N    OUT_LEFT  VDD",
     "PMOS leg commutator: xfc.pcas_drain_left reaches no closed switch"),
])
def test_a_missing_or_miswired_commutator_fails(line, wired, message):
    # The NMOS leg commutator left out, an input switch on the wrong phase line either way, a PMOS cross switch
    # wired straight and a PMOS straight switch on the cross phase.
    text = schematic_text()
    assert line in text
    _, elements = flatten(text.replace(line, wired))
    with pytest.raises(StageError, match=message):
        find_stages(elements)


def test_nulling_resistance_of_a_switched_network(tmp_path):
    # 840 ohm in series with 1.9 kohm that a 44 ohm switch shorts, then the same with the switch off.
    text = """.subckt branch zero gp vss
xrz zero split vss rsil w=1u l=120u
xslow split gp vss rsil w=0.5u l=140u
xswitch split mode_s gp vss sg13_hv_pmos w=160u l=0.4u
.ends branch
"""
    _, elements = flatten(text, top="branch")
    network = [element for element in elements if element.kind in ("rsil", "sg13_hv_pmos")]
    for switch_ohm, expected in ((44, 840 + 1900 * 44 / 1944), (1e12, 2740)):
        opfile.write(tmp_path / "op.txt", 27, {"xrz": {"r_ac": 840}, "xslow": {"r_ac": 1900},
                                                "xswitch": {"gds": 1 / switch_ohm}})
        op = OperatingPoint(tmp_path / "op.txt")
        assert nulling_resistance(op, network, "gp", "zero") == pytest.approx(expected, rel=1e-6)



def test_nulling_resistance_of_segment_chains(tmp_path):
    # The drawn form: each resistor a chain of unequal segments, the switch across the whole slow chain.
    text = """.subckt branch zero gp vss
xcc zero out cap_cmim w=10u l=10u
xrz1 zero rz1 vss rsil w=1u l=20u
xrz2 rz1 split vss rsil w=1u l=20u
xslow1 split slow1 vss rsil w=0.5u l=17.5u
xslow2 slow1 gp vss rsil w=0.5u l=17.5u
xswitch split mode_s gp vss sg13_hv_pmos w=160u l=0.4u
.ends branch
"""
    _, elements = flatten(text, top="branch")
    capacitor = next(element for element in elements if element.kind == "cap_cmim")
    network, far, start = _nulling_network(elements, capacitor, {"gp", "gn"})
    assert sorted(element.name for element in network) == ["xrz1", "xrz2", "xslow1", "xslow2", "xswitch"]
    assert (far, start) == ("gp", "zero")
    for switch_ohm, expected in ((44, 840 + 1900 * 44 / 1944), (1e12, 2740)):
        opfile.write(tmp_path / "op.txt", 27, {"xrz1": {"r_ac": 400}, "xrz2": {"r_ac": 440},
                                                "xslow1": {"r_ac": 1000}, "xslow2": {"r_ac": 900},
                                                "xswitch": {"gds": 1 / switch_ohm}})
        op = OperatingPoint(tmp_path / "op.txt")
        assert nulling_resistance(op, network, far, start) == pytest.approx(expected, rel=1e-6)

# THE BENCH AS A COMMAND
def run_bench(tmp_path, netlist):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment |= {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_TEMP": "27", "SIGNOFF_NETLIST": str(netlist),
                    "SIGNOFF_HEADER": str(tmp_path / "header.spice")}
    return subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, env=environment, capture_output=True,
                          text=True, timeout=120)


def test_bench_fails_without_a_netlist(tmp_path):
    done = run_bench(tmp_path, tmp_path / "cells.spice")
    assert done.returncode != 0 and "no netlist" in done.stderr


def test_bench_fails_when_a_stage_is_not_found(tmp_path):
    (tmp_path / "cells.spice").write_text(schematic_text().replace("xmno OUT GN VSS VSS", "xmno OUT GN VDD VSS"))
    done = run_bench(tmp_path, tmp_path / "cells.spice")
    assert done.returncode != 0 and "output NMOS" in done.stderr


def test_model_bandwidth_of_a_single_pole_loop():
    # A gain of 1e4 with its pole at 1 kHz closes to one pole at (1 + 1e4) kHz when every other pole and the
    # zero lie far above.
    far = 2 * math.pi * 1e15
    prediction = Prediction(1e4, 2 * math.pi * 1e3, far, far * 1e3, far, 0.0, 0.0, {})
    assert prediction.bandwidth_hz() == pytest.approx(10.001e6, rel=1e-6)


def test_model_bandwidth_with_a_second_pole():
    # Open loop wu/s over (1 + s/p2) closes to two poles with wn^2 = wu p2 and 2 zeta wn = p2.
    unity = 2 * math.pi * 60e6
    second = 2 * unity
    prediction = Prediction(1e7, unity / 1e7, second, 1e30, 1e30, 0.0, 0.0, {})
    natural = math.sqrt(unity * second)
    squared = (second / (2 * natural)) ** 2
    expected = natural / (2 * math.pi) * math.sqrt(1 - 2 * squared + math.sqrt(4 * squared ** 2 - 4 * squared + 2))
    assert prediction.bandwidth_hz() == pytest.approx(expected, rel=1e-4)
