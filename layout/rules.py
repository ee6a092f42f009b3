# =============================================================================
# rules.py - LU.b and wide-line spacing, measured on a GDS
# =============================================================================
"""The project's own measurement of two of the kit's rules on any GDS.

    python3 layout/rules.py GDS [--cell TOP] [--netlist SPICE]

reads the GDS, takes its only top cell (or --cell), flattens it and prints
one line `name = number` for each count below, then exits 0. A missing or
unreadable file, a missing or ambiguous top cell, a --cell that is not in the
file, or a layout with none of the layers below ends it with a message on
stderr, no counts and exit status 2.

Layers are read from their drawing datatypes only (pin, filler and text
datatypes are not read); shapes of a layer are merged before they are
measured, so shapes that touch or overlap are one shape.

Derived layers, as "SG13G2 Layout Rules", Rev. 0.4, section 4.2 "Special
Layer Configuration" defines them:
  PWell           NOT (NWell OR PWell:block) OR PWell:drawing
  nSD             NOT (pSD OR nSD:block) OR nSD:drawing
  N+Activ         Activ AND nSD
  substrate tie   (Activ AND pSD) inside PWell
nBuLay does not enter the PWell of that table, so N+ Activ over nBuLay and
outside NWell is counted; ThickGateOx changes neither rule.

Printed counts:
  lub_violations      LU.b (same document, section 7.2.2): the regions of
                      N+Activ inside PWell that lie farther than 20 um from
                      every substrate tie. Each connected part of the
                      N+ area that is left after removing everything within
                      20 um of a tie counts once, so one long N+ strip whose
                      far end is out of reach counts 1, and two separate
                      far areas count 2. The distance is Euclidean, to
                      within 2 nm (a circle of 256 sides drawn outside the
                      true one); a part exactly 20 um away is within reach.
  lub_nplus_regions   (context, judges nothing) N+Activ regions inside PWell
  lub_tie_regions     (context, judges nothing) substrate-tie regions
  mN_wide_space       M1.e on Metal1, Mn.e on Metal2..5 (sections 5.16,
                      5.17): facing edge pairs closer than 0.22 um (Metal1)
                      or 0.24 um (Metal2..5) where at least one edge belongs
                      to a part of a line wider than 0.30 um (Metal1) or
                      0.39 um (Metal2..5) and runs along the other edge for
                      more than 1.0 um
  mN_wide10_space     M1.f, Mn.f: the same with 0.60 um, wider than 10 um,
                      run more than 10 um, on Metal1..5
  tm2_wide_space      TM2.bR (section 5.25): the same on TopMetal2 with
                      5.0 um, wider than 5.0 um, run more than 50 um; it is
                      measured inside IND regions too, where the kit's note
                      leaves it unchecked

How a wide-line pair is found. The wide part of a layer is what survives
shrinking it by half the width limit and growing it back (a line exactly at
the limit vanishes: "wider than" is strict). The layer's own space check
(projection metrics, notches within one shape included) gives every facing
edge pair closer than the rule's space; a pair counts when the part of one
of its edges that lies on the boundary of a wide part projects onto the
other edge over more than the run limit. The space is measured square to the
edges; a pair exactly at the space passes. The check is shielded the way
KLayout shields: a line hidden along its whole run behind a nearer one is
not measured (the nearer one is, over the same run), and a shorter shape
between two lines does not split their run.
"""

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
        description="LU.b and wide-line spacing counts of a GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to measure (default: the only "
                        "top cell)")
    parser.add_argument("--netlist", help="the netlist the sign-off "
                        "simulates: it must hold a subcircuit of the cell")
    args = parser.parse_args(argv)
    try:
        if args.netlist:
            layout, cell = load(args.gds, args.cell)
            check_netlist(args.netlist, cell.name)
        counts = measure(args.gds, args.cell)
    except RulesError as err:
        print(f"rules.py: {err}", file=sys.stderr)
        return 2
    for name in NAMES:
        print(f"{name} = {counts[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
