# =============================================================================
# rules.py - rule, matching and abstract counts of a drawn block
# =============================================================================
import argparse
import math
import os
import sys
from pathlib import Path

import klayout.db as db


# ---- layers -----------------------------------------------------------------
# (layer, datatype): "SG13G2 Layout Rules", Rev. 0.4, section 2 "Layer Table"
ACTIV       = (1, 0)
NSD         = (7, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
NWELL       = (31, 0)
PWELL       = (46, 0)
PWELL_BLOCK = (46, 21)
METAL = {
    "m1":  (8, 0),      # Metal1
    "m2":  (10, 0),     # Metal2
    "m3":  (30, 0),     # Metal3
    "m4":  (50, 0),     # Metal4
    "m5":  (67, 0),     # Metal5
    "tm2": (134, 0),    # TopMetal2
}
FEOL = (ACTIV, NSD, NSD_BLOCK, PSD, NWELL, PWELL, PWELL_BLOCK)


# ---- rules ------------------------------------------------------------------
LU_B_UM      = 20.0     # LU.b: max. space from N+Activ in PWell to a tie
CIRCLE_SIDES = 256      # sides of the polygon standing in for the circle

#   count                 metal    wider      run    space   rule
#                                   (um)     (um)     (um)
WIDE_RULES = [
    ("m1_wide_space",     "m1",    0.30,     1.0,    0.22),   # M1.e
    ("m2_wide_space",     "m2",    0.39,     1.0,    0.24),   # Mn.e
    ("m3_wide_space",     "m3",    0.39,     1.0,    0.24),   # Mn.e
    ("m4_wide_space",     "m4",    0.39,     1.0,    0.24),   # Mn.e
    ("m5_wide_space",     "m5",    0.39,     1.0,    0.24),   # Mn.e
    ("m1_wide10_space",   "m1",    10.0,    10.0,    0.60),   # M1.f
    ("m2_wide10_space",   "m2",    10.0,    10.0,    0.60),   # Mn.f
    ("m3_wide10_space",   "m3",    10.0,    10.0,    0.60),   # Mn.f
    ("m4_wide10_space",   "m4",    10.0,    10.0,    0.60),   # Mn.f
    ("m5_wide10_space",   "m5",    10.0,    10.0,    0.60),   # Mn.f
    ("tm2_wide_space",    "tm2",    5.0,    50.0,    5.00),   # TM2.bR
]

NAMES = (["lub_violations", "lub_nplus_regions", "lub_tie_regions"]
         + [rule[0] for rule in WIDE_RULES])


class RulesError(Exception):
    """The GDS cannot be measured: no counts may be printed."""


# ---- reading ----------------------------------------------------------------
def load(path, cell_name=None):
    """Layout and the cell to measure: --cell, or the only top cell."""
    if not os.path.isfile(path):
        raise RulesError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as err:            # klayout raises RuntimeError
        raise RulesError(f"{path}: not a readable layout ({err})") from None
    if cell_name is not None:
        if not layout.has_cell(cell_name):
            raise RulesError(f"{path}: no cell named {cell_name}")
        return layout, layout.cell(cell_name)
    tops = layout.top_cells()
    if len(tops) == 0:
        raise RulesError(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(c.name for c in tops))
        raise RulesError(f"{path}: {len(tops)} top cells ({names}); "
                         "name one with --cell")
    return layout, tops[0]


def flat(layout, cell, layer):
    """Merged, flattened shapes of one (layer, datatype); empty if absent."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def dbu_count(um, dbu, what):
    """A length in database units, which must fall on the grid."""
    n = um / dbu
    if abs(n - round(n)) > 1e-6:
        raise RulesError(f"{what} of {um} um is off the {dbu} um grid")
    return int(round(n))


# ---- LU.b -------------------------------------------------------------------
def circle(radius):
    """A polygon of CIRCLE_SIDES sides drawn outside the circle of the radius
    (its sides touch the circle; the two axes cross side middles)."""
    r = radius / math.cos(math.pi / CIRCLE_SIDES)
    points = []
    for k in range(CIRCLE_SIDES):
        a = 2 * math.pi * (k + 0.5) / CIRCLE_SIDES
        points.append(db.Point(round(r * math.cos(a)), round(r * math.sin(a))))
    return db.SimplePolygon(points)


def within(region, radius):
    """Everything within `radius` (database units) of `region`: the union of
    each convex piece of it swept by the circle."""
    disc = circle(radius)
    out = db.Region()
    for poly in region.each():
        for piece in poly.decompose_convex():
            out.insert(piece.minkowski_sum(disc, False))
    return out.merged()


def lub(layout, cell):
    """(violating regions, N+ regions, tie regions) of LU.b."""
    activ = flat(layout, cell, ACTIV)
    psd = flat(layout, cell, PSD)
    nwell = flat(layout, cell, NWELL)
    nsd = (activ - (psd + flat(layout, cell, NSD_BLOCK))).merged()
    nplus = (nsd + (activ & flat(layout, cell, NSD))).merged()
    pplus = activ & psd

    def in_pwell(region):
        outside = region - (nwell + flat(layout, cell, PWELL_BLOCK))
        return (outside + (region & flat(layout, cell, PWELL))).merged()

    nplus_pw = in_pwell(nplus)
    ties = in_pwell(pplus)
    reach = within(ties, dbu_count(LU_B_UM, layout.dbu, "LU.b"))
    far = (nplus_pw - reach).merged()
    return far.count(), nplus_pw.count(), ties.count()


# ---- wide-line spacing ------------------------------------------------------
def run_along(piece, edge):
    """Length of the projection of segment `piece` onto segment `edge`."""
    dx, dy = edge.dx(), edge.dy()
    length = math.hypot(dx, dy)
    if length == 0:
        return 0.0
    ux, uy = dx / length, dy / length
    a = (piece.p1.x - edge.p1.x) * ux + (piece.p1.y - edge.p1.y) * uy
    b = (piece.p2.x - edge.p1.x) * ux + (piece.p2.y - edge.p1.y) * uy
    lo, hi = max(min(a, b), 0.0), min(max(a, b), length)
    return max(hi - lo, 0.0)


def wide_space(metal, dbu, wider_um, run_um, space_um, name):
    """Facing edge pairs closer than the space, beside a wide part that runs
    along the other edge for more than the run limit."""
    if metal.is_empty():
        return 0
    half = dbu_count(wider_um / 2, dbu, f"{name}: half width")
    run = dbu_count(run_um, dbu, f"{name}: run")
    space = dbu_count(space_um, dbu, f"{name}: space")
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return 0
    wide_edges = wide.edges() & metal.edges()
    pairs = metal.space_check(space, False, db.Metrics.Projection, None,
                              run + 1, None, True)
    count = 0
    for pair in pairs.each():
        for mine, other in ((pair.first, pair.second),
                            (pair.second, pair.first)):
            pieces = db.Edges([mine]) & wide_edges
            if any(run_along(p, other) > run for p in pieces.each()):
                count += 1
                break
    return count


# ---- matching: declared sets ------------------------------------------------
# A unit is one gate (GatPoly over Activ) or one resistor body (GatPoly under
# PolyRes), known by its kind and the nets it connects. A pattern
#   (kind, gate, ends)          ends: the set of its two end nets, either order
#   ("chain", first, None)      the resistor bars in series from net `first`
# picks units; None stands for any net. Each set lists its groups (one or
# more patterns each):
#   centroid  every group's gate-area centroid within CENTROID_UM of the others
#   mirror    the first group reflected about the two groups' axis is the second
#   dummies   an extra pattern; every unit of the groups at the named ends
#             (left, right, below, above) has a unit of it within DUMMY_REACH_UM
#   dac       each group's centroid within CENTROID_UM of the first group's
CENTROID_UM    = 0.01
MIRROR_UM      = 0.01
DUMMY_REACH_UM = 5.0
CAP_RATIO      = 0.02    # a differential pair's capacitances may differ by 2 %


def ends(*nets):
    return frozenset(nets)


def bit(k):
    return ("pmos", "vg", ends(f"s{k}", "vdd"))


SETS = {
    "core": [
        ("pair", "centroid", [[("pmos", "inp", ends("x1p", "tail"))],
                              [("pmos", "inn", ends("x1n", "tail"))]]),
        ("pair", "dummies", [[("pmos", "inp", ends("x1p", "tail")),
                              ("pmos", "inn", ends("x1n", "tail"))],
                             ("pmos", "vdd", ends("tail")), "left right below above"]),
        ("loads nbias", "centroid", [[("nmos", "nbias", ends("x1p", "vss"))],
                                     [("nmos", "nbias", ends("x1n", "vss"))]]),
        ("loads vcmfb", "centroid", [[("nmos", "vcmfb", ends("x1p", "s3"))],
                                     [("nmos", "vcmfb", ends("x1n", "s4"))]]),
        ("loads", "dummies", [[("nmos", "nbias", ends("x1p", "vss")),
                               ("nmos", "nbias", ends("x1n", "vss")),
                               ("nmos", "vcmfb", ends("x1p", "s3")),
                               ("nmos", "vcmfb", ends("x1n", "s4"))],
                              ("nmos", "vss", ends("vss")), "left right"]),
        ("Rs", "centroid", [[("chain", "s3", None)], [("chain", "s4", None)]]),
        ("Rs", "dummies", [[("chain", "s3", None), ("chain", "s4", None)],
                           ("res", None, ends("vss")), "below above"]),
        ("Rcm", "centroid", [[("chain", "outp", None)], [("chain", "outn", None)]]),
        ("Rcm", "dummies", [[("chain", "outp", None), ("chain", "outn", None)],
                            ("res", None, ends("vss")), "left right"]),
    ],
    "bias": [
        ("K pair", "centroid", [[("nmos", "nbias", ends("nbias", "vss"))],
                                [("nmos", "nbias", ends("pbias", "nr"))]]),
        ("K pair", "dummies", [[("nmos", "nbias", ends("nbias", "vss")),
                                ("nmos", "nbias", ends("pbias", "nr"))],
                               ("nmos", "vss", ends("vss")), "left right"]),
        ("mirror", "centroid", [[("pmos", "pbias", ends("nbias", "vdd"))],
                                [("pmos", "pbias", ends("pbias", "vdd"))]]),
        ("mirror", "dummies", [[("pmos", "pbias", ends("nbias", "vdd")),
                                ("pmos", "pbias", ends("pbias", "vdd"))],
                               ("pmos", "vdd", ends("vdd")), "left right"]),
        ("Rb", "dummies", [[("chain", "nr", None)], ("res", None, ends("vss")), "left right"]),
    ],
    "stage2": [
        ("M5/M6", "mirror", [[("nmos", "x1p", ends("outp", "vss"))],
                             [("nmos", "x1n", ends("outn", "vss"))]]),
        ("M7/M8", "mirror", [[("pmos", "pbias", ends("outp", "vdd"))],
                             [("pmos", "pbias", ends("outn", "vdd"))]]),
        ("Rz", "mirror", [[("chain", "x1p", None)], [("chain", "x1n", None)]]),
    ],
    "cmfb": [
        ("pair", "centroid", [[("pmos", "vcms", ends("vcmfb", "tc"))],
                              [("pmos", "vref", ends("nd2", "tc"))]]),
        ("pair", "dummies", [[("pmos", "vcms", ends("vcmfb", "tc")),
                              ("pmos", "vref", ends("nd2", "tc"))],
                             ("pmos", "vdd", ends("tc")), "left right"]),
        ("diodes", "mirror", [[("nmos", "vcmfb", ends("vcmfb", "sd1"))],
                              [("nmos", "nd2", ends("nd2", "sd2"))]]),
        ("strings", "mirror", [[("chain", "sd1", None)], [("chain", "sd2", None)]]),
        ("vref", "dummies", [[("res", None, ends("vdd", "vref")), ("res", None, ends("vref", "vss"))],
                             ("res", None, ends("vss")), "left right"]),
    ],
    "trimdac": [
        ("bits", "dac", [[bit(0)]] + [[bit(k)] for k in range(1, 7)]
                        + [[("pmos", "vr", ends("vr", "vdd"))]]),
        ("array", "dummies", [[bit(k) for k in range(7)] + [("pmos", "vr", ends("vr", "vdd"))],
                              ("pmos", "vdd", ends("vdd")), "left right below above"]),
    ],
}

# differential pairs of nets whose extracted capacitances must agree
PAIRS = {
    "core":    [("inp", "inn"), ("x1p", "x1n")],
    "bias":    [],
    "stage2":  [("x1p", "x1n"), ("outp", "outn")],
    "cmfb":    [],
    "trimdac": [("x1p", "x1n")],
}

MATCH_NAMES = ["centroid_sets_off", "mirror_sets_off", "end_dummies_missing",
               "dac_groups_off", "pair_caps_off", "pair_caps_worst_pct",
               "lef_pins_no_direction", "lef_pins_no_use", "lef_pins_no_access"]

CONDUCTORS = [(6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0),
              (66, 0), (67, 0), (125, 0), (126, 0), (133, 0), (134, 0)]
GATPOLY, POLYRES, NWELL_L = (5, 0), (128, 0), (31, 0)
LABELLED = {8: (8, 0), 10: (10, 0), 30: (30, 0), 50: (50, 0), 67: (67, 0),
            126: (126, 0), 134: (134, 0)}
LABEL_DATATYPES = (2, 25)


# ---- matching: units from the drawing -------------------------------------
class Unit:
    def __init__(self, kind, gate, nets, box):
        self.kind, self.gate, self.nets, self.box = kind, gate, nets, box
        self.area = box.area()
        self.centre = box.center()

    def __repr__(self):
        return f"{self.kind}({self.gate}; {sorted(self.nets)}) at {self.box}"


def units(layout, cell):
    """Every MOS gate and resistor body of the cell, with the names of the
    nets it connects (from the top cell's labels; unlabelled nets get a name
    of their own)."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def layer(spec, name):
        index = layout.find_layer(*spec)
        if index is None:
            return l2n.make_layer(name)
        return l2n.make_layer(index, name)

    activ = layer(ACTIV, "activ")
    poly = layer(GATPOLY, "poly")
    polyres = layer(POLYRES, "polyres")
    nwell = flat(layout, cell, NWELL_L)
    sd = activ - poly
    wire_poly = poly - polyres
    l2n.register(sd, "sd")
    l2n.register(wire_poly, "wire_poly")
    stack = [layer(spec, f"l{spec[0]}") for spec in CONDUCTORS]
    for region in [sd, wire_poly] + stack:
        l2n.connect(region)
    l2n.connect(sd, stack[0])
    l2n.connect(wire_poly, stack[0])
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(lower, upper)
    l2n.extract_netlist()

    names = {}
    by_layer = {spec: region for spec, region in zip(CONDUCTORS, stack)}
    for gds_layer, spec in LABELLED.items():
        for datatype in LABEL_DATATYPES:
            index = layout.find_layer(gds_layer, datatype)
            if index is None:
                continue
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    net = l2n.probe_net(by_layer[spec], shape.text.trans.disp)
                    if net is None:
                        continue
                    known = names.setdefault(net.cluster_id, shape.text_string)
                    if known != shape.text_string:
                        raise RulesError(f"labels {known} and {shape.text_string} name one "
                                         "net: a short, or a label on the wrong net")

    def name(region, point):
        net = l2n.probe_net(region, point)
        if net is None:
            return None
        return names.get(net.cluster_id, f"#{net.cluster_id}")

    found = []
    step = 5                                               # dbu beyond a gate edge
    for gate in (activ & wire_poly).merged().each():
        box = gate.bbox()
        c = box.center()
        g = name(wire_poly, c)
        sides = [name(sd, db.Point(box.left - step, c.y)), name(sd, db.Point(box.right + step, c.y))]
        if None in sides:
            sides = [name(sd, db.Point(c.x, box.bottom - step)), name(sd, db.Point(c.x, box.top + step))]
        if None in sides:
            continue                                       # Activ under poly with no diffusion beside it
        kind = "pmos" if nwell.interacting(db.Region(box)).count() else "nmos"
        found.append(Unit(kind, g, frozenset(sides), box))
    for body in polyres.merged().each():
        box = body.bbox()
        c = box.center()
        if box.width() >= box.height():
            probes = [db.Point(box.left - step, c.y), db.Point(box.right + step, c.y)]
        else:
            probes = [db.Point(c.x, box.bottom - step), db.Point(c.x, box.top + step)]
        sides = [name(wire_poly, p) for p in probes]
        if None in sides:
            raise RulesError(f"resistor body at {box.to_dtype(layout.dbu)} has an open end")
        found.append(Unit("res", None, frozenset(sides), box))
    return found


def pick(pattern, every):
    """The units a pattern names."""
    kind, gate, nets = pattern
    if kind == "chain":
        return chain(gate, every)
    return [u for u in every if u.kind == kind and (gate is None or u.gate == gate)
            and (nets is None or u.nets == nets)]


def chain(first, every):
    """Resistor bars in series from a net, on through unlabelled nets that
    join exactly two bars."""
    bars = [u for u in every if u.kind == "res"]
    taken, net = [], first
    while True:
        nxt = [u for u in bars if net in u.nets and u not in taken]
        if len(nxt) != 1:
            break
        taken.append(nxt[0])
        (net,) = nxt[0].nets - {net} or {net}
        if not net.startswith("#") or sum(net in u.nets for u in bars) != 2:
            break
    return taken


def group(patterns, every, where):
    picked = []
    for pattern in patterns:
        found = pick(pattern, every)
        if not found:
            raise RulesError(f"{where}: no unit matches {pattern}")
        picked += [u for u in found if u not in picked]
    return picked


def centroid(members):
    area = sum(u.area for u in members)
    return (sum(u.centre.x * u.area for u in members) / area,
            sum(u.centre.y * u.area for u in members) / area)


def centroid_off(groups, dbu):
    points = [centroid(g) for g in groups]
    return any(math.hypot(a[0] - b[0], a[1] - b[1]) * dbu > CENTROID_UM
               for a in points for b in points)


def mirror_off(first, second, dbu):
    """The first group reflected about the vertical axis of both is the second,
    box for box within MIRROR_UM."""
    boxes = [u.box for u in first + second]
    axis2 = min(b.left for b in boxes) + max(b.right for b in boxes)
    reflected = sorted((axis2 - b.right, b.bottom, axis2 - b.left, b.top) for b in (u.box for u in first))
    other = sorted((b.left, b.bottom, b.right, b.top) for b in (u.box for u in second))
    if len(reflected) != len(other):
        return True
    return any(abs(p - q) * dbu > MIRROR_UM for r, o in zip(reflected, other) for p, q in zip(r, o))


def dummies_missing(active, dummy, sides, dbu):
    """Ends (of the named sides) where some outermost unit has no dummy beside it."""
    reach = DUMMY_REACH_UM / dbu

    def beyond(a, b, side):
        """b lies on `side` of a, overlapping it across, at a gap of d."""
        if side in ("left", "right"):
            if min(a.top, b.top) <= max(a.bottom, b.bottom):
                return None
            return a.left - b.right if side == "left" else b.left - a.right
        if min(a.right, b.right) <= max(a.left, b.left):
            return None
        return a.bottom - b.top if side == "below" else b.bottom - a.top

    def near(a, others, side, limit):
        gaps = (beyond(a.box, b.box, side) for b in others if b is not a)
        return any(gap is not None and 0 <= gap <= limit for gap in gaps)

    missing = 0
    for side in sides.split():
        outer = [a for a in active if not near(a, active, side, math.inf)]
        if any(not near(a, dummy, side, reach) for a in outer):
            missing += 1
    return missing


def matching(layout, cell, declared):
    """centroid, mirror, dummy and DAC counts of the cell's declared sets."""
    every = units(layout, cell)
    dbu = layout.dbu
    counts = dict.fromkeys(["centroid_sets_off", "mirror_sets_off", "end_dummies_missing",
                            "dac_groups_off"], 0)
    for name, kind, spec in declared:
        where = f"{cell.name} {name} ({kind})"
        if kind == "centroid":
            groups = [group(g, every, where) for g in spec]
            counts["centroid_sets_off"] += centroid_off(groups, dbu)
        elif kind == "mirror":
            first, second = (group(g, every, where) for g in spec)
            counts["mirror_sets_off"] += mirror_off(first, second, dbu)
        elif kind == "dummies":
            patterns, dummy_pattern, sides = spec
            active = group(patterns, every, where)
            dummy = [u for u in pick(dummy_pattern, every) if u not in active]
            counts["end_dummies_missing"] += dummies_missing(active, dummy, sides, dbu)
        elif kind == "dac":
            groups = [group(g, every, where) for g in spec]
            centre = centroid(groups[0])
            counts["dac_groups_off"] += sum(
                math.hypot(c[0] - centre[0], c[1] - centre[1]) * dbu > CENTROID_UM
                for c in map(centroid, groups[1:]))
        else:
            raise RulesError(f"{where}: unknown kind of set")
    return counts


# ---- extracted capacitance --------------------------------------------------
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


def value(text):
    low = text.lower().rstrip("f") if text.lower().endswith("ff") else text.lower()
    try:
        return float(low)
    except ValueError:
        pass
    for suffix, scale in SUFFIX.items():
        if low.endswith(suffix):
            try:
                return float(low[:-len(suffix)]) * scale
            except ValueError:
                break
    raise RulesError(f"capacitor value {text!r} is not a number")


def net_caps(path):
    """Total capacitance on each net from the C elements of a netlist."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as err:
        raise RulesError(f"{path}: cannot read the netlist ({err})") from None
    caps = {}
    for line in text.splitlines():
        if not line[:1] in ("C", "c"):
            continue
        fields = line.split()
        if len(fields) < 4:
            raise RulesError(f"{path}: capacitor line not understood: {line!r}")
        farad = value(fields[3])
        for net in fields[1:3]:
            caps[net.lower()] = caps.get(net.lower(), 0.0) + farad
    return caps


def pair_caps(path, pairs):
    """(pairs whose capacitances differ by more than CAP_RATIO, the largest
    difference in percent of the larger one)."""
    caps = net_caps(path)
    off, worst = 0, 0.0
    for a, b in pairs:
        for net in (a, b):
            if caps.get(net, 0.0) <= 0.0:
                raise RulesError(f"{path}: no capacitance on net {net}")
        ratio = abs(caps[a] - caps[b]) / max(caps[a], caps[b])
        off += ratio > CAP_RATIO
        worst = max(worst, ratio)
    return off, round(100 * worst, 3)


# ---- the LEF abstract -------------------------------------------------------
def read_lef(path):
    """(boundary box in um, pins {name: {"direction", "use", "ports"}},
    obstructions [(layer, x0, y0, x1, y1)]) of a one-macro LEF."""
    try:
        words = Path(path).read_text().replace(";", " ; ").split()
    except (OSError, UnicodeDecodeError) as err:
        raise RulesError(f"{path}: cannot read the LEF ({err})") from None
    origin, size, pins, obs = None, None, {}, []
    i, pin, layer, in_obs = 0, None, None, False
    try:
        while i < len(words):
            w = words[i]
            if w == "ORIGIN" and pin is None and not in_obs:
                origin = (float(words[i + 1]), float(words[i + 2]))
            elif w == "SIZE":
                size = (float(words[i + 1]), float(words[i + 3]))
            elif w == "PIN":
                pin = words[i + 1]
                pins[pin] = {"direction": None, "use": None, "ports": []}
            elif w == "DIRECTION" and pin:
                pins[pin]["direction"] = words[i + 1]
            elif w == "USE" and pin:
                pins[pin]["use"] = words[i + 1]
            elif w == "OBS":
                in_obs, pin = True, None
            elif w == "LAYER":
                layer = words[i + 1]
            elif w == "RECT":
                x0, y0, x1, y1 = (float(v) for v in words[i + 1:i + 5])
                rect = (layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
                if in_obs:
                    obs.append(rect)
                elif pin:
                    pins[pin]["ports"].append(rect)
                else:
                    raise RulesError(f"{path}: RECT outside a pin or OBS")
            elif w == "END" and pin and i + 1 < len(words) and words[i + 1] == pin:
                pin = None
            elif w == "MACRO" or (w == "END" and in_obs and words[i + 1] != ";"):
                in_obs = False
            i += 1
    except (IndexError, ValueError):
        raise RulesError(f"{path}: LEF statement not understood near word {i}") from None
    if size is None:
        raise RulesError(f"{path}: no SIZE")
    if not pins:
        raise RulesError(f"{path}: no PIN")
    ox, oy = origin or (0.0, 0.0)
    return (-ox, -oy, -ox + size[0], -oy + size[1]), pins, obs


def lef_counts(path):
    frame, pins, obs = read_lef(path)
    fx0, fy0, fx1, fy1 = frame
    eps = 1e-6

    def free(layer, x0, y0, x1, y1):
        return not any(o[0] == layer and min(x1, o[3]) - max(x0, o[1]) > eps
                       and min(y1, o[4]) - max(y0, o[2]) > eps for o in obs)

    def reachable(rect):
        layer, x0, y0, x1, y1 = rect
        return (free(layer, fx0, y0, x0, y1) or free(layer, x1, y0, fx1, y1)
                or free(layer, x0, fy0, x1, y0) or free(layer, x0, y1, x1, fy1))

    return {"lef_pins_no_direction": sum(p["direction"] is None for p in pins.values()),
            "lef_pins_no_use": sum(p["use"] is None for p in pins.values()),
            "lef_pins_no_access": sum(not any(reachable(r) for r in p["ports"])
                                      for p in pins.values())}


# ---- measurement ------------------------------------------------------------
def measure(path, cell_name=None):
    """Every count, in printing order, as a dict name -> int."""
    layout, cell = load(path, cell_name)
    needed = list(FEOL) + list(METAL.values())
    if all(flat(layout, cell, layer).is_empty() for layer in needed):
        raise RulesError(f"{path}: cell {cell.name} has none of the layers "
                         "the rules read (Activ, nSD, pSD, NWell, PWell, "
                         "Metal1..5, TopMetal2)")
    counts = {}
    counts["lub_violations"], counts["lub_nplus_regions"], \
        counts["lub_tie_regions"] = lub(layout, cell)
    metals = {key: flat(layout, cell, layer) for key, layer in METAL.items()}
    for name, key, wider, run, space in WIDE_RULES:
        counts[name] = wide_space(metals[key], layout.dbu, wider, run, space,
                                  name)
    return counts


def check_netlist(path, cell_name):
    """The netlist that the sign-off simulates must hold a subcircuit of the
    measured cell's name, so the counts belong to that cell's layout."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as err:
        raise RulesError(f"{path}: cannot read the netlist ({err})") from None
    names = {ln.split()[1].lower() for ln in text.splitlines()
             if ln.lower().startswith(".subckt") and len(ln.split()) > 1}
    if cell_name.lower() not in names:
        raise RulesError(f"{path}: no subcircuit {cell_name}; the layout "
                         "measured is not the netlist's")


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="rule, matching and abstract counts of a drawn block")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to measure (default: the only "
                        "top cell)")
    parser.add_argument("--netlist", help="the netlist the sign-off "
                        "simulates: it must hold a subcircuit of the cell")
    parser.add_argument("--lef", help="the block's abstract; with --netlist, "
                        "the matching and abstract counts are printed too")
    args = parser.parse_args(argv)
    try:
        if args.netlist:
            layout, cell = load(args.gds, args.cell)
            check_netlist(args.netlist, cell.name)
        counts = measure(args.gds, args.cell)
        names = list(NAMES)
        if args.lef:
            if not args.netlist:
                raise RulesError("--lef needs --netlist: the pair capacitances come from it")
            layout, cell = load(args.gds, args.cell)
            if cell.name not in SETS or cell.name not in PAIRS:
                raise RulesError(f"no matching sets are declared for {cell.name}")
            counts.update(matching(layout, cell, SETS[cell.name]))
            counts["pair_caps_off"], counts["pair_caps_worst_pct"] = \
                pair_caps(args.netlist, PAIRS[cell.name])
            counts.update(lef_counts(args.lef))
            names += MATCH_NAMES
    except RulesError as err:
        print(f"rules.py: {err}", file=sys.stderr)
        return 2
    for name in names:
        print(f"{name} = {counts[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
