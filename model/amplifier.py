import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
LOAD = 2e-12


class MeasureError(Exception):
    pass


# DEVICE NOISE
def slope_factor(gm, gmb):
    return 1 + gmb / gm


def thermal_gamma(gm, gmb, ids, temperature_k):
    """Channel-noise factor: n/2 in weak inversion, 2/3 in strong, joined through the inversion coefficient
    that gm/ID gives (gm n Ut / ID = 1 / (0.5 + sqrt(0.25 + IC)))."""
    n = slope_factor(gm, gmb)
    thermal_voltage = BOLTZMANN * temperature_k / CHARGE
    ratio = gm * n * thermal_voltage / abs(ids)
    inversion = 0.0 if ratio >= 1 else (1 / ratio - 0.5) ** 2 - 0.25
    return (n / 2 + 2 / 3 * inversion) / (1 + inversion)


def current_noise(op, devices):
    """Drain thermal-noise density, 4kT gamma gm summed over the devices (A^2/Hz)."""
    total = 0.0
    for device in devices:
        gm, gmb, ids = (op.of(device, name) for name in ("gm", "gmb", "ids"))
        total += 4 * BOLTZMANN * op.temperature_k * thermal_gamma(gm, gmb, ids, op.temperature_k) * gm
    return total


def integrated_noise(density, time_constant):
    """Rms of a white density through one pole, over the noise bandwidth 1/(4 tau)."""
    return math.sqrt(density / (4 * time_constant))


def band_noise(density, time_constant, low, high):
    """Rms of a white density through one pole, between two frequencies. From zero to infinity it is
    integrated_noise."""
    pole = 1 / (2 * math.pi * time_constant)
    return math.sqrt(density * pole * (math.atan(high / pole) - math.atan(low / pole)))


# NODE CAPACITANCE
def node_capacitance(op, elements, nodes, miller=(), follows=()):
    """Capacitance from a group of nets to AC ground, and the part of it that couples to the nets in miller.
    Each MOS terminal on the group adds its own diagonal (intrinsic, overlap and junction). Couplings inside
    the group, and to nets in follows (which move with the group), are left out. A closed switch with both
    ends in the group so adds its whole channel charge, to its gate and its body."""
    nodes, miller, follows = set(nodes), set(miller), set(follows)
    ground = coupled = 0.0
    for element in elements:
        nets = element.nets
        if element.is_mos:
            if not {nets["g"], nets["d"], nets["s"]} & nodes:
                continue
            values = {name: op.of(element, name) for name in ("cgg", "cgs", "cgd", "cdd", "cdg", "cds", "css",
                                                                 "csg", "csd", "cgsol", "cgdol", "cjd", "cjs")}
            diagonal = {"g": values["cgg"] + values["cgsol"] + values["cgdol"],
                        "d": values["cdd"] + values["cgdol"] + values["cjd"],
                        "s": values["css"] + values["cgsol"] + values["cjs"]}
            # PSP gives the channel couplings cds and csd with their sign, negative in the triode region.
            pairs = {("g", "d"): values["cgd"] + values["cgdol"], ("d", "g"): values["cdg"] + values["cgdol"],
                     ("g", "s"): values["cgs"] + values["cgsol"], ("s", "g"): values["csg"] + values["cgsol"],
                     ("d", "s"): values["cds"], ("s", "d"): values["csd"]}
            for terminal in ("g", "d", "s"):
                if nets[terminal] not in nodes:
                    continue
                ground += diagonal[terminal]
                for (own, other), capacitance in pairs.items():
                    if own != terminal:
                        continue
                    if nets[other] in nodes or nets[other] in follows:
                        ground -= capacitance
                    elif nets[other] in miller:
                        ground -= capacitance
                        coupled += capacitance
        elif element.kind in ("capacitor", "cparasitic"):
            ends = [nets["plus"], nets["minus"]]
            for end, other in (ends, ends[::-1]):
                if end in nodes and other not in nodes and other not in follows:
                    if other in miller:
                        coupled += element.params["c"]
                    else:
                        ground += element.params["c"]
    return ground, coupled


def nulling_resistance(op, network, far, start):
    """Resistance from a Miller capacitor's inner plate to GP or GN through rsil segments and switch channels."""
    nets = sorted({end for element in network for end in _ends(element)} - {far})
    index = {net: number for number, net in enumerate(nets)}
    conductance = np.zeros((len(nets), len(nets)))
    for element in network:
        g = 1 / op.of(element, "r_ac") if element.kind == "rsil" else op.of(element, "gds")
        first, second = _ends(element)
        for net, other in ((first, second), (second, first)):
            if net in index:
                conductance[index[net], index[net]] += g
                if other in index:
                    conductance[index[net], index[other]] -= g
    drive = np.zeros(len(nets))
    drive[index[start]] = 1.0
    return float(np.linalg.solve(conductance, drive)[index[start]])


def _ends(element):
    return (element.nets["a"], element.nets["b"]) if element.kind == "rsil" else (element.nets["d"], element.nets["s"])


# STAGES
def cascode_conductance(gds, gm, gmb, source_conductance):
    """Output conductance of a cascode over a source of the given conductance."""
    return 1 / (1 / gds + 1 / source_conductance + (gm + gmb) / (gds * source_conductance))


@dataclass
class Prediction:
    gain: float               # open-loop DC gain
    first_pole: float         # rad/s
    second_pole: float        # rad/s, with the folding and mirror poles lumped in
    zero: float               # rad/s, negative in the right half-plane
    nulling_pole: float       # rad/s, 1/(Rz C1)
    slew_vus: float
    input_noise: float        # input-referred thermal density (V^2/Hz)
    parts: dict

    def open_loop(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        poles = (1 + s / self.first_pole) * (1 + s / self.second_pole) * (1 + s / self.nulling_pole)
        return self.gain * (1 + s / self.zero) / poles

    def closed_loop(self, frequency):
        gain = self.open_loop(frequency)
        return gain / (1 + gain)

    def bandwidth_hz(self):
        """The closed-loop -3 dB frequency: bracketed on a grid like the transistors' curve, then solved."""
        frequency = np.logspace(0, 11, 1101)
        magnitude = np.abs(self.closed_loop(frequency))
        rough = bandwidth(frequency, magnitude)
        after = np.searchsorted(frequency, rough)

        def excess(log_frequency):
            return abs(self.closed_loop(10 ** log_frequency)) / magnitude[0] - 1 / math.sqrt(2)

        bounds = np.log10(frequency[[after - 1, after]])
        return 10 ** brentq(excess, *bounds, xtol=1e-12)

    def output_noise(self, low=0.0, high=math.inf):
        """Output noise in unity gain: the input density through one pole at the closed-loop bandwidth, so
        over the noise bandwidth 1/(4 tau) when the band is whole."""
        return band_noise(self.input_noise, 1 / (2 * math.pi * self.bandwidth_hz()), low, high)


def predict(op, stages, elements):
    # FIRST STAGE
    gm1 = op.total(stages.pair_plus, "gm")
    n_side = cascode_conductance(op.total(stages.ncas_plus, "gds"), op.total(stages.ncas_plus, "gm"),
                                 op.total(stages.ncas_plus, "gmb"),
                                 op.total(stages.sink_plus, "gds") + op.total(stages.pair_plus, "gds"))
    p_side = cascode_conductance(op.total(stages.pcas_plus, "gds"), op.total(stages.pcas_plus, "gm"),
                                 op.total(stages.pcas_plus, "gmb"), op.total(stages.top_plus, "gds"))
    g1 = n_side + p_side

    # OUTPUT STAGE
    gm2 = op.total(stages.out_p, "gm") + op.total(stages.out_n, "gm")
    g2 = op.total(stages.out_p, "gds") + op.total(stages.out_n, "gds")

    # NODES
    # Each node holds the nets that the closed commutator switches join to it. The switches conduct 8 mS or more
    # (the input switches at slow_hot in both modes, model bench on the schematic of commit 52b4c74), so the pole of
    # their own resistance lies far above the crossover.
    first_output = stages.node(stages.gp, stages.gn)
    output = stages.node("out", "inn")
    mirror_input = stages.node(*stages.mirror)

    # CAPACITANCES
    c1, miller_parasitic = node_capacitance(op, elements, first_output, miller={"out"})
    c2, _ = node_capacitance(op, elements, output, miller=first_output, follows=stages.node(stages.tail))
    c2 += LOAD
    branches = [(op.of(capacitor, "capacitance"), nulling_resistance(op, *network))
                for capacitor, network in zip(stages.miller, stages.nulling)]
    cc = sum(capacitance for capacitance, _ in branches) + miller_parasitic
    rz = sum(capacitance ** 2 * resistance for capacitance, resistance in branches) / cc ** 2

    # TWO POLES
    b1 = (c1 + cc) / g1 + (c2 + cc) / g2 + gm2 * cc / (g1 * g2)
    b2 = (c1 * c2 + cc * (c1 + c2)) / (g1 * g2)
    first_pole, second_pole = sorted(abs(root) for root in np.roots([b2, b1, 1]).real)
    gain_bandwidth = gm1 / g1 * gm2 / g2 * first_pole

    # DC GAIN
    # The class-AB pair carries no signal current at DC, so GP moves split times as far as GN, the NMOS of the
    # pair (source on GN) against its PMOS (source on GP). The split sets the DC gain, and the first pole follows at
    # the same gain-bandwidth product. The two poles keep GP and GN as one node, because the Miller capacitors take
    # over near the crossover and the split falls (5.2 at 10 Hz, 2.4 at 63 MHz in the model bench's loop-gain deck
    # on the schematic of commit 52b4c74, tt, fast mode). The NMOS reaches GP through its cascode, so its drain
    # conductance is that of the cascode over it.
    pair_p = [device for device in stages.float_pair if device.is_pmos]
    pair_n = [device for device in stages.float_pair if not device.is_pmos]
    pair_gds = op.total(pair_p, "gds") + cascode_conductance(
        op.total(stages.float_cascode, "gds"), op.total(stages.float_cascode, "gm"),
        op.total(stages.float_cascode, "gmb"), op.total(pair_n, "gds"))
    split = ((op.total(pair_n, "gm") + op.total(pair_n, "gmb") + pair_gds)
             / (op.total(pair_p, "gm") + op.total(pair_p, "gmb") + pair_gds))
    gain1 = gm1 / (n_side + split * p_side)
    gm2_dc = op.total(stages.out_n, "gm") + split * op.total(stages.out_p, "gm")
    gain = gain1 * gm2_dc / g2
    first_pole = gain_bandwidth / gain

    # LUMPED POLES
    # The folding node on the INP side carries the whole signal. The INN side reaches the output through the
    # mirror, which carries half of it, so its folding node and the mirror input count at half their delay.
    fold_plus, _ = node_capacitance(op, elements, {stages.fold_plus})
    fold_minus, _ = node_capacitance(op, elements, {stages.fold_minus})
    mirror, _ = node_capacitance(op, elements, mirror_input)
    delay = (fold_plus / (op.total(stages.ncas_plus, "gm") + op.total(stages.ncas_plus, "gmb"))
             + 0.5 * fold_minus / (op.total(stages.ncas_minus, "gm") + op.total(stages.ncas_minus, "gmb"))
             + 0.5 * mirror / op.total(stages.top_minus, "gm"))
    lumped_pole = 1 / (1 / second_pole + delay)
    zero = 1 / (cc * (rz - 1 / gm2))

    # NULLING POLE
    # C1 holds the output gates and is about half of Cc, so the pole of Rz with C1 sits near the zero. It is
    # kept as a pole of its own: lumped into the second pole, it would lower the crossover as well.
    nulling_pole = 1 / (rz * c1)

    # SLEW
    tail_current = sum(abs(op.of(device, "ids")) for device in stages.pair_plus + stages.pair_minus)
    slew = tail_current / cc

    # NOISE
    first_noise = current_noise(op, stages.pair_plus + stages.pair_minus + stages.sink_plus + stages.sink_minus
                                + stages.top_plus + stages.top_minus)
    output_noise = current_noise(op, stages.out_p + stages.out_n)
    input_noise = first_noise / gm1 ** 2 + output_noise / (gm2_dc * gain1) ** 2

    parts = {"gm1": gm1, "g1": g1, "gm2": gm2, "g2": g2, "split": split, "c1": c1, "c2": c2, "cc": cc, "rz": rz,
             "delay": delay, "tail_current": tail_current}
    return Prediction(gain, first_pole, lumped_pole, zero, nulling_pole, slew / 1e6, input_noise, parts)


# MEASUREMENTS
def bandwidth(frequency, magnitude):
    """First frequency at which a magnitude response falls 3 dB below its value at the lowest frequency,
    interpolated in log frequency and dB."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if frequency.ndim != 1 or frequency.shape != magnitude.shape or len(frequency) < 2:
        raise MeasureError("frequency and magnitude must be two vectors of one length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(magnitude))):
        raise MeasureError("the response holds a value that is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the frequencies must be positive and rising")
    if magnitude[0] <= 0:
        raise MeasureError("the response starts at zero")
    level = 20 * np.log10(np.maximum(magnitude, 1e-300) / magnitude[0])
    below = np.nonzero(level < -3.0103)[0]
    if not len(below):
        raise MeasureError("the response never falls 3 dB")
    after = below[0]
    before = after - 1
    x = np.log10(frequency[[before, after]])
    y = level[[before, after]]
    return float(10 ** (x[0] + (-3.0103 - y[0]) * (x[1] - x[0]) / (y[1] - y[0])))


def error_pct(model, transistors):
    if not (math.isfinite(model) and math.isfinite(transistors)) or model <= 0 or transistors <= 0:
        raise MeasureError(f"bandwidths must be positive numbers, got {model} and {transistors}")
    return 100 * abs(model - transistors) / transistors
