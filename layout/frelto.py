import klayout.db as db

LIB = "SG13_dev"
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0), "Via1": (19, 0),
          "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
          "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
          "TopMetal1.pin": (126, 2), "NWell": (31, 0), "ThickGateOx": (44, 0)}
PITCH = 0.7            # M3 track pitch inside a row
EDGE = 77.0            # right end of every row
VIA = 0.19
TOP_VIA = 0.42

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
points = {}            # row -> net -> [(x, via2)]
columns = {}           # net -> [x]
spans = {}             # (net, x) -> [y]
stacks = []            # x of every via stack, which columns avoid


def row(name, y0, height, tracks, tap=None, well=None, x=EDGE):
    rows[name] = dict(y0=y0, height=height, tracks=tracks, tap=tap, well=well, x=x, cells=[], left=None, right=None,
                      straps=[])
    points[name] = {}


wide = set()           # (row, supply net) where a device of the other supply draws current


def track_y(name, net):
    """Centre of the net's track. A wide supply track takes two slots."""
    found = [at for at, group in enumerate(rows[name]["tracks"]) if net in group.split()]
    assert found, f"net {net} has no track in row {name}"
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
def mos(name, kind, l, wf, stripes, gates, shares, top=(), gap=1.0):
    """One PCell, placed leftwards from the row's cursor, with the nets given to its stripes and fingers.
    A finger whose gate net is that of a neighbour stripe is tied to it on top (dummies and diodes). shares
    names the schematic devices drawn in it, each with the part of its fingers drawn here; the instance
    carries them as GDS properties (1: drawn name, 2: row, 3: shares) for the supply measurement."""
    r = rows[name]
    ng = len(gates)
    assert len(stripes) == ng + 1
    y0, height = r["y0"], r["height"]
    params = {"w": um(wf * ng), "l": um(l), "ng": str(ng)}
    cell = layout.create_cell(kind + "HV", LIB, params)
    x = grid(r["x"] - cell.dbbox_per_layer(layer["Activ"]).right)
    drawn_name = shares[0][0] if len(shares) == 1 else f"{name}.array"
    assert drawn_name not in drawn, f"{drawn_name} drawn twice"
    drawn[drawn_name] = shares
    share_text = " ".join(f"{device} {part:g}" for device, part in shares)
    frelto.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(float(x), float(y0))),
                  layout.properties_id([[1, drawn_name], [2, name], [3, share_text]]))
    r["cells"].append((cell, x, y0))
    activ = extent(cell, "Activ", x, y0)
    wf = activ.height()
    r["left"] = activ.left if r["left"] is None else min(r["left"], activ.left)
    r["right"] = activ.right if r["right"] is None else max(r["right"], activ.right)
    r["x"] = activ.left - gap

    # source and drain straps
    centers = [box.center().x for box in shapes(cell, "Metal1", x, y0) if box.height() > wf - 0.01]
    assert len(centers) == ng + 1, centers
    for center, net in zip(centers, stripes):
        bottom = tap_y(name) - 0.15 if net == r["tap"] else y0
        if on_rail(name, net):
            bottom = y0 + RAIL[0] + 0.05
        rect("Metal1", center - 0.13, y0, center + 0.13, y0 + max(wf, 0.49))
        rect("Metal2", center - 0.13, bottom, center + 0.13, y0 + max(height, wf), net)
        steps = max(1, int((wf - 0.3) / 0.8) + 1)
        for step in range(steps):
            cut("Via1", center, y0 + 0.245 + step * (wf - 0.49) / max(1, steps - 1))
        if net == r["tap"]:
            cut("Via1", center, tap_y(name))
        if on_rail(name, net):
            r["straps"].append(center)
        else:
            touch(name, net, center)

    # gates
    fingers = [box for box in shapes(cell, "GatPoly", x, y0) if box.height() > wf]
    assert len(fingers) == ng
    groups = {}
    for at, (finger, net) in enumerate(zip(fingers, gates)):
        tied = stripes[at] if net == stripes[at] else stripes[at + 1] if net == stripes[at + 1] else None
        side = "tie" if tied else "top" if net in top else "bottom"
        groups.setdefault((net, side), []).append((at, finger))
    for (net, side), members in groups.items():
        upper = side != "bottom"
        base = y0 + wf + 0.16 if upper else y0 - 0.56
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
        left = members[0][1].center().x - 0.13
        right = members[-1][1].center().x + 0.13
        if side == "tie":
            for at, finger in members:
                stripe = centers[at] if stripes[at] == net else centers[at + 1]
                center = finger.center().x
                rect("Metal1", stripe - 0.13, y0 + wf - 0.2, stripe + 0.13, bar + 0.26)
                rect("Metal1", min(stripe, center) - 0.13, bar, max(stripe, center) + 0.13, bar + 0.26)
            continue
        xj = activ.right + 0.4
        yt = track_y(name, net)
        if side == "bottom":
            rect("Metal1", min(left, xj - 0.17), bar, max(right, xj + 0.17), bar + 0.26)
            cut("Via1", xj, bar + 0.13)
            rect("Metal2", xj - 0.15, bar - 0.02, xj + 0.15, yt + track_half(name, net) + 0.05, net)
        else:
            assert height <= wf + 0.01, "a top gate needs straps no higher than the fingers"
            rect("Metal1", left, bar, right, bar + 0.26)
            at = left + 0.2
            while at < right - 0.2:
                cut("Via1", at, bar + 0.13)
                at += 0.6
            rect("Metal2", min(left, xj - 0.15), bar, max(right, xj + 0.15), bar + 0.26, net)
            rect("Metal2", xj - 0.15, yt - 0.2, xj + 0.15, bar + 0.26, net)
        touch(name, net, xj)
    return cell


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


def order(pattern, nets, repeat=1):
    return [nets[letter] for letter in pattern for _ in range(repeat)]


def device(name, kind, drain, gate, source, w, l, ng, instance):
    return mos(name, kind, l, round(w / ng, 3), *simple(drain, gate, source, ng), ((instance, 1.0),))


# PASSIVE PARTS
def cap(name, x, y, plus, minus, w=31.6, l=31.6):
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
    return bottom_plate.left


def resistor(name, x, y, w, l, segments, plus, minus):
    """rsil of serial segments with both ends at its foot (y), each end taken on Metal2 to its track in
    the row."""
    place("rsil", {"w": um(w), "l": um(l / segments), "NumberOfSegments": segments, "SegmentSpacing": "2u"}, x, y)
    for net, center in ((plus, x + w / 2), (minus, x + 2 * (segments - 1) + w / 2)):
        cut("Via1", center, y - 0.2)
        track = track_y(name, net)
        rect("Metal2", center - 0.15, min(y - 0.35, track - 0.2), center + 0.15, max(y - 0.05, track + 0.2), net)
        touch(name, net, center)


# ROUTING
def place_columns(pitch=0.8):
    """One Metal4 column for every net that leaves its row, near the middle of its stripes and clear of
    the other columns and of the via stacks."""
    for net in sorted({net for nets in points.values() for net in nets} - set(SUPPLIES)):
        found = [x for nets in points.values() if net in nets for x, _ in nets[net]]
        if sum(net in nets for nets in points.values()) < 2:
            continue
        want = grid(sorted(found)[len(found) // 2])
        taken = [x for xs in columns.values() for x in xs] + stacks
        for step in range(200):
            at = want + pitch * ((step + 1) // 2) * (1 if step % 2 else -1)
            if at > 0.5 and all(abs(at - other) >= pitch for other in taken) and \
                    all(abs(at - spine) >= CORRIDOR for spine in SPINE.values()):
                break
        columns[net] = [grid(at)]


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
        bottom, top = r["y0"] + RAIL[0], r["y0"] + RAIL[1]
        left, right = min(r["left"], SPINE[net] - 2.5) - 0.5, max(r["right"], SPINE[net] + 2.5) + 0.5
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


def wells():
    """Taps under every row, pSD over each PMOS row, and one NWell and one ThickGateOx over each group."""
    groups = {}
    for name, r in rows.items():
        if r["left"] is None:
            continue
        kind = "ntap1" if r["well"] else "ptap1"
        left, width = r["left"] - 0.5, r["right"] - r["left"] + 1.0
        tap = place(kind, {"w": um(width), "l": "1u"}, left, tap_y(name) - 0.5)
        boxes = [extent(cell, "NWell", x, y) for cell, x, y in r["cells"]] + [extent(tap, "Activ", left, tap_y(name) - 0.5)]
        if r["well"]:
            psd = db.DBox()
            for cell, x, y in r["cells"]:
                psd += extent(cell, "pSD", x, y)
            rect("pSD", psd.left, psd.bottom, psd.right, psd.top)
        group = groups.setdefault(r["well"] or "substrate " + name, db.DBox())
        for box in boxes:
            groups[r["well"] or "substrate " + name] = group = group + box
        for cell, x, y in r["cells"]:
            groups[r["well"] or "substrate " + name] = group = group + extent(cell, "ThickGateOx", x, y)
    for key, box in groups.items():
        if not key.startswith("substrate"):
            rect("NWell", box.left - 0.62, box.bottom - 0.62, box.right + 0.62, box.top + 0.62)
        rect("ThickGateOx", box.left - 0.62, box.bottom - 0.62, box.right + 0.62, box.top + 0.62)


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


# FLOORPLAN
# NMOS rows at the bottom, the input pair in its own well, the PMOS rows in the VDD well at the top. Rows
# fill from EDGE to the left, so each output device, placed first in its row, lies next to the Miller
# capacitor of its side.
CLAMP_N, BIAS_N1, BIAS_N2, NOUT, SINK1, SINK2 = -10.6, 2.0, 16.6, 31.2, 43.8, 56.4
PAIR1, PAIR2, BIAS_CAPS = 73.6, 86.2, 69.0
PTAIL, PTOP, POUT, PBIAS = 102.6, 115.2, 127.8, 140.4

# FOLDED CASCODE
row("sink1", SINK1, 10, ["fold_left", "fold_right", "NSINK", "NCAS", "YL", "GN", "XL", "VBN", "GP"], tap="VSS")
row("sink2", SINK2, 10, ["fold_left", "fold_right", "NSINK", "NCAS", "GN", "GP", "VBN"], tap="VSS")
sinks = {"A": ("fold_left", "NSINK"), "B": ("fold_right", "NSINK")}
halves = (("xfc.xsink_left", 0.5), ("xfc.xsink_right", 0.5))   # ten two-finger units of each in a row
mos("sink1", "nmos", 1, 10, *paired("VSS", order("ABBAABBAABBAABBAABBA", sinks)), halves)
mos("sink2", "nmos", 1, 10, *paired("VSS", order("BAABBAABBAABBAABBAAB", sinks)), halves)
device("sink1", "nmos", "YL", "NCAS", "fold_left", 120, 0.5, 12, "xfc.xncas_left")
device("sink2", "nmos", "GN", "NCAS", "fold_right", 120, 0.5, 12, "xfc.xncas_right")

row("pair1", PAIR1, 10, ["tail", "fold_left", "fold_right", "INN", "", "INP"], tap="tail", well="tail")
row("pair2", PAIR2, 10, ["tail", "fold_left", "fold_right", "INN", "", "INP"], tap="tail", well="tail")
pair = {"A": ("fold_left", "INN"), "B": ("fold_right", "INP")}
halves = (("xfc.xin_left", 0.5), ("xfc.xin_right", 0.5))
mos("pair1", "pmos", 0.5, 10, *paired("tail", order("ABBA", pair, 4)), halves, top=("INP",))
mos("pair2", "pmos", 0.5, 10, *paired("tail", order("BAAB", pair, 4)), halves, top=("INP",))

row("ptail", PTAIL, 10, ["tail_top", "tail", "PBIAS", "PCAS", "YL", "XL", "VBP", "GN", "GP"], tap="VDD",
    well="vdd")
device("ptail", "pmos", "tail_top", "PBIAS", "VDD", 160, 1, 16, "xfc.xtail")
device("ptail", "pmos", "tail", "PCAS", "tail_top", 320, 0.5, 32, "xfc.xtail_cas")

row("ptop", PTOP, 10, ["top_left", "top_right", "XL", "PCAS", "GP"], tap="VDD", well="vdd")
mirror = {"A": ("top_left", "XL"), "B": ("top_right", "XL")}
mos("ptop", "pmos", 0.5, 10, *paired("VDD", order("ABBAABBAABBAABBAABBA", mirror)),
    (("xfc.xtop_left", 1.0), ("xfc.xtop_right", 1.0)))
device("ptop", "pmos", "XL", "PCAS", "top_left", 200, 0.5, 20, "xfc.xpcas_left")
device("ptop", "pmos", "GP", "PCAS", "top_right", 200, 0.5, 20, "xfc.xpcas_right")

# OUTPUT STAGE AND COMPENSATION
row("nout", NOUT, 10, ["OUT", "GN", "split_n", "MODE_F", "MODE_S", "zero_n", "VBN", "stack_n"], tap="VSS")
row("pout", POUT, 10, ["OUT", "GP", "split_p", "MODE_S", "MODE_F", "stack_p", "VBP", "zero_p"], tap="VDD",
    well="vdd")
device("nout", "nmos", "OUT", "GN", "VSS", 200, 0.5, 20, "xout.xmno")
device("nout", "nmos", "split_n", "MODE_F", "GN", 50, 0.5, 5, "xcomp.xsw_n")
device("nout", "nmos", "GN", "MODE_S", "GN", 25, 0.5, 5, "xcomp.xdum_n")
device("pout", "pmos", "OUT", "GP", "VDD", 300, 0.5, 30, "xout.xmpo")
device("pout", "pmos", "split_p", "MODE_S", "GP", 160, 0.4, 16, "xcomp.xsw_p")
device("pout", "pmos", "GP", "MODE_F", "GP", 80, 0.4, 8, "xcomp.xdum_p")

# CLASS-AB CONTROL
device("ptail", "pmos", "YL", "VBP", "XL", 20, 0.5, 2, "xab.xfloat_p")
device("ptail", "pmos", "GN", "VBP", "GP", 60, 0.5, 6, "xab.xab_p")
device("sink1", "nmos", "XL", "VBN", "YL", 50, 0.5, 5, "xab.xfloat_n")
device("sink2", "nmos", "GP", "VBN", "GN", 30, 0.5, 4, "xab.xab_n")

device("pout", "pmos", "stack_p", "stack_p", "VDD", 20, 0.5, 2, "xab.xrep_mpo")
device("pout", "pmos", "VBP", "VBP", "stack_p", 20, 0.5, 2, "xab.xrep_abp")

device("nout", "nmos", "VBN", "VBN", "stack_n", 10, 0.5, 2, "xab.xrep_abn")
device("nout", "nmos", "stack_n", "stack_n", "VSS", 13.4, 0.5, 2, "xab.xrep_mno")

# BIAS BANK
# One line for each line of the bias bank's netlist, in its order. NMOS go to nb1 and nb2, PMOS to pbias, the
# capacitors to a strip left of the input pair, and the long hold device to the free end of nout.
BIAS = [
    # instance, drain or PLUS, gate or MINUS, source, kind, w, l, ng, row
    ("xpull", "MODE", "NBIAS", "VSS", "nmos", 1, 1, 1, "nb1"),
    ("xinv_s_p", "MODE_S", "MODE", "VDD", "pmos", 2, 0.5, 1, "pbias"),
    ("xinv_s_n", "MODE_S", "MODE", "VSS", "nmos", 1, 0.5, 1, "nb1"),
    ("xinv_f_p", "MODE_F", "MODE_S", "VDD", "pmos", 2, 0.5, 1, "pbias"),
    ("xinv_f_n", "MODE_F", "MODE_S", "VSS", "nmos", 1, 0.5, 1, "nb1"),
    ("xlate_p", "slow_late", "MODE_F", "VDD", "pmos", 0.3, 5, 1, "pbias"),
    ("xlate_n", "slow_late", "MODE_F", "VSS", "nmos", 1, 0.5, 1, "nb1"),
    ("xlate_cap", "slow_late", "VSS", "", "cmim", 6, 6, 1, "bcap"),
    ("xfollow", "VDD", "IREF", "NBIAS", "nmos", 40, 0.5, 4, "nb2"),
    ("xfollow_sink", "VDD", "IREF", "NSINK", "nmos", 10, 0.5, 1, "nb2"),
    ("xfollow_sink_load", "NSINK", "NSINK", "VSS", "nmos", 40, 1, 4, "nb2"),
    ("xfollow_load", "NBIAS", "NBIAS", "VSS", "nmos", 160, 1, 16, "nb2"),
    ("xccomp", "IREF", "VSS", "", "cmim", 14, 14, 1, "bcap"),
    ("xcomp_gate", "IREF", "MODE_S", "comp_slow", "nmos", 4, 0.5, 1, "nb2"),
    ("xccomp_slow", "comp_slow", "VSS", "", "cmim", 24, 24, 1, "bcap"),
    ("xcomp_hold", "comp_slow", "VDD", "IREF", "nmos", 0.3, 20, 1, "nout"),
    ("xcas0", "IREF", "NCAS", "unit0", "nmos", 10, 0.5, 1, "nb1"),
    ("xunit0", "unit0", "NBIAS", "VSS", "nmos", 20, 1, 2, "nb1"),
    ("xgate1", "IREF", "MODE_S", "gated1", "nmos", 4, 0.5, 1, "nb1"),
    ("xcas1", "gated1", "NCAS", "unit1", "nmos", 10, 0.5, 1, "nb1"),
    ("xunit1", "unit1", "NBIAS", "VSS", "nmos", 20, 1, 2, "nb1"),
    ("xgate2", "IREF", "MODE_S", "gated2", "nmos", 4, 0.5, 1, "nb1"),
    ("xcas2", "gated2", "NCAS", "unit2", "nmos", 10, 0.5, 1, "nb1"),
    ("xunit2", "unit2", "NBIAS", "VSS", "nmos", 20, 1, 2, "nb1"),
    ("xgate3", "IREF", "MODE_S", "gated3", "nmos", 4, 0.5, 1, "nb1"),
    ("xcas3", "gated3", "NCAS", "unit3", "nmos", 10, 0.5, 1, "nb1"),
    ("xunit3", "unit3", "NBIAS", "VSS", "nmos", 20, 1, 2, "nb1"),
    ("xgate4", "IREF", "MODE_S", "gated4", "nmos", 4, 0.5, 1, "nb1"),
    ("xcas4", "gated4", "NCAS", "unit4", "nmos", 10, 0.5, 1, "nb1"),
    ("xunit4", "unit4", "NBIAS", "VSS", "nmos", 20, 1, 2, "nb1"),
    ("xgate5", "IREF", "MODE_S", "gated5", "nmos", 4, 0.5, 1, "nb1"),
    ("xcas5", "gated5", "NCAS", "unit5", "nmos", 10, 0.5, 1, "nb1"),
    ("xunit5", "unit5", "NBIAS", "VSS", "nmos", 20, 1, 2, "nb1"),
    ("xgate6", "IREF", "MODE_S", "gated6", "nmos", 4, 0.5, 1, "nb1"),
    ("xcas6", "gated6", "NCAS", "unit6", "nmos", 10, 0.5, 1, "nb1"),
    ("xunit6", "unit6", "NBIAS", "VSS", "nmos", 20, 1, 2, "nb1"),
    ("xgate7", "IREF", "MODE_S", "gated7", "nmos", 4, 0.5, 1, "nb1"),
    ("xcas7", "gated7", "NCAS", "unit7", "nmos", 10, 0.5, 1, "nb1"),
    ("xunit7", "unit7", "NBIAS", "VSS", "nmos", 20, 1, 2, "nb1"),
    ("xpb_unit", "pb_drain", "PBIAS", "VDD", "pmos", 10, 1, 1, "pbias"),
    ("xpb_cas", "pb_ref", "PCAS", "pb_drain", "pmos", 20, 0.5, 2, "pbias"),
    ("xpb_ncas", "pb_ref", "NCAS", "pb_sink", "nmos", 10, 0.5, 1, "nb2"),
    ("xpb_sink", "pb_sink", "NBIAS", "VSS", "nmos", 20, 1, 2, "nb2"),
    ("xpb_follow", "VSS", "pb_ref", "PBIAS", "pmos", 80, 0.5, 8, "pbias"),
    ("xpb_load", "PBIAS", "PBIAS", "VDD", "pmos", 40, 1, 4, "pbias"),
    ("xpb_cap", "pb_ref", "VDD", "", "cmim", 5, 5, 1, "bcap"),
    ("xpc_top", "pc_mid", "PCAS", "VDD", "pmos", 16, 0.5, 2, "pbias"),
    ("xpc_cas", "PCAS", "PCAS", "pc_mid", "pmos", 1.2, 0.5, 1, "pbias"),
    ("xpc_ncas", "PCAS", "NCAS", "pc_sink", "nmos", 10, 0.5, 1, "nb2"),
    ("xpc_sink", "pc_sink", "NBIAS", "VSS", "nmos", 20, 1, 2, "nb2"),
    ("xpc_gate", "pc_sink", "slow_late", "pc_slow", "nmos", 4, 0.5, 1, "nb2"),
    ("xpc_slow", "pc_slow", "NBIAS", "VSS", "nmos", 18, 1, 2, "nb2"),
    ("xnc_sink", "nc_mirror", "NBIAS", "VSS", "nmos", 20, 1, 2, "nb2"),
    ("xnc_gate", "nc_mirror", "slow_late", "nc_slow", "nmos", 4, 0.5, 1, "nb2"),
    ("xnc_slow", "nc_slow", "NBIAS", "VSS", "nmos", 40, 1, 4, "nb2"),
    ("xnc_mirror", "nc_mirror", "nc_mirror", "VDD", "pmos", 10, 1, 1, "pbias"),
    ("xnc_source", "NCAS", "nc_mirror", "VDD", "pmos", 10, 1, 1, "pbias"),
    ("xnc_bottom", "nc_mid", "NCAS", "VSS", "nmos", 20, 1, 2, "nb2"),
    ("xnc_cas", "NCAS", "NCAS", "nc_mid", "nmos", 0.8, 0.5, 1, "nb2"),
    ("xvbn_src", "vbn_drain", "PBIAS", "VDD", "pmos", 20, 1, 2, "pbias"),
    ("xvbn_cas", "VBN", "PCAS", "vbn_drain", "pmos", 40, 0.5, 4, "pbias"),
    ("xvbp_cas", "VBP", "NCAS", "vbp_sink", "nmos", 20, 0.5, 2, "nb2"),
    ("xvbp_sink", "vbp_sink", "NBIAS", "VSS", "nmos", 40, 1, 4, "nb2"),
]

# BIAS-LOSS CLAMP
# No NMOS row has room for the 50 um discharge device, so the detector's NMOS get a row of their own under
# nb1. The PMOS pull-up takes the free end of pbias, and each clamp goes to the row that carries its line.
CLAMP = [
    ("xsense", "bias_absent", "NBIAS", "VSS", "nmos", 30, 0.5, 3, "clamp"),
    ("xpullup", "bias_absent", "VSS", "VDD", "pmos", 0.3, 40, 1, "pbias"),
    ("xinv_p", "bias_present", "bias_absent", "VDD", "pmos", 1, 0.5, 1, "pout"),
    ("xinv_n", "bias_present", "bias_absent", "VSS", "nmos", 1, 0.5, 1, "clamp"),
    ("xdrain_iref", "IREF", "bias_absent", "VSS", "nmos", 0.3, 50, 1, "clamp"),
    ("xdrain_nbias", "NBIAS", "bias_absent", "VSS", "nmos", 0.3, 10, 1, "clamp"),
    ("xclamp_gp", "GP", "bias_present", "VDD", "pmos", 1, 0.5, 1, "pout"),
    ("xclamp_gn", "GN", "bias_absent", "VSS", "nmos", 1, 0.5, 1, "nout"),
    ("xclamp_vbp", "VBP", "bias_present", "VDD", "pmos", 1, 0.5, 1, "pout"),
    ("xclamp_vbn", "VBN", "bias_absent", "VSS", "nmos", 1, 0.5, 1, "nout"),
]
DEVICES = BIAS + CLAMP
BLOCK = {line[0]: "xbias" for line in BIAS} | {line[0]: "xclamp" for line in CLAMP}


def bias_tracks(name):
    """A track for every net that leaves the row, and shared tracks for the nets that stay between
    neighbouring devices."""
    lines = [line for line in DEVICES if line[8] == name]
    outside = {net for other in rows.values() for group in other["tracks"] for net in group.split()}
    outside |= {net for line in DEVICES if line[8] != name for net in line[1:4]}
    reach = {}
    for at, line in enumerate(lines):
        for net in filter(None, line[1:4]):
            first, _ = reach.get(net, (at, at))
            reach[net] = (first, at)
    own, shared = [], []
    for net, (first, last) in sorted(reach.items(), key=lambda item: item[1]):
        if net in outside:
            own.append(net)
            continue
        group = next((group for group in shared if group[1] < first - 1), None)
        if group:
            group[0].append(net)
            group[1] = last
        else:
            shared.append([[net], last])
    return own + [" ".join(group[0]) for group in shared]


row("clamp", CLAMP_N, 10, [], tap="VSS")
row("nb1", BIAS_N1, 12, [], tap="VSS")
row("nb2", BIAS_N2, 12, [], tap="VSS")
row("pbias", PBIAS, 10, [], tap="VDD", well="vdd")
row("bcap", BIAS_CAPS, 10, [], x=EDGE - 31.5)
# A row's own supply goes to its rail and takes no track. The other supply takes two slots where a device
# draws current from it, so that its cuts come in pairs.
wide |= {(line[8], net) for line in DEVICES if line[4] != "cmim" for net in (line[1], line[3])
         if net in SUPPLIES and rows[line[8]]["tap"] != net}
for name in sorted({line[8] for line in DEVICES}):
    for group in bias_tracks(name):
        if group in rows[name]["tracks"] or on_rail(name, group):
            continue
        rows[name]["tracks"] += [group, ""] if (name, group) in wide else [group]
    assert PITCH * len(rows[name]["tracks"]) < rows[name]["height"], f"too many tracks in {name}"
for instance, drain, gate, source, kind, w, l, ng, name in DEVICES:
    if kind == "cmim":
        rows[name]["x"] = cap(name, rows[name]["x"] - w - 2.95, rows[name]["y0"] - 1.0, drain, gate, w, l) - 1.0
    else:
        device(name, kind, drain, gate, source, w, l, ng, f"{BLOCK[instance]}.{instance}")

# MILLER CAPACITORS AND ZERO RESISTORS
# The P capacitor hangs down beside ptop so that it ends under the top of pbias. The zero resistors stand in
# the gap between the two capacitors.
place_columns()
for name, side, bottom, foot in (("nout", "n", NOUT, NOUT + 33.5), ("pout", "p", POUT - 12.0, POUT - 34.5)):
    cap(name, EDGE + 2.0, bottom, f"zero_{side}", "OUT")
    resistor(name, EDGE + 6.0, foot, 1, 120, 6, f"zero_{side}", f"split_{side}")
    resistor(name, EDGE + 19.0, foot, 0.5, 140, 8, f"split_{side}", "G" + side.upper())

route()
rails()
spines()
wells()
for net in ("INP", "INN", "OUT", "IREF", "MODE"):
    label(net)
check_shorts()
layout.write(output)
