import re
from dataclasses import dataclass, field
from pathlib import Path

# Kit devices that the model reads, by their subcircuit names, with their terminal names in order.
KIT_DEVICES = {
    "sg13_hv_nmos": ("d", "g", "s", "b"),
    "sg13_hv_pmos": ("d", "g", "s", "b"),
    "cap_cmim": ("plus", "minus"),
    "rsil": ("a", "b", "body"),
    "cparasitic": ("plus", "minus"),
}

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")


class NetlistError(Exception):
    pass


@dataclass
class Element:
    """A kit device or a capacitor of the flattened netlist. Nets and names are in lower case, as ngspice
    keeps them, and the path is the chain of instance names from the top cell down."""
    path: tuple
    kind: str
    nets: dict
    params: dict = field(default_factory=dict)

    @property
    def name(self):
        return ".".join(self.path)

    @property
    def is_mos(self):
        return self.kind in ("sg13_hv_nmos", "sg13_hv_pmos")

    @property
    def is_pmos(self):
        return self.kind == "sg13_hv_pmos"

    def channel(self):
        return {self.nets["d"], self.nets["s"]}

    def other_end(self, net):
        """The channel terminal that is not on net, or None where both are."""
        ends = [self.nets["d"], self.nets["s"]]
        ends.remove(net)
        return None if ends[0] == net else ends[0]

    def probe(self, instance, parameter):
        """The ngspice vector of one operating-point parameter, for the top cell placed as instance."""
        inner = ".".join([instance, *self.path])
        if self.is_mos:
            return f"@n.{inner}.n{self.kind}[{parameter}]"
        if self.kind == "rsil":
            return f"@n.{inner}.nr1[{parameter}]"
        if self.kind == "cap_cmim":
            return f"@c.{inner}.c1[{parameter}]"
        raise NetlistError(f"{self.name}: no operating point is read from a {self.kind}")


def value(text):
    match = VALUE.match(text.lower())
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def logical_lines(text):
    """Statements with continuations joined and comments dropped, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [line.lower() for line in lines]


def read_subcircuits(text):
    """Every .subckt of a netlist as name -> (ports, element lines)."""
    subcircuits = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current:
                raise NetlistError(f".subckt {words[1]} opens inside {current}")
            current = words[1]
            ports = [word for word in words[2:] if "=" not in word]
            subcircuits[current] = (ports, [])
        elif words[0] == ".ends":
            if not current:
                raise NetlistError(".ends with no .subckt")
            current = None
        elif current and not words[0].startswith("."):
            subcircuits[current][1].append(words)
    if current:
        raise NetlistError(f".subckt {current} has no .ends")
    return subcircuits


def split_instance(words):
    """Nodes, subcircuit name and parameters of an X line."""
    params = {}
    positional = []
    for word in words[1:]:
        if "=" in word:
            key, _, text = word.partition("=")
            params[key] = text
        else:
            positional.append(word)
    if len(positional) < 2:
        raise NetlistError(f"{words[0]}: no nodes or no subcircuit")
    return positional[:-1], positional[-1], params


def flatten(text, top="frelto"):
    """The kit devices and capacitors of cell top, with every net named from the top cell: its ports by their
    own names, inner nets by the instance path and the local name (xfc.tail)."""
    subcircuits = read_subcircuits(text)
    if top not in subcircuits:
        raise NetlistError(f"no .subckt {top} in the netlist")
    ports, _ = subcircuits[top]
    elements = []
    _expand(subcircuits, top, (), {port: port for port in ports}, elements, [top])
    return ports, elements


def _expand(subcircuits, cell, path, mapping, elements, stack):
    ports, lines = subcircuits[cell]

    def net(local):
        if local == "0":
            return "0"
        if local not in mapping:
            mapping[local] = ".".join([*path, local])
        return mapping[local]

    for words in lines:
        name = words[0]
        if name.startswith("x"):
            nodes, kind, params = split_instance(words)
            if kind in KIT_DEVICES:
                terminals = KIT_DEVICES[kind]
                if len(nodes) != len(terminals):
                    raise NetlistError(f"{name}: {kind} takes {len(terminals)} nodes, not {len(nodes)}")
                numbers = {key: value(text) for key, text in params.items() if key in ("w", "l", "ng", "c")}
                elements.append(Element((*path, name), kind, {terminal: net(node)
                                                              for terminal, node in zip(terminals, nodes)},
                                        numbers))
            elif kind in subcircuits:
                if kind in stack:
                    raise NetlistError(f"{name}: {kind} instantiates itself")
                inner_ports = subcircuits[kind][0]
                if len(nodes) != len(inner_ports):
                    raise NetlistError(f"{name}: {kind} has {len(inner_ports)} ports, not {len(nodes)}")
                inner = {port: net(node) for port, node in zip(inner_ports, nodes)}
                _expand(subcircuits, kind, (*path, name), inner, elements, [*stack, kind])
            else:
                raise NetlistError(f"{name}: unknown subcircuit {kind}")
        elif name.startswith("c"):
            if len(words) < 4:
                raise NetlistError(f"{name}: a capacitor needs two nodes and a value")
            elements.append(Element((*path, name), "capacitor", {"plus": net(words[1]), "minus": net(words[2])},
                                    {"c": value(words[3])}))
        elif name.startswith("r"):
            if len(words) < 4:
                raise NetlistError(f"{name}: a resistor needs two nodes and a value")
            elements.append(Element((*path, name), "resistor", {"a": net(words[1]), "b": net(words[2])},
                                    {"r": value(words[3])}))
        else:
            raise NetlistError(f"{name}: the model reads no element of this kind")


def read_netlist(path, top="frelto"):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no netlist at {path}")
    return flatten(path.read_text(), top)
