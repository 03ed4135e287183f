from dataclasses import dataclass

SUPPLIES = {"vdd", "vss", "0"}


class StageError(Exception):
    pass


@dataclass
class Stages:
    """Frelto's devices grouped by their place in the amplifier. Each group holds every device of the
    flattened netlist that sits there, so a device drawn as several fingers is one group of several."""
    pair_plus: list      # gate on INP
    pair_minus: list     # gate on INN
    sink_plus: list
    sink_minus: list
    ncas_plus: list      # folding cascode into the first-stage output
    ncas_minus: list
    pcas_plus: list      # top cascode into the first-stage output
    pcas_minus: list
    top_plus: list
    top_minus: list
    float_pair: list     # class-AB pair between GP and GN
    out_p: list
    out_n: list
    miller: list         # Miller capacitors, one per branch
    nulling: list        # (elements, GP or GN, inner plate) of each Miller branch's resistor network
    tail: str
    fold_plus: str
    fold_minus: str
    gp: str
    gn: str
    mirror: tuple        # the two nets of the mirror input, tied by the floating source (XL, YL)

    def mos(self):
        groups = [self.pair_plus, self.pair_minus, self.sink_plus, self.sink_minus, self.ncas_plus,
                  self.ncas_minus, self.pcas_plus, self.pcas_minus, self.top_plus, self.top_minus,
                  self.float_pair, self.out_p, self.out_n]
        return [device for group in groups for device in group]


def _only(nets, what):
    nets = set(nets)
    if len(nets) != 1:
        found = ", ".join(sorted(str(net) for net in nets)) or "none"
        raise StageError(f"{what}: expected one net, found {found}")
    return nets.pop()


def _group(devices, what, test):
    found = [device for device in devices if test(device)]
    if not found:
        raise StageError(f"no device found for {what}")
    return found


def find_stages(elements):
    mos = [element for element in elements if element.is_mos]
    pmos = [device for device in mos if device.is_pmos]
    nmos = [device for device in mos if not device.is_pmos]

    # OUTPUT STAGE
    out_p = _group(pmos, "the output PMOS", lambda device: device.channel() == {"out", "vdd"})
    out_n = _group(nmos, "the output NMOS", lambda device: device.channel() == {"out", "vss"})
    gp = _only((device.nets["g"] for device in out_p), "gate of the output PMOS")
    gn = _only((device.nets["g"] for device in out_n), "gate of the output NMOS")
    if gp == gn:
        raise StageError("the output devices share one gate net, so there is no class-AB control")

    # INPUT PAIR
    pair_plus = _group(pmos, "the input device on INP", lambda device: device.nets["g"] == "inp")
    pair_minus = _group(pmos, "the input device on INN", lambda device: device.nets["g"] == "inn")
    tail = _only(set.intersection(*(device.channel() for device in pair_plus + pair_minus)), "tail of the pair")
    fold_plus = _only((device.other_end(tail) for device in pair_plus), "drain of the INP devices")
    fold_minus = _only((device.other_end(tail) for device in pair_minus), "drain of the INN devices")

    # FOLDING SINKS AND CASCODES
    sink_plus = _group(nmos, "the sink on the INP side", lambda device: device.channel() == {fold_plus, "vss"})
    sink_minus = _group(nmos, "the sink on the INN side", lambda device: device.channel() == {fold_minus, "vss"})
    ncas_plus = _group(nmos, "the folding cascode on the INP side",
                       lambda device: fold_plus in device.channel() and device.other_end(fold_plus) in (gp, gn))
    ncas_minus = _group(nmos, "the folding cascode on the INN side",
                        lambda device: fold_minus in device.channel()
                        and device.other_end(fold_minus) not in SUPPLIES | {None})
    n_output = _only((device.other_end(fold_plus) for device in ncas_plus), "drain of the folding cascode")
    p_output = gp if n_output == gn else gn
    mirror_low = _only((device.other_end(fold_minus) for device in ncas_minus), "drain of the INN cascode")

    # TOP MIRROR
    def to_vdd(net):
        return [device for device in pmos if device.channel() == {net, "vdd"}]

    pcas_plus = _group(pmos, "the top cascode into the first-stage output",
                       lambda device: p_output in device.channel()
                       and device.other_end(p_output) not in SUPPLIES | {None, n_output}
                       and to_vdd(device.other_end(p_output)))
    top_node = _only((device.other_end(p_output) for device in pcas_plus), "source of the top cascode")
    top_plus = to_vdd(top_node)
    mirror_gate = _only((device.nets["g"] for device in top_plus), "gate of the top devices")
    top_minus = _group(pmos, "the mirror input device",
                       lambda device: device.nets["g"] == mirror_gate and "vdd" in device.channel()
                       and device.other_end("vdd") not in (top_node, None))
    top_minus_node = _only((device.other_end("vdd") for device in top_minus), "drain of the mirror input")
    pcas_minus = _group(pmos, "the cascode of the mirror input",
                        lambda device: device.channel() == {top_minus_node, mirror_gate})

    # CLASS-AB PAIR
    float_pair = _group(mos, "the class-AB pair", lambda device: device.channel() == {gp, gn})

    # MILLER BRANCHES
    miller = [element for element in elements if element.kind == "cap_cmim"
              and "out" in element.nets.values() and len(set(element.nets.values())) == 2]
    if not miller:
        raise StageError("no Miller capacitor on OUT")
    nulling = [_nulling_network(elements, capacitor, {gp, gn}) for capacitor in miller]

    return Stages(pair_plus, pair_minus, sink_plus, sink_minus, ncas_plus, ncas_minus, pcas_plus, pcas_minus,
                  top_plus, top_minus, float_pair, out_p, out_n, miller, nulling, tail, fold_plus, fold_minus,
                  gp, gn, (mirror_gate, mirror_low))


def _nulling_network(elements, capacitor, targets):
    """The rsil segments and switches between a Miller capacitor's inner plate and GP or GN."""
    start = next(net for net in capacitor.nets.values() if net != "out")
    links = [element for element in elements
             if element.kind == "rsil" or (element.is_mos and element.nets["d"] != element.nets["s"])]
    reached, network, frontier = {start}, [], [start]
    while frontier:
        net = frontier.pop()
        for element in links:
            ends = [element.nets["a"], element.nets["b"]] if element.kind == "rsil" else \
                [element.nets["d"], element.nets["s"]]
            if net not in ends or element in network:
                continue
            network.append(element)
            for end in ends:
                if end in targets or end in reached:
                    continue
                if end in SUPPLIES or end == "out" or end in ("inp", "inn", "iref", "mode"):
                    raise StageError(f"the nulling network of {capacitor.name} reaches {end}")
                reached.add(end)
                frontier.append(end)
    far = {end for element in network for end in element.nets.values() if end in targets}
    if len(far) != 1:
        raise StageError(f"the nulling network of {capacitor.name} reaches {len(far)} of GP and GN, not one")
    return network, far.pop(), start
