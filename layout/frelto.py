import sys
from collections import namedtuple
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.netlist import NetlistError, flatten  # noqa: E402

LIB = "SG13_dev"
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0), "Via1": (19, 0),
          "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
          "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
          "TopMetal1.pin": (126, 2), "NWell": (31, 0), "ThickGateOx": (44, 0)}
PITCH = 0.7            # M3 track pitch inside a row
EDGE = 77.0            # right end of every row
LEFT = 1.12            # least Activ x of a row, so that its tap and well end at x 0
VIA = 0.19
TOP_VIA = 0.42
SEGMENT_PITCH = 2.0    # rsil segments at SegmentSpacing 2u

# SUPPLY
# Each supply row has a rail under it on Metal3 and Metal5, over its tap strip, and each net has one TopMetal1
# spine across all the rows that it reaches, with the pin on it. No signal column runs under a spine, so the
# via arrays between the rails and the spine have the room they need. The cut counts keep every cut under
# 0.2 mA at fast_hot (layout/supply.py measures them).
SUPPLIES = ("VDD", "VSS")
SPINE = {"VSS": 58.0, "VDD": 68.5}   # spine centres, where the large devices sit
SPINE_WIDTH = 4.0
CORRIDOR = 2.45        # no Metal4 column centre closer than this to a spine centre
RAIL = (-1.8, -0.3)    # rail band below a row's y0
STACK_PITCH = 1.2      # distributed Via3 and Via4 stacks between the Metal3 and Metal5 rails

layout = db.Layout()
layout.technology_name = "sg13g2"
frelto = layout.create_cell("frelto")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
metal = {}             # (layer, net) -> region, for the short check at the end
drawn = {}             # drawn device name -> shares of schematic devices, for the instance properties


class LayoutError(Exception):
    pass


# NETLIST
# Sizes and terminal nets come from circuits/. The layout keeps the row of each device, its place in the row and
# the finger patterns of the matched arrays. The reader follows no .include, so every deck of the folder is read;
# -rd circuits=FOLDER draws another folder.
CIRCUITS = Path(globals().get("circuits", ROOT / "circuits"))
MOS = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}


def net(name):
    """Layout name of a netlist net: nets of the top cell in capitals, inner nets by their local name."""
    return name.rsplit(".", 1)[1] if "." in name else name.upper()


def read_circuits(folder):
    """The drawn elements of the top cell by name, and the names of the elements on each layout net."""
    decks = sorted(folder.glob("*.spice"))
    if not decks:
        raise LayoutError(f"no .spice decks in {folder}")
    try:
        _, elements = flatten("\n".join(deck.read_text() for deck in decks))
    except NetlistError as error:
        raise LayoutError(f"{folder}: {error}") from None
    elements = {found.name: found for found in elements if found.kind != "cparasitic"}
    users, full_names = {}, {}
    for found in elements.values():
        for full in found.nets.values():
            users.setdefault(net(full), set()).add(found.name)
            if full_names.setdefault(net(full), full) != full:
                raise LayoutError(f"the nets {full} and {full_names[net(full)]} would both be drawn as {net(full)}")
    return elements, users


NETLIST, USERS = read_circuits(CIRCUITS)
placed = dict.fromkeys(NETLIST, 0.0)   # drawn part of every element


def element(name, kinds):
    if name not in NETLIST:
        raise LayoutError(f"{name} is placed, but {CIRCUITS} holds no such device")
    found = NETLIST[name]
    if found.kind not in kinds:
        raise LayoutError(f"{name} is a {found.kind} in {CIRCUITS}, not a {' or '.join(kinds)}")
    return found


def microns(found, key):
    return round(found.params[key] * 1e6, 4)


def fingers(found):
    return int(round(found.params.get("ng", 1)))


def finger_width(found):
    wf = microns(found, "w") / fingers(found)
    if abs(wf - grid(wf)) > 1e-6:
        raise LayoutError(f"{found.name}: w={microns(found, 'w')}u in {fingers(found)} fingers is off the 5 nm grid")
    return grid(wf)


def um(value):
    return f"{value:.3f}u"


def grid(value):
    return round(value / 0.005) * 0.005


def rect(name, x1, y1, x2, y2, net=None):
    x1, y1, x2, y2 = map(grid, (x1, y1, x2, y2))
    box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    frelto.shapes(layer[name]).insert(box)
    if net:
        metal.setdefault((name, net), db.Region()).insert(box.to_itype(layout.dbu))


def cut(name, x, y):
    x, y = grid(x), grid(y)
    rect(name, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def place(pcell, params, x, y):
    cell = layout.create_cell(pcell, LIB, {key: str(value) for key, value in params.items()})
    frelto.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(float(x), float(y))))
    return cell


def extent(cell, name, x, y):
    return cell.dbbox_per_layer(layer[name]).moved(db.DVector(x, y))


def shapes(cell, name, x, y):
    found = [it.shape().dbbox().transformed(it.dtrans()) for it in cell.begin_shapes_rec(layer[name])]
    return sorted((box.moved(db.DVector(x, y)) for box in found), key=lambda box: box.left)


# ROWS AND TRACKS
# A row holds devices with their Activ bottom on y0. Every source and drain stripe gets a Metal2 strap up to
# y0 + height, and each net of the row has one Metal3 track across the straps, at the place given in tracks.
# Nets leave a row on Metal4 columns, one for each net. Under the row lies its tap strip.
rows = {}
plans = {}             # row -> pieces, from x leftwards
points = {}            # row -> net -> [(x, via2)]
columns = {}           # net -> [x]
spans = {}             # (net, x) -> [y]
stacks = []            # x of every via stack, which columns avoid


def row(name, y0, height, tracks, tap=None, well=None, x=EDGE, floor=False):
    """well names the net of the n-well of a PMOS row. reach, where set, is the right end of the row's
    tracks, so the columns of its nets stay left of it. With floor, they stay right of its left end."""
    rows[name] = dict(y0=y0, height=height, tracks=list(tracks), tap=tap, well=well, x=x, reach=None, cells=[],
                      left=None, right=None, straps=[], floor=floor)
    plans[name] = []
    points[name] = {}


wide = set()           # (row, supply net) where a device of the other supply draws current


def track_y(name, net):
    """Centre of the net's track. A wide supply track takes two slots."""
    found = [at for at, group in enumerate(rows[name]["tracks"]) if net in group.split()]
    if not found:
        raise LayoutError(f"net {net} has no track in row {name}")
    y = rows[name]["y0"] + 0.45 + PITCH * found[0]
    return y + PITCH / 2 if (name, net) in wide else y


def track_half(name, net):
    return 0.5 if (name, net) in wide else 0.15


def on_rail(name, net):
    return net in SUPPLIES and rows[name]["tap"] == net


def touch(name, net, x, via2=True):
    points[name].setdefault(net, []).append((x, via2))


def tap_y(name):
    return rows[name]["y0"] - 1.25


# DEVICES
# A piece is one PCell: the nets of its stripes and fingers, and the schematic devices drawn in it with the part
# of each. A stripe net of None is a diffusion between two series fingers that nothing else reaches. top names
# the gates joined above the fingers, or is "higher" for the gate on the higher track, and riser is the side of
# the piece where its gates go up to their tracks.
Piece = namedtuple("Piece", "name kind l wf stripes gates shares top riser", defaults=("right",))


def simple(d, g, s, ng):
    """Stripes and gates of a plain device: sources on the even stripes."""
    return [s if at % 2 == 0 else d for at in range(ng + 1)], [g] * ng


def paired(source, units):
    """Stripes and gates of one PCell of two-finger units that share the source, with a dummy finger at
    each end; units lists (drain, gate) in order."""
    stripes, gates = [source, source], [source]
    for drain, gate in units:
        stripes += [drain, source]
        gates += [gate, gate]
    return stripes + [source], gates + [source]


def device(name, height=None):
    """A plain device. Where its fingers are higher than the row, each is drawn as two or more, so the drawn
    width stays that of the schematic."""
    found = element(name, MOS)
    d, g, s = (net(found.nets[terminal]) for terminal in "dgs")
    wf, ng = finger_width(found), fingers(found)
    split = 1
    while (height is not None and wf / split > height + 0.01) or abs(wf / split - grid(wf / split)) > 1e-6:
        split += 1
        if split > 8:
            raise LayoutError(f"{name}: no split of its {wf} um fingers fits a row {height} um high")
    return Piece(name, MOS[found.kind], microns(found, "l"), grid(wf / split),
                 *simple(d, g, s, ng * split), ((name, 1.0),), ())


def chain(*names):
    """Devices of one finger each in series, in one PCell, with the nets between them on its inner stripes."""
    found = [element(name, MOS) for name in names]
    for other in found[1:]:
        if (other.kind, microns(other, "w"), microns(other, "l")) != \
                (found[0].kind, microns(found[0], "w"), microns(found[0], "l")):
            raise LayoutError(f"{other.name} differs in kind, w or l from {found[0].name}, so they can't share a PCell")
    for member in found:
        if fingers(member) != 1:
            raise LayoutError(f"{member.name} has {fingers(member)} fingers; a chain holds devices of one finger")
    ends = [(net(member.nets["d"]), net(member.nets["s"])) for member in found]
    stripes = [ends[0][1] if len(ends) > 1 and ends[0][0] in ends[1] else ends[0][0]]
    for (d, s), member in zip(ends, found):
        if stripes[-1] not in (d, s):
            raise LayoutError(f"{member.name} does not continue the series chain at {stripes[-1]}")
        stripes.append(s if stripes[-1] == d else d)
    inner = [None if USERS[stripe] <= set(names) else stripe for stripe in stripes[1:-1]]
    return Piece(f"{names[0]}-{names[-1].rsplit('.', 1)[1]}", MOS[found[0].kind], microns(found[0], "l"),
                 finger_width(found[0]), [stripes[0], *inner, stripes[-1]],
                 [net(member.nets["g"]) for member in found], tuple((name, 1.0) for name in names), "higher")


def array(names, pattern, rows_drawn, grouped=False, top=""):
    """One row's part of two matched devices A and B as two-finger units that share the source, 1/rows_drawn of
    the fingers of each. The pattern is tiled along the row, or with grouped each letter is a run of units.
    top names the letters whose gates are joined above the fingers."""
    a, b = (element(name, MOS) for name in names)
    if (a.kind, microns(a, "w"), microns(a, "l"), fingers(a), a.nets["s"]) != \
            (b.kind, microns(b, "w"), microns(b, "l"), fingers(b), b.nets["s"]):
        raise LayoutError(f"{a.name} and {b.name} differ in kind, size or source, so they can't be matched")
    units = fingers(a) / 2 / rows_drawn
    repeat = units / pattern.count("A")
    if pattern.count("A") != pattern.count("B") or repeat != int(repeat):
        raise LayoutError(f"{a.name}: {fingers(a)} fingers do not fill pattern {pattern} over {rows_drawn} rows")
    units_of = {letter: (net(found.nets["d"]), net(found.nets["g"])) for letter, found in (("A", a), ("B", b))}
    letters = "".join(letter * int(repeat) for letter in pattern) if grouped else pattern * int(repeat)
    stripes, gates = paired(net(a.nets["s"]), [units_of[letter] for letter in letters])
    return Piece(None, MOS[a.kind], microns(a, "l"), finger_width(a), stripes, gates,
                 tuple((name, 1.0 / rows_drawn) for name in names), tuple(units_of[letter][1] for letter in top))


def joined(names):
    """Plain devices of one kind, length and finger width side by side in one PCell, each sharing its end
    stripe with the next, with at most two gate nets; None where they can't be."""
    found = [element(name, MOS) for name in names]
    if len({(member.kind, microns(member, "l"), finger_width(member)) for member in found}) > 1 or \
            len({net(member.nets["g"]) for member in found}) > 2:
        return None
    options = []
    for member in found:
        d, g, s = (net(member.nets[terminal]) for terminal in "dgs")
        stripes = simple(d, g, s, fingers(member))[0]
        flipped = stripes[::-1] if fingers(member) % 2 else simple(s, g, d, fingers(member))[0]
        options.append([(stripes, [g] * fingers(member)), (flipped, [g] * fingers(member))])
    for choice in range(2 ** len(found)):
        picked = [options[at][(choice >> at) & 1] for at in range(len(found))]
        if all(first[0][-1] == second[0][0] for first, second in zip(picked, picked[1:])):
            break
    else:
        return None
    stripes, gates = list(picked[0][0]), list(picked[0][1])
    for more, more_gates in picked[1:]:
        stripes += more[1:]
        gates += more_gates
    return Piece(f"{names[0]}-{names[-1].rsplit('.', 1)[1]}", MOS[found[0].kind], microns(found[0], "l"),
                 finger_width(found[0]), stripes, gates, tuple((name, 1.0) for name in names), "higher")


def merged(*names):
    """Neighbouring devices share a PCell wherever joined() allows, the others stand alone. Of the two gate
    nets of a shared piece, the one on the higher track is joined above the fingers."""
    pieces, group = [], []
    for name in names:
        if group and joined(group + [name]) is None:
            pieces.append(joined(group) if len(group) > 1 else group[0])
            group = []
        group.append(name)
    pieces.append(joined(group) if len(group) > 1 else group[0])
    return pieces


def commutator(name):
    """The four switches of a commutator as two PCells mirrored about its middle. The left one runs the stripes
    OUT_LEFT, LEFT, OUT_RIGHT, RIGHT over and over, so its gates alternate between the straight and the cross
    phase, and the right one is its mirror image with left and right exchanged. Each carries a dummy finger at
    both ends, tied to its end stripe, and every output sees the same number of dummies."""
    roles = ("straight_left", "straight_right", "cross_left", "cross_right")
    found = {role: element(f"{name}.x{role}", MOS) for role in roles}
    first = found[roles[0]]
    for member in found.values():
        if (member.kind, microns(member, "w"), microns(member, "l"), fingers(member)) != \
                (first.kind, microns(first, "w"), microns(first, "l"), fingers(first)):
            raise LayoutError(f"{member.name} differs in kind or size from {first.name}, so {name} can't be mirrored")
    ends = {role: {net(member.nets["d"]), net(member.nets["s"])} for role, member in found.items()}
    phase = {role: net(member.nets["g"]) for role, member in found.items()}
    left, out_left = net(found["straight_left"].nets["d"]), net(found["straight_left"].nets["s"])
    right, out_right = net(found["straight_right"].nets["d"]), net(found["straight_right"].nets["s"])
    if ends["cross_left"] != {left, out_right} or ends["cross_right"] != {right, out_left} or \
            phase["straight_left"] != phase["straight_right"] or phase["cross_left"] != phase["cross_right"]:
        raise LayoutError(f"{name} does not join LEFT and RIGHT to the outputs straight on one phase and crossed "
                          "on the other")
    cycle = [out_left, left, out_right, right]
    count = 2 * fingers(first)
    stripes = [cycle[at % 4] for at in range(count + 1)]
    swap = {left: right, right: left, out_left: out_right, out_right: out_left}
    halves = []
    for side, run in (("right", [swap[stripe] for stripe in reversed(stripes)]), ("left", stripes)):
        used = {}
        gates = []
        for a, b in zip(run, run[1:]):
            role = next(role for role in roles if ends[role] == {a, b})
            used[role] = used.get(role, 0) + 1
            gates.append(phase[role])
        shares = tuple((found[role].name, used.get(role, 0) / fingers(first)) for role in roles if role in used)
        halves.append(Piece(f"{name}.{side}", MOS[first.kind], microns(first, "l"), finger_width(first),
                            [run[0], *run, run[-1]], [run[0], *gates, run[-1]], shares, "higher", side))
    return halves


flush = {}             # row -> first piece that is placed against the row's left end
stops = {}             # row -> {piece: x that the piece's right end keeps left of}


def fill(name, *entries, left=()):
    """The pieces of a row from its right end leftwards: a device name, a tuple of names in series, or a piece
    or a list of pieces. A number keeps the pieces after it left of that x. The entries of left end the row at
    its left end, whatever room is left between."""
    for entry in [*entries, None, *left]:
        if entry is None:
            if left:
                flush[name] = len(plans[name])
            continue
        if isinstance(entry, float):
            stops.setdefault(name, {})[len(plans[name])] = entry
            continue
        for part in entry if isinstance(entry, list) else [entry]:
            plans[name].append(part if isinstance(part, Piece) else
                               device(part, rows[name]["height"]) if isinstance(part, str) else chain(*part))


def mos(name, piece, gap=1.0):
    """Places a piece leftwards from the row's cursor. A finger whose gate net is that of a neighbour stripe is
    tied to it on top (dummies and diodes). The instance carries GDS properties for the supply measurement
    (1: drawn name, 2: row, 3: shares)."""
    r = rows[name]
    stripes, gates, wf = piece.stripes, piece.gates, piece.wf
    ng = len(gates)
    assert len(stripes) == ng + 1
    for device_name, part in piece.shares:
        body = net(NETLIST[device_name].nets["b"])
        bulk = r["well"] if piece.kind == "pmos" else None if r["well"] else r["tap"]
        if bulk is None or body != bulk:
            raise LayoutError(f"{device_name} has its body on {body}, which row {name} does not give it")
        placed[device_name] += part
    y0, height = r["y0"], r["height"]
    if wf > height + 0.01:
        raise LayoutError(f"the {wf} um fingers of {piece.shares[0][0]} are higher than row {name}")
    cell = pcell(piece)
    x = grid(r["x"] - cell.dbbox_per_layer(layer["Activ"]).right)
    drawn_name = piece.name or f"{name}.array"
    assert drawn_name not in drawn, f"{drawn_name} drawn twice"
    drawn[drawn_name] = piece.shares
    share_text = " ".join(f"{device} {part:g}" for device, part in piece.shares)
    frelto.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(float(x), float(y0))),
                  layout.properties_id([[1, drawn_name], [2, name], [3, share_text]]))
    r["cells"].append((cell, x, y0))
    activ = extent(cell, "Activ", x, y0)
    if activ.left < LEFT - 0.001:
        raise LayoutError(f"row {name} runs {LEFT - activ.left:.2f} um past its left end at {drawn_name}; "
                          "give a device of it another row")
    wf = activ.height()
    r["left"] = activ.left if r["left"] is None else min(r["left"], activ.left)
    r["right"] = activ.right if r["right"] is None else max(r["right"], activ.right)
    # A piece with its gate risers on the left keeps the next piece clear of them.
    r["x"] = activ.left - spacing(piece, gap)

    # source and drain straps
    centers = [box.center().x for box in shapes(cell, "Metal1", x, y0) if box.height() > wf - 0.01]
    assert len(centers) == ng + 1, centers
    for center, stripe in zip(centers, stripes):
        rect("Metal1", center - 0.13, y0, center + 0.13, y0 + max(wf, 0.49))
        if stripe is None:
            continue
        bottom = tap_y(name) - 0.15 if stripe == r["tap"] else y0
        if on_rail(name, stripe):
            bottom = y0 + RAIL[0] + 0.05
        rect("Metal2", center - 0.13, bottom, center + 0.13, y0 + max(height, wf), stripe)
        steps = max(1, int((wf - 0.3) / 0.8) + 1)
        for step in range(steps):
            cut("Via1", center, y0 + 0.245 + step * (wf - 0.49) / max(1, steps - 1))
        if stripe == r["tap"]:
            cut("Via1", center, tap_y(name))
        if on_rail(name, stripe):
            r["straps"].append(center)
        else:
            touch(name, stripe, center)

    # gates
    fingers_drawn = [box for box in shapes(cell, "GatPoly", x, y0) if box.height() > wf]
    assert len(fingers_drawn) == ng
    groups = {}
    ties = [stripes[at] == gate or stripes[at + 1] == gate for at, gate in enumerate(gates)]
    top = piece.top
    if top == "higher":
        routed = sorted({gate for gate, tie in zip(gates, ties) if not tie}, key=lambda gate: track_y(name, gate))
        top = tuple(routed[1:])
    for at, (finger, gate) in enumerate(zip(fingers_drawn, gates)):
        side = "tie" if ties[at] else "top" if gate in top else "bottom"
        groups.setdefault((gate, side), []).append((at, finger))
    # In a row higher than the fingers the straps pass the top of the fingers, so a top gate is joined on Metal1
    # well above the dummy ties and goes to its track on Metal2 beside the piece, in line with the riser of the
    # bottom gate. The bottom gate's track must therefore lie below both the top bar and the top gate's track.
    high = height > wf + 0.01
    if high and top:
        bottom = max(track_y(name, gate) for gate, side in groups if side == "bottom")
        if bottom + 0.61 > min(y0 + wf + 0.83, *(track_y(name, gate) for gate in top)):
            raise LayoutError(f"{drawn_name}: the track of its bottom gate must lie below its top bar and the track "
                              f"of its top gate in row {name}")
    for (gate, side), members in groups.items():
        upper = side != "bottom"
        base = y0 + wf + 0.16 if upper else y0 - 0.56
        if side == "top" and high:
            base = y0 + wf + 0.76
        bar = base + 0.07                      # Metal1 bar bottom
        runs, last = [], None
        for at, finger in members:
            if last is not None and at == last + 1:
                runs[-1][1] = finger
            else:
                runs.append([finger, finger])
            last = at
            center = finger.center().x
            rect("Cont", center - 0.08, base + 0.12, center + 0.08, base + 0.28)
        for first, final in runs:
            rect("GatPoly", first.left, base, final.right, base + 0.4)
            if side == "top" and high:
                rect("GatPoly", first.left, first.top - 0.01, final.right, base)
        left = members[0][1].center().x - 0.13
        right = members[-1][1].center().x + 0.13
        if side == "tie":
            for at, finger in members:
                # A dummy at either end ties to the outer stripe, so both ends look alike.
                stripe = centers[at + 1] if stripes[at + 1] == gate and (at + 1 == ng or stripes[at] != gate) \
                    else centers[at]
                center = finger.center().x
                rect("Metal1", stripe - 0.13, y0 + wf - 0.2, stripe + 0.13, bar + 0.26)
                rect("Metal1", min(stripe, center) - 0.13, bar, max(stripe, center) + 0.13, bar + 0.26)
            continue
        xj = activ.left - 0.4 if piece.riser == "left" else activ.right + 0.4
        yt = track_y(name, gate)
        if side == "bottom":
            rect("Metal1", min(left, xj - 0.17), bar, max(right, xj + 0.17), bar + 0.26)
            cut("Via1", xj, bar + 0.13)
            rect("Metal2", xj - 0.15, bar - 0.02, xj + 0.15, yt + track_half(name, gate) + 0.05, gate)
        elif high:
            rect("Metal1", min(left, xj - 0.17), bar, max(right, xj + 0.17), bar + 0.26)
            cut("Via1", xj, bar + 0.13)
            rect("Metal2", xj - 0.15, min(bar, yt - 0.2), xj + 0.15, max(bar + 0.26, yt + 0.2), gate)
        else:
            rect("Metal1", left, bar, right, bar + 0.26)
            at = left + 0.2
            while at < right - 0.2:
                cut("Via1", at, bar + 0.13)
                at += 0.6
            rect("Metal2", min(left, xj - 0.15), bar, max(right, xj + 0.15), bar + 0.26, gate)
            rect("Metal2", xj - 0.15, min(bar, yt - 0.2), xj + 0.15, max(bar + 0.26, yt + 0.2), gate)
        touch(name, gate, xj)
    return cell


def pcell(piece):
    return layout.create_cell(piece.kind + "HV", LIB, {"w": um(piece.wf * len(piece.gates)), "l": um(piece.l),
                                                       "ng": str(len(piece.gates))})


def spacing(piece, gap=1.0):
    return gap + (0.8 if piece.riser == "left" else 0.0)


def piece_nets(piece):
    return [net for net in dict.fromkeys([*piece.stripes, *piece.gates]) if net]


def plan_tracks():
    """After the tracks a row names itself: one track for every other net that leaves the row, then shared
    tracks for the nets that stay between neighbouring pieces. A row's own supply goes to its rail and takes
    no track. The other supply takes two slots where a device draws current from it, so that its cuts come
    in pairs."""
    used = {}
    for name, pieces in plans.items():
        for piece in pieces:
            for found in piece_nets(piece):
                used.setdefault(found, set()).add(name)
            wide.update((name, found) for found in piece.stripes if found in SUPPLIES and found != rows[name]["tap"])
        for group in rows[name]["tracks"]:
            for found in group.split():
                used.setdefault(found, set()).add(name)
    for name, row_name, _, _ in BIAS_CAPS:
        used.setdefault(net(NETLIST[name].nets["plus"]), set()).add(row_name)

    for name, r in rows.items():
        reach = {}
        for at, piece in enumerate(plans[name]):
            for found in piece_nets(piece):
                first, _ = reach.get(found, (at, at))
                reach[found] = (first, at)
        for capacitor, row_name, _, _ in BIAS_CAPS:
            if row_name == name:
                reach.setdefault(net(NETLIST[capacitor].nets["plus"]), (len(plans[name]),) * 2)
        own, shared = [], []
        for found, (first, last) in sorted(reach.items(), key=lambda item: item[1]):
            if any(found in group.split() for group in r["tracks"]) or on_rail(name, found):
                continue
            if used[found] - {name}:
                own.append(found)
                continue
            group = next((group for group in shared if group[1] < first - 1), None)
            if group:
                group[0].append(found)
                group[1] = last
            else:
                shared.append([[found], last])
        for group in own + [" ".join(group[0]) for group in shared]:
            r["tracks"] += [group, ""] if (name, group) in wide else [group]
        room = int(r["height"] / PITCH - 1e-9)
        if len(r["tracks"]) > room:
            raise LayoutError(f"row {name} needs {len(r['tracks'])} tracks and has room for {room}: {r['tracks']}")


# PASSIVE PARTS
def cap(name, x, y, plus, minus, w, l):
    """cmim on the tracks of a row: MINUS (Metal5) is reached by a via stack under the plate, PLUS
    (TopMetal1) by a strap from a via stack right of the plate."""
    cell = place("cmim", {"w": um(w), "l": um(l)}, x, y)
    bottom_plate, top_plate = extent(cell, "Metal5", x, y), extent(cell, "TopMetal1", x, y)
    px = bottom_plate.left + 1.5
    place("via_stack", {"b_layer": "Metal3", "t_layer": "Metal5"}, px, track_y(name, minus))
    touch(name, minus, px, via2=False)
    stacks.append(px)
    px, py = bottom_plate.right + 1.5, track_y(name, plus)
    place("via_stack", {"b_layer": "Metal3", "t_layer": "TopMetal1"}, px, py)
    rect("TopMetal1", top_plate.right - 1.0, py - 0.82, px, py + 0.82, plus)
    touch(name, plus, px, via2=False)
    stacks.append(px)
    return bottom_plate


def rail_box(name):
    """A rail runs from the left end of the core to the spine or the row's right end, whichever lies farther."""
    r = rows[name]
    net = r["tap"]
    return db.DBox(LEFT - 0.5, r["y0"] + RAIL[0], max(r["right"], SPINE[net] + 2.5) + 0.5, r["y0"] + RAIL[1])


cap_footprints = []


def cap_on_rails(name, row_name, x, y):
    """A bias capacitor whose MINUS plate (Metal5) lies on the Metal5 rails of rows of its own supply, so it
    needs no stack for MINUS. PLUS (TopMetal1) goes down a stack right of the plate to its track in row_name."""
    capacitor = element(name, ("cap_cmim",))
    plus, minus = net(capacitor.nets["plus"]), net(capacitor.nets["minus"])
    cell = place("cmim", {"w": um(microns(capacitor, "w")), "l": um(microns(capacitor, "l"))}, x, y)
    bottom_plate, top_plate = extent(cell, "Metal5", x, y), extent(cell, "TopMetal1", x, y)
    rails_near = {key: rail_box(key) for key, r in rows.items() if r["tap"] in SUPPLIES and r["left"] is not None
                  and rail_box(key).overlaps(bottom_plate.enlarged(0.6, 0.6))}
    if not any(rows[key]["tap"] == minus and box.overlaps(bottom_plate) for key, box in rails_near.items()) or \
            any(rows[key]["tap"] != minus for key in rails_near):
        raise LayoutError(f"{name} must lie on rails of {minus} alone, and its plate meets the rails of "
                          f"{', '.join(rails_near) or 'no row'}")
    px, py = bottom_plate.right + 1.5, track_y(row_name, plus)
    footprint = db.DBox(top_plate.left, min(top_plate.bottom, py - 0.82), px + 0.82, max(top_plate.top, py + 0.82))
    if footprint.right + 1.64 > min(SPINE.values()) - SPINE_WIDTH / 2 or \
            any(other.overlaps(footprint.enlarged(1.63, 1.63)) for other in cap_footprints):
        raise LayoutError(f"{name} comes within 1.64 um (TM1.b) of a spine or of another bias capacitor")
    cap_footprints.append(footprint)
    place("via_stack", {"b_layer": "Metal3", "t_layer": "TopMetal1"}, px, py)
    ys = min(max(py, top_plate.bottom + 0.82), top_plate.top - 0.82)
    rect("TopMetal1", top_plate.right - 1.0, ys - 0.82, px + 0.82, ys + 0.82, plus)
    rect("TopMetal1", px - 0.82, min(py, ys) - 0.82, px + 0.82, max(py, ys) + 0.82, plus)
    touch(row_name, plus, px, via2=False)
    stacks.append(px)
    placed[name] += 1


def resistor_cell(start, stop):
    """The rsil segments in series from net start to net stop as one PCell, with the segments drawn."""
    segments, at = [], start
    while at != stop:
        found = [other for other in NETLIST.values() if other.kind == "rsil" and not placed[other.name]
                 and other not in segments and at in (net(other.nets["a"]), net(other.nets["b"]))]
        if len(found) != 1:
            raise LayoutError(f"{len(found)} rsil segments go on from {at} towards {stop}, not one")
        segments.append(found[0])
        at = net(found[0].nets["b"]) if net(found[0].nets["a"]) == at else net(found[0].nets["a"])
    sizes = {(microns(segment, "w"), microns(segment, "l"), net(segment.nets["body"])) for segment in segments}
    if len(sizes) != 1 or len(segments) % 2:
        raise LayoutError(f"the resistor from {start} to {stop} needs an even number of equal segments")
    w, l, body = sizes.pop()
    if body != "VSS":
        raise LayoutError(f"the resistor from {start} to {stop} has its body on {body}, not the substrate")
    for segment in segments:
        placed[segment.name] += 1
    params = {"w": um(w), "l": um(l), "NumberOfSegments": len(segments), "SegmentSpacing": "2u"}
    return layout.create_cell("rsil", LIB, {key: str(value) for key, value in params.items()}), w, len(segments)


def resistor(name, x, y, part, plus, minus):
    """rsil of serial segments with both ends at its foot (y), each end taken on Metal2 to its track in
    the row."""
    cell, w, segments = part
    frelto.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(float(x), float(y))))
    for net, center in ((plus, x + w / 2), (minus, x + SEGMENT_PITCH * (segments - 1) + w / 2)):
        cut("Via1", center, y - 0.2)
        track = track_y(name, net)
        rect("Metal2", center - 0.15, min(y - 0.35, track - 0.2), center + 0.15, max(y - 0.05, track + 0.2), net)
        touch(name, net, center)


# ROUTING
def place_columns(pitch=0.8, pairs=()):
    """One Metal4 column for every net that leaves its row, near the middle of its stripes and clear of
    the other columns and the via stacks. Columns stay left of the Miller capacitors and of the reach of
    their rows, and over the devices of a row that keeps its columns (floor). The two nets of a pair get
    neighbouring columns."""
    partner = {first: second for first, second in pairs}
    seconds = set(partner.values())
    kept = {net for name, nets in points.items() if rows[name]["floor"] for net in nets}
    for net in sorted({net for nets in points.values() for net in nets} - set(SUPPLIES) - seconds,
                      key=lambda net: (net not in kept, net)):
        group = [net, partner[net]] if net in partner else [net]
        found = [x for nets in points.values() for member in group if member in nets for x, _ in nets[member]]
        if sum(net in nets for nets in points.values()) < 2:
            continue
        users = [name for name, nets in points.items() if any(member in nets for member in group)]
        limit = min([rows[name]["reach"] - 0.5 for name in users if rows[name]["reach"]], default=EDGE + 0.4)
        floor = max([rows[name]["left"] + 0.5 for name in users if rows[name]["floor"]], default=0.5)
        limit -= pitch * (len(group) - 1)
        want = min(grid(sorted(found)[len(found) // 2]), limit)
        taken = [x for xs in columns.values() for x in xs] + stacks
        for step in range(200):
            at = want + pitch * ((step + 1) // 2) * (1 if step % 2 else -1)
            spots = [at + pitch * offset for offset in range(len(group))]
            if floor <= at <= limit and all(abs(spot - other) >= pitch for spot in spots for other in taken) and \
                    all(abs(spot - spine) >= CORRIDOR for spot in spots for spine in SPINE.values()):
                break
        else:
            raise LayoutError(f"no room for the column of {net}")
        for member, spot in zip(group, spots):
            columns[member] = [grid(spot)]


def route():
    for name, nets in points.items():
        for net, found in nets.items():
            y, half = track_y(name, net), track_half(name, net)
            xs = [x for x, _ in found]
            if net in SUPPLIES:
                inside = [SPINE[net] - 0.8, SPINE[net] + 0.8]
            else:
                inside = [column for column in columns.get(net, []) if min(xs) - 0.01 <= column <= max(xs) + 0.01]
                if not inside and net in columns:
                    inside = [min(columns[net], key=lambda column: abs(column - xs[0]))]
            reach = xs + inside
            rect("Metal3", min(reach) - 0.25, y - half, max(reach) + 0.25, y + half, net)
            for x, via2 in found:
                if via2 and (name, net) in wide:
                    cut("Via2", x, y - 0.205)
                    cut("Via2", x, y + 0.205)
                elif via2:
                    cut("Via2", x, y)
            if net in SUPPLIES:
                spine_drop(net, y, (name, net) in wide)
                continue
            for column in inside:
                cut("Via3", column, y)
                spans.setdefault((net, column), []).append(y)
    for (net, column), ys in spans.items():
        rect("Metal4", column - 0.19, min(ys) - 0.25, column + 0.19, max(ys) + 0.25, net)


# SUPPLY RAILS AND SPINES
spine_ys = {net: [] for net in SUPPLIES}


def spine_drop(net, y, current):
    """From the spine down to a supply track in a row of the other net: on a wide track, where a device
    draws current, 3 TopVia1, 8 Via4 and 8 Via3 cuts; on a gate or capacitor track, 1, 2 and 2."""
    x = SPINE[net]
    if current:
        for dx in (-0.615, -0.205, 0.205, 0.615):
            for dy in (-0.205, 0.205):
                cut("Via3", x + dx, y + dy)
                cut("Via4", x + dx, y + dy)
        rect("Metal4", x - 0.76, y - 0.35, x + 0.76, y + 0.35, net)
        rect("Metal5", x - 1.15, y - 0.35, x + 1.15, y + 0.35, net)
        for dx in (-0.84, 0.0, 0.84):
            top_cut(x + dx, y)
    else:
        for dx in (-0.205, 0.205):
            cut("Via3", x + dx, y)
            cut("Via4", x + dx, y)
        rect("Metal4", x - 0.35, y - 0.15, x + 0.35, y + 0.15, net)
        rect("Metal5", x - 0.35, y - 0.31, x + 0.35, y + 0.31, net)
        top_cut(x, y)
    spine_ys[net] += [y - 0.5, y + 0.5]


def top_cut(x, y):
    x, y = grid(x), grid(y)
    rect("TopVia1", x - TOP_VIA / 2, y - TOP_VIA / 2, x + TOP_VIA / 2, y + TOP_VIA / 2)


def rails():
    """Metal3 and Metal5 rails under every supply row. Each strap lands on the Metal3 rail with two Via2 cuts,
    stacks of three Via3 and three Via4 cuts join the rails wherever no column passes, and under the spine
    24 Via3, 24 Via4 and 8 TopVia1 cuts take the row's current up."""
    taken = [x for xs in columns.values() for x in xs]
    for name, r in rows.items():
        net = r["tap"]
        if net not in SUPPLIES or r["left"] is None:
            continue
        box = rail_box(name)
        left, bottom, right, top = box.left, box.bottom, box.right, box.top
        rect("Metal3", left, bottom, right, top, net)
        rect("Metal5", left, bottom, right, top, net)
        for x in r["straps"]:
            cut("Via2", x, bottom + 0.3)
            cut("Via2", x, bottom + 0.8)
        levels = (bottom + 0.3, bottom + 0.75, bottom + 1.2)
        x = left + 0.5
        while x < right - 0.5:
            clear = all(abs(x - column) >= 0.6 for column in taken)
            if clear and abs(x - SPINE[net]) >= 2.3:
                for y in levels:
                    cut("Via3", x, y)
                    cut("Via4", x, y)
                rect("Metal4", x - 0.15, bottom + 0.1, x + 0.15, top - 0.1, net)
                x += STACK_PITCH
            else:
                x += 0.1
        xs = SPINE[net]
        for column in range(8):
            for y in levels:
                cut("Via3", xs - 1.435 + 0.41 * column, y)
                cut("Via4", xs - 1.435 + 0.41 * column, y)
        rect("Metal4", xs - 1.6, bottom + 0.1, xs + 1.6, top - 0.1, net)
        for column in range(4):
            for y in (bottom + 0.33, top - 0.33):
                top_cut(xs - 1.26 + 0.84 * column, y)
        spine_ys[net] += [bottom, top]


def spines():
    """One TopMetal1 spine a net across every row it reaches, drawn as its pin."""
    for net in SUPPLIES:
        x, ys = SPINE[net], spine_ys[net]
        box = (x - SPINE_WIDTH / 2, min(ys) - 0.5, x + SPINE_WIDTH / 2, max(ys) + 0.5)
        rect("TopMetal1", *box, net)
        rect("TopMetal1.pin", *box)
        text = db.DText(net, db.DTrans(float(x), float((box[1] + box[3]) / 2)))
        frelto.shapes(layout.layer(126, 25)).insert(text)


def label(net):
    """Pin text on the Metal3 track of the first row that carries the net."""
    name = next(name for name, nets in points.items() if net in nets)
    x = min(x for x, _ in points[name][net])
    frelto.shapes(layout.layer(30, 25)).insert(db.DText(net, db.DTrans(x, track_y(name, net))))


def group_boxes():
    """The NWell and ThickGateOx extent of the devices and the tap strip of each well, and of each substrate row,
    before the 0.62 um margin."""
    groups = {}
    for name, r in rows.items():
        if r["left"] is None:
            continue
        key = r["well"] or "substrate " + name
        group = groups.get(key, db.DBox())
        group += db.DBox(r["left"] - 0.5, tap_y(name) - 0.5, r["right"] + 0.5, tap_y(name) + 0.5)
        for cell, x, y in r["cells"]:
            group += extent(cell, "NWell", x, y) + extent(cell, "ThickGateOx", x, y)
        groups[key] = group
    return groups


def row_box(name):
    r = rows[name]
    box = db.DBox(r["left"] - 0.5, tap_y(name) - 0.5, r["right"] + 0.5, tap_y(name) + 0.5)
    for cell, x, y in r["cells"]:
        box += extent(cell, "NWell", x, y) + extent(cell, "ThickGateOx", x, y)
    return box


def wells():
    """Taps under every row, pSD over each PMOS row, and NWell and ThickGateOx over each group. A group's wells
    follow the ends of its rows, so a row that runs on past the others does not draw its well over the
    capacitors and resistors beside them."""
    for name, r in rows.items():
        if r["left"] is None:
            continue
        kind = "ntap1" if r["well"] else "ptap1"
        place(kind, {"w": um(r["right"] - r["left"] + 1.0), "l": "1u"}, r["left"] - 0.5, tap_y(name) - 0.5)
        if r["well"]:
            psd = db.DBox()
            for cell, x, y in r["cells"]:
                psd += extent(cell, "pSD", x, y)
            rect("pSD", psd.left, psd.bottom, psd.right, psd.top)
    groups = {}
    for name, r in sorted(rows.items(), key=lambda item: item[1]["y0"]):
        if r["left"] is not None:
            groups.setdefault(r["well"] or "substrate " + name, []).append(row_box(name).enlarged(0.62, 0.62))
    for key, boxes in groups.items():
        # The well steps out at the lowest row that runs on past EDGE and keeps that width above it, so it
        # has no notch there (NBL.b).
        common, wide_right = db.DBox(), None
        for box in boxes:
            common += box if box.right < EDGE + 2.0 else db.DBox(box.left, box.bottom, EDGE, box.top)
        for box, above in zip(boxes, boxes[1:] + [None]):
            if box.right >= EDGE + 2.0:
                wide_right = max(wide_right or box.right, box.right)
            box = db.DBox(common.left, box.bottom, max(common.right, box.right, wide_right or 0.0), box.top)
            top = max(box.top, above.bottom) if above else box.top
            if not key.startswith("substrate"):
                rect("NWell", box.left, box.bottom, box.right, top)
            rect("ThickGateOx", box.left, box.bottom, box.right, top)


def check_shorts():
    for name in ("Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"):
        nets = [(net, region.merged()) for (layer_name, net), region in metal.items() if layer_name == name]
        for at, (net, region) in enumerate(nets):
            for other, other_region in nets[at + 1:]:
                near = region.separation_check(other_region, int(0.21 / layout.dbu))
                touching = region & other_region
                if not near.is_empty() or not touching.is_empty():
                    box = (touching.bbox() if not touching.is_empty() else near.bbox()).to_dtype(layout.dbu)
                    print(f"short or spacing on {name}: {net} / {other} at {box}")


def check_drawn():
    """Every transistor, MIM capacitor and rsil segment of circuits/ drawn exactly once."""
    wrong = [f"{name} ({NETLIST[name].kind}) is {'not drawn' if not part else f'drawn {part:g} times'}"
             for name, part in placed.items() if abs(part - 1.0) > 1e-6]
    if wrong:
        raise LayoutError(f"not drawn once from {CIRCUITS}: " + "; ".join(wrong))


# FLOORPLAN
# NMOS rows at the bottom, the input pair in its own well, the PMOS rows in the VDD well at the top. Rows
# fill from EDGE to the left, so each output device, placed first in its row, lies next to the Miller
# capacitor of its side. Two short NMOS rows fill the strip left of the input pair, and the bias capacitors
# lie over the left ends of the rows of their own supply. The chopper rows nchop and pchop are taller than
# their fingers, because the decode's lines cross them on tracks of their own. The sink rows, which also hold
# the floating NMOS devices with their cascodes, run on past EDGE, and the N Miller capacitor stands right of
# them.
BIAS_N1, BIAS_N2, NOUT, SINK1, SINK2, NCHOP = 2.0, 16.6, 31.2, 44.5, 57.1, 69.7
STRIP1, STRIP2, PAIR1, PAIR2 = 85.6, 98.2, 90.2, 102.8
PTAIL, POUT, PTOP, PCHOP, PBIAS = 119.2, 131.8, 144.4, 157.0, 172.9
WIDE = 113.0           # right end of the rows that run on into the capacitor column
SINK_EDGE = EDGE + 4.4  # right end of the sink rows
MILLER_X = {"n": SINK_EDGE + 2.2, "p": EDGE + 2.0}

# FOLDED CASCODE
SINKS = ("xfc.xsink_left", "xfc.xsink_right")
row("sink1", SINK1, 10, ["fold_left", "fold_right", "NSINK", "NCAS", "ncas_drain_left", "YL", "XL", "VBN",
                         "stack_p"], tap="VSS", x=SINK_EDGE)
row("sink2", SINK2, 10, ["fold_left", "fold_right", "NSINK", "NCAS", "ncas_drain_right", "GN", "GP", "VBN",
                         "stack_p"], tap="VSS", x=SINK_EDGE)
fill("sink1", array(SINKS, "ABBA", 2), "xfc.xncas_left", merged("xab.xfloat_n", "xab.xfloat_cas"))
fill("sink2", array(SINKS, "BAAB", 2), "xfc.xncas_right", merged("xab.xab_n", "xab.xab_cas"))

PAIR = ("xfc.xin_left", "xfc.xin_right")
row("pair1", PAIR1, 10, ["tail", "fold_left", "fold_right", "gate_left", "", "gate_right"], tap="tail",
    well="tail", floor=True)
row("pair2", PAIR2, 10, ["tail", "fold_left", "fold_right", "gate_left", "", "gate_right"], tap="tail",
    well="tail", floor=True)
fill("pair1", array(PAIR, "ABBA", 2, grouped=True, top="B"))
fill("pair2", array(PAIR, "BAAB", 2, grouped=True, top="B"))

row("ptail", PTAIL, 10, ["tail_top", "tail", "PBIAS", "PCAS", "YL", "XL", "VBP", "GN", "GP"], tap="VDD",
    well="VDD")
fill("ptail", "xfc.xtail", "xfc.xtail_cas", "xab.xfloat_p", "xab.xab_p", "xbias.xvbn_src", "xbias.xvbn_cas",
     "xbias.xpb_unit", "xclamp.xlost_p")

row("ptop", PTOP, 10, ["top_left", "top_right", "XL", "PCAS", "pcas_drain_left", "pcas_drain_right"], tap="VDD",
    well="VDD")
fill("ptop", array(("xfc.xtop_left", "xfc.xtop_right"), "ABBA", 1), "xfc.xpcas_left", "xfc.xpcas_right")

# CHOPPERS AND THEIR DECODE
# CH2 sits over the right NMOS cascode, CH1 under the input pair and CH3 over the PMOS cascodes. The two
# phases of each commutator keep neighbouring tracks in every row and neighbouring columns between the rows,
# so that they couple alike. Where nchop shares a track, CH2 keeps the left end of it and CH1 the right. The
# decode fills the ends of nchop and pchop that run on into the capacitor column, and CH1 ends under the right
# end of the pair.
PHASES = (("PHI_A", "PHI_B"), ("PHI_AN", "PHI_BN"))
# The gates that the decode joins under its shortest fingers take the lowest tracks (see mos).
DECODE = ["chop_n", "PHI_A", "PHI_B", "gate_a", "gate_b", "chop_p", "CHOP", "pre_a", "pre_b", "PHI_AN", "PHI_BN",
          "delay_n", "delay_p", "late_n"]
row("nchop", NCHOP, 13.3, [*DECODE, "ncas_drain_left gate_left", "ncas_drain_right gate_right", "YL INN",
                         "GN INP"], tap="VSS", x=WIDE)
row("pchop", PCHOP, 13.3, [*DECODE, "pcas_drain_left", "pcas_drain_right", "XL", "GP"], tap="VDD", well="VDD",
    x=WIDE)
for kind, row_name in (("n", "nchop"), ("p", "pchop")):
    fill(row_name, *[merged(*[f"xchop.x{stage}_{phase}_{kind}" for stage in ("pre", "drv")],
                            f"xchop.xdrv_{phase}n_{kind}") for phase in "ab"])
fill("nchop", ("xchop.xnand_a_n1", "xchop.xnand_a_n2"), ("xchop.xnand_b_n1", "xchop.xnand_b_n2"),
     merged("xchop.xinv_n_n", "xchop.xinv_p_n"), "xchop.xdelay_n_n", "xchop.xdelay_p_n", "xchop.xlate_n_n", EDGE,
     commutator("xfc.xch1"), left=[commutator("xfc.xch2")])
fill("pchop", merged("xchop.xnand_a_p1", "xchop.xnand_a_p2"), merged("xchop.xnand_b_p1", "xchop.xnand_b_p2"),
     merged("xchop.xinv_n_p", "xchop.xinv_p_p", "xchop.xdelay_n_p", "xchop.xdelay_p_p", "xchop.xlate_n_p"),
     left=[commutator("xfc.xch3")])

# OUTPUT STAGE, COMPENSATION AND CLASS-AB CONTROL
row("nout", NOUT, 10.7, ["OUT", "GN", "split_n", "MODE_F", "MODE_S", "zero_n", "VBN", "stack_n"], tap="VSS")
row("pout", POUT, 10, ["OUT", "GP", "split_p", "MODE_S", "MODE_F", "stack_p", "VBP", "zero_p"], tap="VDD",
    well="VDD")
fill("nout", "xout.xmno", "xcomp.xsw_n", "xcomp.xdum_n", "xab.xrep_abn", "xab.xrep_mno", "xbias.xcomp_gate",
     "xbias.xcomp_present", "xclamp.xclamp_gn", "xbias.xhold_level", "xbias.xhold_diode", "xbias.xhold_foot",
     "xclamp.xclamp_vbn", "xclamp.xdrain_nbias", "xclamp.xlost_n")
fill("pout", "xout.xmpo", "xcomp.xsw_p", "xcomp.xdum_p", "xab.xrep_mpo", "xab.xrep_abp", "xclamp.xinv_p",
     "xclamp.xclamp_gp", "xclamp.xclamp_vbp", "xbias.xpc_top", "xbias.xpc_cas", "xbias.xnc_mirror",
     "xbias.xnc_source")

# BIAS BANK AND CLAMP
# The reference units fill nb1, the followers and the sinks of the cascode lines nb2, and the PBIAS follower
# with the detector's pull-up pbias. The other bias cells take the free ends of ptail, nout and pout. The strip
# rows left of the input pair take the detector, the reference discharge in two series pieces, and the NCAS and
# VBP cells.
row("nb1", BIAS_N1, 12, [], tap="VSS")
row("nb2", BIAS_N2, 12, [], tap="VSS")
row("pbias", PBIAS, 10, [], tap="VDD", well="VDD")
row("strip1", STRIP1, 10, [], tap="VSS", x=None)
row("strip2", STRIP2, 10, [], tap="VSS", x=None)
UNITS = [f"xbias.{kind}{unit}" for unit in range(8) for kind in ("xgate", "xcas", "xunit")
         if (kind, unit) != ("xgate", 0)]
fill("nb1", "xbias.xpull", "xbias.xinv_s_n", "xbias.xinv_f_n", "xbias.xlate_n", *UNITS)
fill("nb2", "xbias.xfollow", "xbias.xfollow_sink", "xbias.xfollow_sink_load", "xbias.xfollow_load",
     "xbias.xpb_ncas", "xbias.xpb_sink", "xbias.xpc_ncas", "xbias.xpc_sink",
     "xbias.xpc_slow", "xbias.xnc_sink", "xbias.xnc_slow", "xchop.xpull")
fill("pbias", "xbias.xinv_s_p", "xbias.xinv_f_p", "xbias.xlate_p", "xbias.xpb_cas", "xbias.xpb_follow",
     "xbias.xpb_load", "xclamp.xpullup", "xbias.xhold_source", "xbias.xhold_enable")
fill("strip1", ("xclamp.xdrain_iref1", "xclamp.xdrain_iref2", "xclamp.xdrain_iref3"), "xclamp.xsense",
     "xclamp.xinv_n")
fill("strip2", ("xclamp.xdrain_iref4", "xclamp.xdrain_iref5"), "xbias.xnc_bottom", "xbias.xnc_cas",
     "xbias.xvbp_cas", "xbias.xvbp_sink", "xbias.xpc_gate", "xbias.xnc_gate")

# Each capacitor's MINUS plate lies on rails of its own supply. Side by side, the MIMs stand 4.55 um apart, which
# leaves 1.66 um of TopMetal1 space (TM1.b 1.64) from a PLUS stack to the next plate.
BIAS_CAPS = [
    # name, row of the PLUS track, x and y of the MIM
    ("xbias.xccomp_slow", "nout", 1.2, 1.6),
    ("xbias.xlate_cap", "nb1", 29.75, 1.6),
    ("xbias.xccomp", "strip1", 1.2, STRIP1 - 1.0),
    ("xbias.xpb_cap", "pbias", 1.2, PBIAS - 0.8),
]

plan_tracks()
for name, r in rows.items():
    if r["x"] is None:
        # The ThickGateOx of a strip row ends 1.12 um right of its Activ and stays 0.86 um (TGO.f) from that
        # of the pair's well.
        pair_well = group_boxes()[rows["pair1"]["well"]].left - 0.62
        r["x"] = r["reach"] = grid(pair_well - 0.86 - 1.12)
    for at, piece in enumerate(plans[name]):
        if at in stops.get(name, {}):
            r["x"] = min(r["x"], stops[name][at])
        if at == flush.get(name):
            rest = plans[name][at:]
            room = sum(pcell(other).dbbox_per_layer(layer["Activ"]).width() for other in rest)
            room += sum(spacing(other) for other in rest[:-1])
            r["x"] = min(r["x"], grid(LEFT + room + 0.005))
        mos(name, piece)
for capacitor, row_name, x, y in BIAS_CAPS:
    cap_on_rails(capacitor, row_name, x, y)

# MILLER CAPACITORS AND ZERO RESISTORS
# The P capacitor hangs down beside ptail so that it ends under pchop, which runs on over it. The zero
# resistors stand 1 um under the plate of their side, the N ones beside nb1 and nb2, so the column is free
# beside nchop.
place_columns(pairs=PHASES)
feet, column_parts = [], []
for name, side, bottom in (("nout", "n", NOUT), ("pout", "p", POUT - 12.0)):
    capacitor = element(f"xcomp.xcc_{side}", ("cap_cmim",))
    zero = net(capacitor.nets["plus"])
    plates = (zero, net(capacitor.nets["minus"]))
    plate = cap(name, MILLER_X[side], bottom, *plates, microns(capacitor, "w"), microns(capacitor, "l"))
    placed[capacitor.name] += 1
    split, gate = f"split_{side}", "G" + side.upper()
    parts = (resistor_cell(zero, split), resistor_cell(split, gate))
    boxes = [part[0].dbbox() for part in parts]
    foot = plate.bottom - 1.0 - max(box.top for box in boxes)
    feet.append((foot + min(box.bottom for box in boxes), foot + max(box.top for box in boxes)))
    x = EDGE + 6.0
    resistor(name, x, foot, parts[0], zero, split)
    resistor(name, x + boxes[0].right + 1.64 - boxes[1].left, foot, parts[1], split, gate)
    column_parts += [plate, db.DBox(x, feet[-1][0], x + boxes[0].right + 1.64 - boxes[1].left + boxes[1].right,
                                    feet[-1][1])]
if feet[0][1] + 1.0 > feet[1][0]:
    raise LayoutError("the zero resistors of the two sides overlap")
for name, r in rows.items():
    band = db.DBox(EDGE, tap_y(name) - 0.5, (r["right"] or EDGE) + 0.5, r["y0"] + r["height"])
    if r["right"] and r["right"] > EDGE + 0.5 and any(part.enlarged(1.0, 1.0).overlaps(band)
                                                      for part in column_parts):
        raise LayoutError(f"row {name} runs into a Miller capacitor or a zero resistor")

check_drawn()
route()
rails()
spines()
wells()
for pin in ("INP", "INN", "OUT", "IREF", "MODE", "CHOP"):
    label(pin)
check_shorts()
layout.write(output)
