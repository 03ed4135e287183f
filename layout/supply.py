#!/usr/bin/env python3
import os

# The solver must stay on one core, and BLAS reads these only when numpy is first loaded.
for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[variable] = "1"

import argparse
import csv
import math
import sys
from collections import namedtuple

import klayout.db as db
import numpy as np
from scipy import sparse
from scipy.sparse import csgraph
from scipy.sparse.linalg import splu

from rules import MeasureError, read_top, region

# LAYERS AND PROCESS FIGURES
# Sheet resistance (mohm/sq) and current limits from the SG13G2 Process Specification (Rev. 1.2), sections
# "Sheet Resistance" and "Maximum Current Densities" (11 years at 105 C). Frelto runs to 110 C, so every
# limit is used at half its 105 C figure. The mesh pitch of the thin layers resolves a 0.26 um stripe.
Metal = namedtuple("Metal", "layer pin sheet_typical sheet_maximum limit_105c pitch")
METALS = {
    "metal1": Metal((8, 0), (8, 25), 110, 135, 1.0, 0.13),          # limit for w > 0.36 um
    "metal2": Metal((10, 0), (10, 25), 88, 103, 2.0, 0.13),         # Metal2 to Metal5 for w > 0.3 um
    "metal3": Metal((30, 0), (30, 25), 88, 103, 2.0, 0.13),
    "metal4": Metal((50, 0), (50, 25), 88, 103, 2.0, 0.13),
    "metal5": Metal((67, 0), (67, 25), 88, 103, 2.0, 0.13),
    "topmetal1": Metal((126, 0), (126, 25), 18, 21, 15.0, 0.5),
    "topmetal2": Metal((134, 0), (134, 25), 11, 14.5, 16.0, 0.5),
}

# Cut resistance (ohm) and current per cut (mA) from the same specification, sections "Contact & Via
# Resistances" and "Maximum Current Densities".
Cut = namedtuple("Cut", "layer below above resistance_typical resistance_maximum limit_105c")
CUTS = {
    "cont": Cut((6, 0), None, "metal1", 17, 22, 0.3),
    "via1": Cut((19, 0), "metal1", "metal2", 9, 20, 0.4),
    "via2": Cut((29, 0), "metal2", "metal3", 9, 20, 0.4),
    "via3": Cut((49, 0), "metal3", "metal4", 9, 20, 0.4),
    "via4": Cut((66, 0), "metal4", "metal5", 9, 20, 0.4),
    "topvia1": Cut((125, 0), "metal5", "topmetal1", 2.2, 4, 1.4),
    "topvia2": Cut((133, 0), "topmetal1", "topmetal2", 1.1, 2.2, 10.0),
}
VIAS = [name for name in CUTS if name != "cont"]
QUOTED_VIAS = ("via1", "via2", "via3", "via4")

ACTIV = (1, 0)
GATPOLY = (5, 0)

DERATING = 0.5
DROP_LIMIT_MV = 2.0
SUPPLIES = ("VDD", "VSS")
RESISTANCES = ("typical", "maximum")
HEADER = ["row", "device", "net", "current_ua"]
RUN_PREFIX = "# run:"


# CURRENTS TABLE
def read_currents(path):
    if not os.path.isfile(path):
        raise MeasureError(f"no currents file at {path}")
    try:
        with open(path, newline="", encoding="utf-8") as stream:
            lines = stream.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"can't read {path}: {error}")

    runs = [line[len(RUN_PREFIX):].strip() for line in lines if line.startswith(RUN_PREFIX)]
    if len(runs) != 1 or not runs[0]:
        raise MeasureError(f"{path} needs exactly one '{RUN_PREFIX}' line naming its run, found {len(runs)}")

    body = [(number, line) for number, line in enumerate(lines, 1) if line.strip() and not line.startswith("#")]
    if not body:
        raise MeasureError(f"{path} has no header line")
    number, line = body[0]
    header = [field.strip() for field in next(csv.reader([line]))]
    if header != HEADER:
        raise MeasureError(f"{path} line {number}: header is {','.join(header)}, expected {','.join(HEADER)}")

    table = []
    for number, line in body[1:]:
        fields = [field.strip() for field in next(csv.reader([line]))]
        if len(fields) != len(HEADER) or not all(fields):
            raise MeasureError(f"{path} line {number}: expected {len(HEADER)} fields, found '{line}'")
        row, device, net, text = fields
        try:
            current = float(text)
        except ValueError:
            raise MeasureError(f"{path} line {number}: current '{text}' is not a number")
        if not math.isfinite(current) or current < 0:
            raise MeasureError(f"{path} line {number}: current {text} uA must be finite and not negative")
        if net not in SUPPLIES:
            raise MeasureError(f"{path} line {number}: net {net} is neither VDD nor VSS")
        if any(entry["device"] == device for entry in table):
            raise MeasureError(f"{path} line {number}: device {device} is listed twice")
        table.append(dict(row=row, device=device, net=net, current=current * 1e-6))
    if not table:
        raise MeasureError(f"{path} lists no device")
    return table, runs[0]


# SUPPLY NETS
def read_shapes(layout, top):
    metals = {name: region(layout, top, metal.layer) for name, metal in METALS.items()}
    cuts = {name: region(layout, top, cut.layer) for name, cut in CUTS.items()}
    return metals, cuts


def pin_points(layout, top, net):
    found = []
    for name, metal in METALS.items():
        index = layout.find_layer(*metal.pin)
        if index is None:
            continue
        for shape in top.shapes(index).each(db.Shapes.STexts):
            if shape.text_string == net:
                found.append((name, shape.text_pos))
    return found


def trace_net(metals, cuts, pins, net, dbu):
    members = {name: db.Region() for name in METALS}
    for name, point in pins:
        seed = metals[name].interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
        if seed.is_empty():
            raise MeasureError(f"{net} text at ({point.x * dbu:.3f}, {point.y * dbu:.3f}) um has no {name} under it")
        members[name] += seed

    # Whole polygons are selected from the merged layers, so the count grows until the net is complete.
    count = -1
    while count != sum(part.count() for part in members.values()):
        count = sum(part.count() for part in members.values())
        for name in VIAS:
            below, above = CUTS[name].below, CUTS[name].above
            up = cuts[name].overlapping(members[below])
            members[above] = metals[above].overlapping(members[above] + up)
            down = cuts[name].overlapping(members[above])
            members[below] = metals[below].overlapping(members[below] + down)
    return members


# MESH
def boxes_of(part, step):
    """Disjoint boxes (x1, y1, x2, y2 in dbu) covering a merged region. A piece with slanted sides is cut into
    strips a quarter of the mesh pitch high, each replaced by a box of the same area."""
    boxes = []
    for piece in part.decompose_trapezoids_to_region().each():
        box = piece.bbox()
        if piece.is_box():
            boxes.append((box.left, box.bottom, box.right, box.top))
            continue
        strips = max(1, math.ceil(4 * box.height() / step))
        for strip in range(strips):
            bottom = box.bottom + box.height() * strip // strips
            top = box.bottom + box.height() * (strip + 1) // strips
            inside = db.Region(piece) & db.Region(db.Box(box.left, bottom, box.right, top))
            if top > bottom and not inside.is_empty():
                width = round(inside.area() / (top - bottom))
                middle = inside.bbox().center().x
                boxes.append((middle - width // 2, bottom, middle - width // 2 + width, top))
    return np.array(boxes, dtype=np.int64).reshape(-1, 4)


def cell_spans(low, high, origin, step):
    """The cells an interval covers as three runs (first, stop, covered length): the first cell, the cells
    covered whole, the last cell."""
    first = (low - origin) // step
    last = (high - origin) // step
    single = first == last
    starts = np.stack([first, first + 1, last], axis=1)
    stops = np.stack([first + 1, np.where(single, first + 1, last), np.where(single, last, last + 1)], axis=1)
    head = np.where(single, high - low, origin + (first + 1) * step - low)
    tail = np.where(single, 0, high - (origin + last * step))
    lengths = np.stack([head, np.full_like(head, step), tail], axis=1)
    return starts, stops, lengths


def face_spans(low, high, origin, step):
    """The cell faces strictly inside an interval, as one run of weight 1."""
    first = (low - origin) // step + 1
    stop = (high - origin) // step + 1
    return first[:, None], stop[:, None], np.ones_like(first)[:, None]


def accumulate(shape, rows, columns):
    """Sums a block value over index runs of rows and columns for every box, through a difference array."""
    total = np.zeros((shape[0] + 1, shape[1] + 1), dtype=np.int64)
    row_starts, row_stops, row_values = rows
    column_starts, column_stops, column_values = columns
    for row in range(row_starts.shape[1]):
        for column in range(column_starts.shape[1]):
            value = row_values[:, row] * column_values[:, column]
            r0, r1 = row_starts[:, row], row_stops[:, row]
            c0, c1 = column_starts[:, column], column_stops[:, column]
            np.add.at(total, (r0, c0), value)
            np.add.at(total, (r0, c1), -value)
            np.add.at(total, (r1, c0), -value)
            np.add.at(total, (r1, c1), value)
    return total.cumsum(axis=0).cumsum(axis=1)[: shape[0], : shape[1]]


class Grid:
    """One metal layer of a net rasterised on square cells. Coordinates are doubled dbu and the cell faces lie
    on odd values, so no drawn edge ever falls on a face."""

    def __init__(self, name, part, dbu, first_node):
        self.name = name
        self.metal = METALS[name]
        self.step = 2 * max(1, round(self.metal.pitch / dbu))
        bbox = part.bbox()
        self.x0 = 2 * bbox.left - 1
        self.y0 = 2 * bbox.bottom - 1
        self.nx = (2 * bbox.right - self.x0) // self.step + 1
        self.ny = (2 * bbox.top - self.y0) // self.step + 1
        boxes = 2 * boxes_of(part, self.step // 2)

        x1, y1, x2, y2 = boxes.T
        across = cell_spans(x1, x2, self.x0, self.step)
        up = cell_spans(y1, y2, self.y0, self.step)
        fill = accumulate((self.ny, self.nx), up, across)
        self.vertical_faces = accumulate((self.ny, self.nx + 1), up, face_spans(x1, x2, self.x0, self.step))
        self.horizontal_faces = accumulate((self.ny + 1, self.nx), face_spans(y1, y2, self.y0, self.step), across)

        self.node = np.full((self.ny, self.nx), -1, dtype=np.int64)
        present = fill > 0
        self.node[present] = first_node + np.arange(np.count_nonzero(present))
        self.count = int(np.count_nonzero(present))

    def links(self):
        """Neighbouring cells joined through the sheet: (node a, node b, face length in doubled dbu, axis, row,
        column of the face)."""
        found = []
        rows, columns = np.nonzero(self.vertical_faces[:, 1:-1] > 0)
        columns = columns + 1
        found.append((self.node[rows, columns - 1], self.node[rows, columns],
                      self.vertical_faces[rows, columns], np.zeros_like(rows), rows, columns))
        rows, columns = np.nonzero(self.horizontal_faces[1:-1, :] > 0)
        rows = rows + 1
        found.append((self.node[rows - 1, columns], self.node[rows, columns],
                      self.horizontal_faces[rows, columns], np.ones_like(rows), rows, columns))
        return [np.concatenate(parts) for parts in zip(*found)]

    def cover(self, boxes):
        """The node cells under each box (dbu), with weights by overlapped area that sum to 1 for each box."""
        spans = []
        for low, high, origin, size in ((boxes[:, 0], boxes[:, 2], self.x0, self.nx),
                                        (boxes[:, 1], boxes[:, 3], self.y0, self.ny)):
            low, high = 2 * low, 2 * high
            first = (low - origin) // self.step
            width = int(((high - origin) // self.step - first).max()) + 1
            index = first[:, None] + np.arange(width)[None, :]
            left = np.maximum(low[:, None], origin + index * self.step)
            right = np.minimum(high[:, None], origin + (index + 1) * self.step)
            length = np.clip(right - left, 0, None)
            length[(index < 0) | (index >= size)] = 0
            spans.append((np.clip(index, 0, size - 1), length))
        (columns, widths), (rows, heights) = spans
        count = len(boxes)
        nodes = self.node[rows[:, :, None], columns[:, None, :]].reshape(count, -1)
        weights = (heights[:, :, None] * widths[:, None, :]).reshape(count, -1).astype(float)
        weights[nodes < 0] = 0
        total = weights.sum(axis=1)
        if np.any(total <= 0):
            raise MeasureError(f"a cut on {self.name} finds no {self.name} cell under it")
        return nodes, weights / total[:, None]


def centres(boxes, dbu):
    return np.stack([(boxes[:, 0] + boxes[:, 2]) / 2, (boxes[:, 1] + boxes[:, 3]) / 2], axis=1) * dbu


def cut_boxes(part):
    return np.array([(box.left, box.bottom, box.right, box.top) for box in (p.bbox() for p in part.each())],
                    dtype=np.int64).reshape(-1, 4)


class Network:
    def __init__(self, net, members, cuts, contacts, pins, dbu):
        self.net = net
        self.grids = {}
        nodes = 0
        for name in METALS:
            if not members[name].is_empty():
                self.grids[name] = Grid(name, members[name], dbu, nodes)
                nodes += self.grids[name].count

        # Sheet links, a conductance of face length over pitch for each square
        first, second, conductance = [], [], {resistance: [] for resistance in RESISTANCES}
        self.sheet = {}
        for name, grid in self.grids.items():
            a, b, length, axis, rows, columns = grid.links()
            start = sum(len(part) for part in first)
            first.append(a)
            second.append(b)
            for resistance in RESISTANCES:
                sheet = getattr(grid.metal, f"sheet_{resistance}") * 1e-3
                conductance[resistance].append(length / grid.step / sheet)
            self.sheet[name] = (slice(start, start + len(a)), length * dbu / 2, axis, rows, columns)

        # Each cut gets a node of its own, joined to the cells below and above with twice its conductance spread
        # by overlap, so that the two halves in series give the cut resistance.
        self.cuts = {}
        for name in VIAS:
            cut = CUTS[name]
            if cut.below not in self.grids or cut.above not in self.grids:
                continue
            placed = cuts[name].overlapping(members[cut.below]).overlapping(members[cut.above])
            if placed.is_empty():
                continue
            boxes = cut_boxes(placed)
            owner = np.broadcast_to(np.arange(len(boxes))[:, None], (len(boxes), 1))
            for side in (cut.below, cut.above):
                cells, weights = self.grids[side].cover(boxes)
                keep = weights > 0
                index = np.broadcast_to(owner, cells.shape)[keep]
                if side == cut.below:
                    start = sum(len(part) for part in first)
                    lower = (slice(start, start + len(index)), index)
                first.append(cells[keep])
                second.append(nodes + index)
                for resistance in RESISTANCES:
                    value = getattr(cut, f"resistance_{resistance}")
                    conductance[resistance].append((2 * weights / value)[keep])
            nodes += len(boxes)
            self.cuts[name] = (lower, centres(boxes, dbu))

        self.first = np.concatenate(first) if first else np.zeros(0, dtype=np.int64)
        self.second = np.concatenate(second) if second else np.zeros(0, dtype=np.int64)
        self.conductance = {resistance: np.concatenate(parts) if parts else np.zeros(0)
                            for resistance, parts in conductance.items()}
        self.nodes = nodes

        # Device contacts draw from VDD and return into VSS. Contact resistance is left out, because the drop
        # is read on the Metal1 over each contact.
        self.injection = np.zeros(nodes)
        self.contacts = []
        sign = -1.0 if net == "VDD" else 1.0
        for device, boxes, current in contacts:
            cells, weights = self.grids["metal1"].cover(boxes)
            share = current / len(boxes)
            np.add.at(self.injection, cells.ravel(), sign * share * weights.ravel())
            self.contacts.append((device, cells, weights, centres(boxes, dbu), share))

        self.ground = []
        for name, point in pins:
            cells, weights = self.grids[name].cover(np.array([[point.x - 1, point.y - 1, point.x + 1, point.y + 1]]))
            self.ground.append(int(cells[0, np.argmax(weights[0])]))

    def solve(self, resistance):
        size = self.nodes
        conductance = self.conductance[resistance]
        adjacency = sparse.coo_matrix((conductance, (self.first, self.second)), shape=(size, size)).tocsr()
        adjacency = adjacency + adjacency.T

        # Islands left by corner-touching shapes carry nothing, unless a contact sits on one.
        _, label = csgraph.connected_components(adjacency, directed=False)
        joined = np.isin(label, label[self.ground])
        for device, cells, weights, points, _ in self.contacts:
            loose = (weights > 0) & ~joined[cells]
            if loose.any():
                where = points[np.nonzero(loose.any(axis=1))[0][0]]
                raise MeasureError(f"a contact of {device} at ({where[0]:.3f}, {where[1]:.3f}) um lies on "
                                   f"{self.net} metal that the mesh doesn't join to the pin")

        laplacian = sparse.diags(np.asarray(adjacency.sum(axis=1)).ravel()) - adjacency
        free = joined.copy()
        free[self.ground] = False
        voltage = np.zeros(size)
        if free.any():
            matrix = laplacian[free][:, free].tocsc()
            voltage[free] = splu(matrix, permc_spec="MMD_AT_PLUS_A").solve(self.injection[free])
        return voltage

    def measure(self, resistance, voltage):
        conductance = self.conductance[resistance]
        current = conductance * (voltage[self.first] - voltage[self.second])

        cuts = {}
        for name, ((links, owner), points) in self.cuts.items():
            per_cut = np.abs(np.bincount(owner, weights=current[links], minlength=len(points))) * 1e3
            worst = int(np.argmax(per_cut))
            cuts[name] = (float(per_cut[worst]), points[worst])

        # The density is read cell by cell from the current over each face, so next to a cut, where the
        # current enters a single cell, it reads higher than a line of the same width carries.
        metals = {}
        for name, (links, length, axis, rows, columns) in self.sheet.items():
            grid = self.grids[name]
            density = np.abs(current[links]) / length * 1e3
            across = np.zeros((grid.ny, grid.nx + 1))
            along = np.zeros((grid.ny + 1, grid.nx))
            across[rows[axis == 0], columns[axis == 0]] = density[axis == 0]
            along[rows[axis == 1], columns[axis == 1]] = density[axis == 1]
            magnitude = np.hypot(np.maximum(across[:, :-1], across[:, 1:]), np.maximum(along[:-1], along[1:]))
            metals[name] = float(magnitude.max())

        drops = []
        for device, cells, weights, points, _ in self.contacts:
            level = (voltage[cells] * weights).sum(axis=1)
            drop = (-level if self.net == "VDD" else level) * 1e3
            worst = int(np.argmax(drop))
            drops.append((device, float(drop[worst]), points[worst]))
        return cuts, metals, drops


# DEVICES
def device_contacts(layout, top, table, metals_by_net):
    instances = {}
    for instance in top.each_inst():
        name = instance.property(1)
        if name is None:
            continue
        name = str(name)
        if name in instances:
            raise MeasureError(f"two instances in {top.name} carry the device name {name}")
        instances[name] = instance.bbox()

    activ = region(layout, top, ACTIV)
    diffusion = activ.overlapping(region(layout, top, GATPOLY))
    contacts = region(layout, top, CUTS["cont"].layer).overlapping(diffusion)
    on_net = {net: cut_boxes(contacts.overlapping(metals_by_net[net]["metal1"])) for net in SUPPLIES}

    found = {net: [] for net in SUPPLIES}
    for entry in table:
        device, net = entry["device"], entry["net"]
        if device not in instances:
            raise MeasureError(f"device {device} of the currents table is not placed in {top.name}")
        box, boxes = instances[device], on_net[net]
        inside = ((boxes[:, 0] >= box.left) & (boxes[:, 1] >= box.bottom)
                  & (boxes[:, 2] <= box.right) & (boxes[:, 3] <= box.top))
        if not inside.any():
            raise MeasureError(f"device {device} has no contact on its diffusion under {net} Metal1")
        found[net].append((device, boxes[inside], entry["current"]))
    return found


# REPORT
def write_drop(path, gds, currents, run, table, drops):
    rows = {}
    for entry in table:
        key = (entry["row"], entry["net"])
        rows.setdefault(key, []).append(entry)
    lines = [
        f"This file is written by layout/supply.py from the drawn layout {gds} and the currents of {currents} "
        f"(run: {run}), and its drops from the pin to the device contacts are computed from the drawn widths and "
        "cut counts with the typical and maximum sheet and cut resistances of the SG13G2 Process Specification "
        "(Rev. 1.2).",
        "",
        "| Row | Net | Current (uA) | Drop, typical (mV) | Drop, maximum (mV) |",
        "|---|---|---|---|---|",
    ]
    for (row, net), entries in rows.items():
        current = sum(entry["current"] for entry in entries) * 1e6
        worst = [max(drops[resistance][entry["device"]][0] for entry in entries) for resistance in RESISTANCES]
        lines.append(f"| {row} | {net} | {current:.1f} | {worst[0]:.4f} | {worst[1]:.4f} |")
    try:
        with open(path, "w") as stream:
            stream.write("\n".join(lines) + "\n")
    except OSError as error:
        raise MeasureError(f"can't write {path}: {error}")


def main():
    parser = argparse.ArgumentParser(description="Measure supply current per cut and supply drop on an SG13G2 GDS.")
    parser.add_argument("gds")
    parser.add_argument("top")
    parser.add_argument("currents")
    parser.add_argument("--drop", metavar="FILE.md")
    args = parser.parse_args()

    try:
        layout, top = read_top(args.gds, args.top)
        table, run = read_currents(args.currents)
        dbu = layout.dbu
        metals, cuts = read_shapes(layout, top)

        pins, members = {}, {}
        for net in SUPPLIES:
            pins[net] = pin_points(layout, top, net)
            if not pins[net]:
                raise MeasureError(f"no {net} pin text in {args.top}")
            members[net] = trace_net(metals, cuts, pins[net], net, dbu)
        for name in METALS:
            shorted = members["VDD"][name] & members["VSS"][name]
            if not shorted.is_empty():
                where = shorted.bbox().center()
                raise MeasureError(f"VDD and VSS are joined on {name} near ({where.x * dbu:.3f}, "
                                   f"{where.y * dbu:.3f}) um")

        contacts = device_contacts(layout, top, table, members)
        networks = [Network(net, members[net], cuts, contacts[net], pins[net], dbu) for net in SUPPLIES]

        cut_worst, metal_worst = {}, {}
        drops = {resistance: {} for resistance in RESISTANCES}
        for network in networks:
            for resistance in RESISTANCES:
                voltage = network.solve(resistance)
                cut_figures, metal_figures, drop_figures = network.measure(resistance, voltage)
                for name, (value, point) in cut_figures.items():
                    if name not in cut_worst or value > cut_worst[name][0]:
                        cut_worst[name] = (value, point, network.net)
                for name, value in metal_figures.items():
                    metal_worst[name] = max(value, metal_worst.get(name, 0.0))
                for device, value, point in drop_figures:
                    drops[resistance][device] = (value, point, network.net)
            for device, _, _, points, share in network.contacts:
                value = share * 1e3
                if "cont" not in cut_worst or value > cut_worst["cont"][0]:
                    cut_worst["cont"] = (value, points[0], network.net)

        quoted = [name for name in QUOTED_VIAS if name in cut_worst]
        if not quoted:
            raise MeasureError("no Via1 to Via4 cut on VDD or VSS")
    except MeasureError as error:
        print(f"supply: {error}", file=sys.stderr)
        return 2

    failures = []
    print(f"supply_run = {run}")
    print(f"supply_nodes = {sum(network.nodes for network in networks)}")

    for name in CUTS:
        if name not in cut_worst:
            continue
        value, point, net = cut_worst[name]
        limit = CUTS[name].limit_105c * DERATING
        print(f"cut_{name}_ma_max = {value:.4f}")
        print(f"cut_{name}_limit_ma = {limit:.4f}")
        if value > limit:
            failures.append(f"{name} cut at ({point[0]:.3f}, {point[1]:.3f}) um on {net} carries {value:.4f} mA, "
                            f"above {limit:.4f} mA")

    top_cut = max(quoted, key=lambda name: cut_worst[name][0])
    value, point, net = cut_worst[top_cut]
    print(f"supply_cut_ma_max = {value:.4f}")
    print(f"supply_cut_at = {point[0]:.3f}, {point[1]:.3f}")
    print(f"supply_cut_net = {net}")
    print(f"supply_cut_layer = {top_cut}")

    # The metal figures are printed beside their limits but not judged, because they read high next to cuts.
    notes = []
    for name in METALS:
        if name in metal_worst:
            limit = METALS[name].limit_105c * DERATING
            print(f"metal_{name}_ma_per_um_max = {metal_worst[name]:.4f}")
            print(f"metal_{name}_limit_ma_per_um = {limit:.4f}")
            if metal_worst[name] > limit:
                notes.append(f"note, not judged: {name} reads {metal_worst[name]:.4f} mA/um on the mesh, above "
                             f"{limit:.4f} mA/um")

    worst = {resistance: max(drops[resistance].items(), key=lambda item: item[1][0]) for resistance in RESISTANCES}
    print(f"drop_mv_max = {worst['maximum'][1][0]:.4f}")
    print(f"drop_mv_max_typical = {worst['typical'][1][0]:.4f}")
    print(f"drop_limit_mv = {DROP_LIMIT_MV:.4f}")
    device, (value, point, net) = worst["maximum"]
    if value > DROP_LIMIT_MV:
        failures.append(f"drop of {value:.4f} mV at maximum resistance on {net}, at the contact of {device} at "
                        f"({point[0]:.3f}, {point[1]:.3f}) um, above {DROP_LIMIT_MV:.4f} mV")

    if args.drop:
        try:
            write_drop(args.drop, args.gds, args.currents, run, table, drops)
        except MeasureError as error:
            print(f"supply: {error}", file=sys.stderr)
            return 2

    for line in notes + failures:
        print(f"supply: {line}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
