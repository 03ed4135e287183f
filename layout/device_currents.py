import csv
import re
import sys
from pathlib import Path

from model.bench import BenchError, environment, run_ngspice, spice_init
from model.netlist import NetlistError, read_netlist

INSTANCE = "xdut"
SUPPLIES = ("vdd", "vss")
REFERENCE_UA = 10.0
# The device currents must add up to what the supply sources deliver, less leakage and the node shunts.
BALANCE_PCT = 1.0
PROBE = re.compile(r"^(@\S+\[ids\])\s*=\s*(\S+)\s*$", re.I)
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")

DECK = """\
Frelto device currents at the supply nets, idle in unity gain
.include {header}
.include {netlist}

* SUPPLY, REFERENCE AND MODE
vsupply vdd 0 {{vdd}}
vref_supply ref_supply 0 {{vdd}}
iref ref_supply iref {reference}u
vmode mode_drive 0 {{fast*vdd}}
rmode mode_drive mode 1k
rchop 0 chop 1k

* INPUT
vinp input_drive 0 dc 0.45
rsource input_drive inp 50

* BUFFER AND LOAD
{instance} vdd 0 inp out out iref mode chop frelto
cload out 0 2p

.control
op
let supply_ua = -i(vsupply)*1e6
print supply_ua
{probes}
.endc

.end
"""


def supply_devices(elements):
    """Each transistor with its drain or source on a supply net, and that net."""
    found = []
    for element in elements:
        if not element.is_mos:
            continue
        nets = {element.nets["d"], element.nets["s"]} & set(SUPPLIES)
        if len(nets) == 1:
            found.append((element, nets.pop()))
    if not found:
        raise BenchError("no transistor has its drain or source on VDD or VSS")
    return found


def read_currents(output, devices):
    """Drain currents in uA by device name, and the supply current, from the printed operating point."""
    wanted = {element.probe(INSTANCE, "ids").lower(): element.name for element, _ in devices}
    currents, supply = {}, None
    for line in output.splitlines():
        line = line.strip()
        probe = PROBE.match(line)
        if probe and probe[1].lower() in wanted:
            currents[wanted[probe[1].lower()]] = abs(number(probe[2], probe[1])) * 1e6
            continue
        figure = FIGURE.match(line)
        if figure and figure[1] == "supply_ua":
            supply = number(figure[2], "supply_ua")
    missing = [name for name in wanted.values() if name not in currents]
    if missing:
        raise BenchError(f"ngspice printed no drain current for {len(missing)} devices, the first {missing[0]}")
    if supply is None:
        raise BenchError("ngspice printed no supply_ua")
    return currents, supply


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{what} is not a number: {text}") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise BenchError(f"{what} is {text}")
    return value


def balance(devices, currents, supply_ua, reference_ua):
    """Each net's device total against the sources: VDD delivers the supply current, and VSS returns it with
    the reference current."""
    totals = {net: sum(currents[element.name] for element, on in devices if on == net) for net in SUPPLIES}
    expected = {"vdd": supply_ua, "vss": supply_ua + reference_ua}
    for net in SUPPLIES:
        error = 100 * (totals[net] - expected[net]) / expected[net]
        if abs(error) > BALANCE_PCT:
            raise BenchError(f"the {net.upper()} devices carry {totals[net]:.3f} uA against {expected[net]:.3f} uA "
                             f"from the sources ({error:+.2f}%)")
    return totals


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    _, elements = read_netlist(environment("SIGNOFF_NETLIST"))
    devices = supply_devices(elements)

    probes = "\n".join(f"print {element.probe(INSTANCE, 'ids')}" for element, _ in devices)
    spice_init(folder)
    output = run_ngspice(folder, DECK.format(header=environment("SIGNOFF_HEADER"),
                                             netlist=environment("SIGNOFF_NETLIST"), instance=INSTANCE,
                                             reference=REFERENCE_UA, probes=probes), name="device_currents")
    currents, supply = read_currents(output, devices)
    totals = balance(devices, currents, supply, REFERENCE_UA)

    with open(folder / "device_currents.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["device", "net", "current_ua"])
        for element, net in devices:
            writer.writerow([element.name, net.upper(), f"{currents[element.name]:.4f}"])

    print(f"supply_ua = {supply:.3f}")
    print(f"vdd_devices_ua = {totals['vdd']:.3f}")
    print(f"vss_devices_ua = {totals['vss']:.3f}")
    print(f"largest_device_ua = {max(currents.values()):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, NetlistError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
