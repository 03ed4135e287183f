#!/usr/bin/env python3
import argparse
import csv
import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db

GDS_HEADER = b"\x00\x06\x00\x02"
SUPPLIES = ("VDD", "VSS")


class TableError(Exception):
    pass


# RUN
def run_currents(folder):
    """Device currents by schematic name, with their net, from the one run of the device_currents bench."""
    found = sorted(Path(folder).rglob("device_currents.csv"))
    if len(found) != 1:
        raise TableError(f"{len(found)} device_currents.csv files under {folder}, not one")
    currents = {}
    with open(found[0], newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["device", "net", "current_ua"]:
            raise TableError(f"{found[0]} has the columns {reader.fieldnames}")
        for line in reader:
            try:
                value = float(line["current_ua"])
            except ValueError:
                raise TableError(f"{found[0]}: {line['device']} has no number: {line['current_ua']}") from None
            if not math.isfinite(value) or value < 0:
                raise TableError(f"{found[0]}: {line['device']} carries {line['current_ua']} uA")
            if line["net"] not in SUPPLIES:
                raise TableError(f"{found[0]}: {line['device']} is on {line['net']}, not a supply")
            if line["device"] in currents:
                raise TableError(f"{found[0]}: {line['device']} appears twice")
            currents[line["device"]] = (line["net"], value)
    if not currents:
        raise TableError(f"{found[0]} lists no device")
    return currents, found[0]


# LAYOUT
def drawn_devices(path, top_name):
    """Drawn name, row and shares of schematic devices of every transistor placed in the top cell."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no GDS file at {path}")
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise TableError(f"{path} is not a GDSII stream")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(top_name)
    if top is None:
        raise TableError(f"{path} has no cell named {top_name}")
    devices = []
    for instance in top.each_inst():
        name, row, text = instance.property(1), instance.property(2), instance.property(3)
        if name is None:
            continue
        words = str(text or "").split()
        if not words or len(words) % 2:
            raise TableError(f"{name}: unreadable shares '{text}'")
        try:
            shares = [(words[at], float(words[at + 1])) for at in range(0, len(words), 2)]
        except ValueError:
            raise TableError(f"{name}: unreadable shares '{text}'") from None
        devices.append((str(name), str(row), shares))
    if not devices:
        raise TableError(f"no instance of {top_name} carries a device name")
    return devices


def table(devices, currents):
    """One line a drawn device on a supply: row, drawn name, net and its share of the schematic currents.
    Every schematic device on a supply must be drawn exactly once over all its parts."""
    drawn = {device: 0.0 for device in currents}
    lines = []
    for name, row, shares in devices:
        nets = {currents[device][0] for device, _ in shares if device in currents}
        if not nets:
            continue
        if len(nets) > 1:
            raise TableError(f"{name} holds devices on both supplies")
        current = 0.0
        for device, part in shares:
            if device in currents:
                drawn[device] += part
                current += part * currents[device][1]
        lines.append((row, name, nets.pop(), current))
    wrong = [f"{device} ({part:g})" for device, part in drawn.items() if abs(part - 1.0) > 1e-6]
    if wrong:
        raise TableError(f"{len(wrong)} supply devices are not drawn once in all, the first {wrong[0]}")
    return lines


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "circuits", "layout"], capture_output=True, text=True)
    if head.returncode != 0 or dirty.returncode != 0:
        raise TableError("git could not name the commit")
    return head.stdout.strip() + (", with uncommitted changes in circuits/ or layout/" if dirty.stdout.strip() else "")


def main():
    parser = argparse.ArgumentParser(description="Device currents of a device_currents run, by drawn device.")
    parser.add_argument("run", help="the --out folder of the signoff sim run")
    parser.add_argument("gds")
    parser.add_argument("out")
    parser.add_argument("--command", required=True, help="the signoff sim command that made the run")
    parser.add_argument("--top", default="frelto")
    args = parser.parse_args()

    try:
        currents, source = run_currents(args.run)
        lines = table(drawn_devices(args.gds, args.top), currents)
        where = commit()
    except (TableError, OSError, RuntimeError) as error:
        print(f"row_currents: {error}", file=sys.stderr)
        return 2

    with open(args.out, "w", newline="") as handle:
        handle.write("# Device currents at the supply nets, written by layout/row_currents.py from "
                     f"{source}. Do not edit.\n")
        handle.write(f"# run: {args.command} (commit {where}, schematic)\n")
        writer = csv.writer(handle)
        writer.writerow(["row", "device", "net", "current_ua"])
        for row, name, net, current in sorted(lines):
            writer.writerow([row, name, net, f"{current:.4f}"])
    totals = {net: sum(line[3] for line in lines if line[2] == net) for net in SUPPLIES}
    print(f"{args.out}: {len(lines)} drawn devices, VDD {totals['VDD']:.1f} uA, VSS {totals['VSS']:.1f} uA")
    return 0


if __name__ == "__main__":
    sys.exit(main())
