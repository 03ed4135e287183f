from dataclasses import dataclass

SUPPLIES = {"vdd", "vss", "0"}

# PHASE LINES
# The benches hold CHOP low. PHI_A and PHI_BN are then high and PHI_B and PHI_AN low, so the straight switches of
# every commutator are closed and the cross switches open.
PHASES_HIGH = {"phi_a", "phi_bn"}
PHASES_LOW = {"phi_b", "phi_an"}


class StageError(Exception):
    pass


@dataclass
class Stages:
    """Frelto's devices grouped by their place in the amplifier. Each group holds every device of the
    flattened netlist that sits there, so a device drawn as several fingers is one group of several."""
    pair_plus: list      # gate behind INP
    pair_minus: list     # gate behind INN
    sink_plus: list
    sink_minus: list
    ncas_plus: list      # folding cascode into the first-stage output
    ncas_minus: list
    pcas_plus: list      # top cascode into the first-stage output
    pcas_minus: list
    top_plus: list
    top_minus: list
    float_pair: list     # class-AB pair: the PMOS between GP and GN, the NMOS from GN to its cascode
    float_cascode: list  # cascode from the pair's NMOS to GP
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
    switches: list       # commutator switches, closed and open
    joined: dict         # each net on a closed switch, with the nets that closed switches join it to

    def mos(self):
        groups = [self.pair_plus, self.pair_minus, self.sink_plus, self.sink_minus, self.ncas_plus,
                  self.ncas_minus, self.pcas_plus, self.pcas_minus, self.top_plus, self.top_minus,
                  self.float_pair, self.float_cascode, self.out_p, self.out_n]
        return [device for group in groups for device in group]

    def node(self, *nets):
        """The nets given and every net that a closed switch joins to them, which the model takes as one node."""
        return set().union(*(self.joined.get(net, {net}) for net in nets))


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


# COMMUTATORS
def _is_closed(switch):
    return switch.nets["g"] in (PHASES_LOW if switch.is_pmos else PHASES_HIGH)


def _neighbours(switches):
    found = {}
    for switch in switches:
        drain, source = switch.nets["d"], switch.nets["s"]
        found.setdefault(drain, set()).add(source)
        found.setdefault(source, set()).add(drain)
    return found


def _joined(closed):
    """Each net on a closed switch with the nets that the closed switches join it to. A closed switch joins one
    device net to one stage net, so each node holds two nets."""
    neighbours = _neighbours(closed)
    joined = {}
    for start in neighbours:
        if start in joined:
            continue
        node, frontier = {start}, [start]
        while frontier:
            for net in neighbours[frontier.pop()] - node:
                node.add(net)
                frontier.append(net)
        if len(node) != 2:
            raise StageError(f"closed commutator switches join {len(node)} nets into one node: "
                             + ", ".join(sorted(node)))
        node = frozenset(node)
        joined.update(dict.fromkeys(node, node))
    return joined


class Commutators:
    """The switches on the phase lines with CHOP low, each a closed straight switch or an open cross switch."""

    def __init__(self, mos):
        self.switches = [device for device in mos if device.nets["g"] in PHASES_HIGH | PHASES_LOW
                         and not device.channel() & SUPPLIES]
        if not self.switches:
            raise StageError("no commutator switch on the phase lines")
        self.joined = _joined([switch for switch in self.switches if _is_closed(switch)])
        self.crossed = _neighbours([switch for switch in self.switches if not _is_closed(switch)])
        self.device_nets = set()

    def through(self, net):
        """The net that closed switches join to net, or None."""
        node = self.joined.get(net)
        return None if node is None else next(iter(node - {net}))

    def stage_nets(self, left, right, what):
        """The stage nets of the device nets left and right. Each must reach its own stage net through closed
        switches and the other one's through open switches alone."""
        outer = []
        for net in (left, right):
            if self.through(net) is None:
                raise StageError(f"the {what} commutator: {net} reaches no closed switch")
            outer.append(self.through(net))
        for net, crossed in ((left, outer[1]), (right, outer[0])):
            found = self.crossed.get(net, set())
            if found != {crossed}:
                listed = ", ".join(sorted(found)) or "nothing"
                raise StageError(f"the {what} commutator: open switches join {net} to {listed}, not to {crossed}")
        self.device_nets |= {left, right}
        return outer

    def check_every_switch_placed(self):
        for switch in self.switches:
            if not switch.channel() & self.device_nets:
                ends = " and ".join(sorted(switch.channel()))
                raise StageError(f"{switch.name} switches {ends}, which belong to no commutator of the first stage")


def find_stages(elements):
    mos = [element for element in elements if element.is_mos]
    commutators = Commutators(mos)
    switches = {switch.name for switch in commutators.switches}
    devices = [device for device in mos if device.name not in switches]
    pmos = [device for device in devices if device.is_pmos]
    nmos = [device for device in devices if not device.is_pmos]
    through = commutators.through

    # OUTPUT STAGE
    out_p = _group(pmos, "the output PMOS", lambda device: device.channel() == {"out", "vdd"})
    out_n = _group(nmos, "the output NMOS", lambda device: device.channel() == {"out", "vss"})
    gp = _only((device.nets["g"] for device in out_p), "gate of the output PMOS")
    gn = _only((device.nets["g"] for device in out_n), "gate of the output NMOS")
    if gp == gn:
        raise StageError("the output devices share one gate net, so there is no class-AB control")

    # INPUT PAIR
    pair_plus = _group(pmos, "the input device behind INP, a PMOS gate that a closed switch joins to INP",
                       lambda device: through(device.nets["g"]) == "inp")
    pair_minus = _group(pmos, "the input device behind INN, a PMOS gate that a closed switch joins to INN",
                        lambda device: through(device.nets["g"]) == "inn")
    gate_minus = _only((device.nets["g"] for device in pair_minus), "gate of the INN devices")
    gate_plus = _only((device.nets["g"] for device in pair_plus), "gate of the INP devices")
    commutators.stage_nets(gate_minus, gate_plus, "input")
    tail = _only(set.intersection(*(device.channel() for device in pair_plus + pair_minus)), "tail of the pair")
    fold_plus = _only((device.other_end(tail) for device in pair_plus), "drain of the INP devices")
    fold_minus = _only((device.other_end(tail) for device in pair_minus), "drain of the INN devices")

    # FOLDING SINKS AND CASCODES
    def folding_cascode(fold):
        return lambda device: fold in device.channel() and device.other_end(fold) not in SUPPLIES | {None}

    sink_plus = _group(nmos, "the sink on the INP side", lambda device: device.channel() == {fold_plus, "vss"})
    sink_minus = _group(nmos, "the sink on the INN side", lambda device: device.channel() == {fold_minus, "vss"})
    ncas_plus = _group(nmos, "the folding cascode on the INP side", folding_cascode(fold_plus))
    ncas_minus = _group(nmos, "the folding cascode on the INN side", folding_cascode(fold_minus))
    n_drain_plus = _only((device.other_end(fold_plus) for device in ncas_plus), "drain of the INP cascode")
    n_drain_minus = _only((device.other_end(fold_minus) for device in ncas_minus), "drain of the INN cascode")
    n_output, mirror_low = commutators.stage_nets(n_drain_plus, n_drain_minus, "NMOS leg")
    if n_output not in (gp, gn):
        raise StageError(f"the folding cascode on the INP side reaches {n_output}, not GP or GN")
    p_output = gp if n_output == gn else gn

    # TOP MIRROR
    def to_vdd(net):
        return [device for device in pmos if device.channel() == {net, "vdd"}]

    p_drain_plus = through(p_output)
    if p_drain_plus is None:
        raise StageError(f"the PMOS leg commutator: {p_output} reaches no closed switch")
    pcas_plus = _group(pmos, "the top cascode into the first-stage output",
                       lambda device: p_drain_plus in device.channel()
                       and device.other_end(p_drain_plus) not in SUPPLIES | {None}
                       and to_vdd(device.other_end(p_drain_plus)))
    top_node = _only((device.other_end(p_drain_plus) for device in pcas_plus), "source of the top cascode")
    top_plus = to_vdd(top_node)
    mirror_gate = _only((device.nets["g"] for device in top_plus), "gate of the top devices")
    top_minus = _group(pmos, "the mirror input device",
                       lambda device: device.nets["g"] == mirror_gate and "vdd" in device.channel()
                       and device.other_end("vdd") not in (top_node, None))
    top_minus_node = _only((device.other_end("vdd") for device in top_minus), "drain of the mirror input")
    pcas_minus = _group(pmos, "the cascode of the mirror input",
                        lambda device: top_minus_node in device.channel()
                        and device.other_end(top_minus_node) not in SUPPLIES | {None})
    p_drain_minus = _only((device.other_end(top_minus_node) for device in pcas_minus),
                          "drain of the cascode of the mirror input")
    _, diode = commutators.stage_nets(p_drain_plus, p_drain_minus, "PMOS leg")
    if diode != mirror_gate:
        raise StageError(f"the cascode of the mirror input reaches {diode}, not the gate of the top devices "
                         f"({mirror_gate})")
    commutators.check_every_switch_placed()

    # CLASS-AB PAIR
    pair_p = _group(pmos, "the PMOS of the class-AB pair", lambda device: device.channel() == {gp, gn})
    float_cascode = _group(nmos, "the cascode of the class-AB pair",
                           lambda device: gp in device.channel() and device.nets["g"] != gp
                           and device.other_end(gp) not in SUPPLIES | {gn, "out", None})
    cascode_source = _only((device.other_end(gp) for device in float_cascode), "source of the class-AB cascode")
    pair_n = _group(nmos, "the NMOS of the class-AB pair", lambda device: device.channel() == {cascode_source, gn})
    float_pair = pair_p + pair_n

    # MILLER BRANCHES
    miller = [element for element in elements if element.kind == "cap_cmim"
              and "out" in element.nets.values() and len(set(element.nets.values())) == 2]
    if not miller:
        raise StageError("no Miller capacitor on OUT")
    nulling = [_nulling_network(elements, capacitor, {gp, gn}) for capacitor in miller]

    return Stages(pair_plus, pair_minus, sink_plus, sink_minus, ncas_plus, ncas_minus, pcas_plus, pcas_minus,
                  top_plus, top_minus, float_pair, float_cascode, out_p, out_n, miller, nulling, tail, fold_plus,
                  fold_minus, gp, gn, (mirror_gate, mirror_low), commutators.switches, commutators.joined)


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
