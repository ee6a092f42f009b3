# =============================================================================
# lef.py - LEF abstract of a drawn block, written from its GDS
# =============================================================================
"""Reads build/gds/CELL.gds and writes build/lef/CELL.lef.

    python3 layout/lef.py CELL
"""
import os
import sys

import klayout.db as db

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

# ---- layers -----------------------------------------------------------------
#   LEF name      GDS layer
METALS = [("Metal1",     8),
          ("Metal2",    10),
          ("Metal3",    30),
          ("Metal4",    50),
          ("Metal5",    67),
          ("TopMetal1", 126),
          ("TopMetal2", 134)]
PIN = 2

# ---- pins -------------------------------------------------------------------
#        port       direction  use
PINS = {
    "core": {
        "vdd":   ("INOUT",  "POWER"),
        "vss":   ("INOUT",  "GROUND"),
        "inp":   ("INPUT",  "ANALOG"),
        "inn":   ("INPUT",  "ANALOG"),
        "x1p":   ("OUTPUT", "ANALOG"),
        "x1n":   ("OUTPUT", "ANALOG"),
        "pbias": ("INPUT",  "ANALOG"),
        "nbias": ("INPUT",  "ANALOG"),
        "vcmfb": ("INPUT",  "ANALOG"),
        "outp":  ("INPUT",  "ANALOG"),
        "outn":  ("INPUT",  "ANALOG"),
        "vcms":  ("OUTPUT", "ANALOG"),
    },
    "bias": {
        "vdd":   ("INOUT",  "POWER"),
        "vss":   ("INOUT",  "GROUND"),
        "pbias": ("OUTPUT", "ANALOG"),
        "nbias": ("OUTPUT", "ANALOG"),
    },
    "stage2": {
        "vdd":   ("INOUT",  "POWER"),
        "vss":   ("INOUT",  "GROUND"),
        "x1p":   ("INPUT",  "ANALOG"),
        "x1n":   ("INPUT",  "ANALOG"),
        "outp":  ("OUTPUT", "ANALOG"),
        "outn":  ("OUTPUT", "ANALOG"),
        "pbias": ("INPUT",  "ANALOG"),
    },
    "cmfb": {
        "vdd":   ("INOUT",  "POWER"),
        "vss":   ("INOUT",  "GROUND"),
        "vcms":  ("INPUT",  "ANALOG"),
        "vcmfb": ("OUTPUT", "ANALOG"),
        "pbias": ("INPUT",  "ANALOG"),
        "nbias": ("INPUT",  "ANALOG"),
    },
    "trimdac": {
        "vdd":   ("INOUT",  "POWER"),
        "vss":   ("INOUT",  "GROUND"),
        **{f"t{k}": ("INPUT", "SIGNAL") for k in range(7)},
        "x1p":   ("OUTPUT", "ANALOG"),
        "x1n":   ("OUTPUT", "ANALOG"),
        "pbias": ("INPUT",  "ANALOG"),
        "nbias": ("INPUT",  "ANALOG"),
        "na":    ("INPUT",  "ANALOG"),
        "nb":    ("INPUT",  "ANALOG"),
    },
}


class LefError(Exception):
    """The drawing cannot give an abstract."""


# ---- reading ----------------------------------------------------------------
def read(gds):
    if not os.path.isfile(gds):
        raise LefError(f"{gds} is missing; draw the block first")
    layout = db.Layout()
    try:
        layout.read(gds)
    except Exception as err:
        raise LefError(f"{gds}: not a readable layout ({err})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LefError(f"{gds}: {len(tops)} top cells, one expected")
    return layout, tops[0]


def ports(layout, cell):
    """{net: {LEF layer: Region}}: the top cell's pin-purpose shapes under
    each label. A label with no shape under it is an error."""
    found = {}
    for name, gds_layer in METALS:
        index = layout.find_layer(gds_layer, PIN)
        if index is None:
            continue
        shapes = db.Region(cell.shapes(index)).merged()
        for shape in cell.shapes(index).each():
            if not shape.is_text():
                continue
            point = shape.text.trans.disp
            probe = db.Region(db.Box(point, point).enlarged(1, 1))
            under = shapes.interacting(probe)
            if under.is_empty():
                raise LefError(f"label {shape.text_string} on {name} has no pin shape under it")
            found.setdefault(shape.text_string, {}).setdefault(name, db.Region())
            found[shape.text_string][name] += under
    return {net: {layer: region.merged() for layer, region in layers.items()}
            for net, layers in found.items()}


# ---- writing ----------------------------------------------------------------
def um(value, dbu):
    return f"{value * dbu:.3f}"


def geometry(region, dbu, indent):
    """RECT lines (POLYGON where a piece is not a box) of a Manhattan region."""
    lines = []
    for piece in region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        if piece.is_box():
            box = piece.bbox()
            lines.append(f"{indent}RECT {um(box.left, dbu)} {um(box.bottom, dbu)} "
                         f"{um(box.right, dbu)} {um(box.top, dbu)} ;")
        else:
            points = " ".join(f"{um(p.x, dbu)} {um(p.y, dbu)}" for p in piece.each_point_hull())
            lines.append(f"{indent}POLYGON {points} ;")
    return lines


def abstract(cell_name, gds):
    """The LEF text of one block."""
    if cell_name not in PINS:
        raise LefError(f"no pin table for {cell_name}")
    table = PINS[cell_name]
    layout, cell = read(gds)
    if cell.name != cell_name:
        raise LefError(f"{gds}: top cell is {cell.name}, not {cell_name}")
    dbu = layout.dbu
    frame = cell.bbox()
    found = ports(layout, cell)
    missing = sorted(set(table) - set(found))
    extra = sorted(set(found) - set(table))
    if missing or extra:
        raise LefError(f"{cell_name}: ports without a drawn pin {missing}, "
                       f"drawn pins without a table entry {extra}")

    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {cell_name}",
             "  CLASS BLOCK ;",
             f"  FOREIGN {cell_name} ;",
             f"  ORIGIN {um(-frame.left, dbu)} {um(-frame.bottom, dbu)} ;",
             f"  SIZE {um(frame.width(), dbu)} BY {um(frame.height(), dbu)} ;"]
    for net in table:
        direction, use = table[net]
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for layer, region in found[net].items():
            lines.append(f"      LAYER {layer} ;")
            lines += geometry(region, dbu, "        ")
        lines += ["    END", f"  END {net}"]

    # cover: the whole cell on every metal, drawn or not, less the pins on it.
    # A net of the chip routed over the block would couple into its inputs
    # and x1, and the engine's power grid rings on both top metals.
    lines.append("  OBS")
    for name, _ in METALS:
        cover = db.Region(frame)
        for layers in found.values():
            if name in layers:
                cover -= layers[name]
        lines.append(f"    LAYER {name} ;")
        lines += geometry(cover.merged(), dbu, "      ")
    lines += ["  END", f"END {cell_name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def main(cell_name):
    gds = os.path.join(ROOT, "build", "gds", cell_name + ".gds")
    lef = os.path.join(ROOT, "build", "lef", cell_name + ".lef")
    if os.path.exists(lef):
        os.remove(lef)
    try:
        text = abstract(cell_name, gds)
    except LefError as err:
        sys.exit(f"lef.py: {err}")
    os.makedirs(os.path.dirname(lef), exist_ok=True)
    with open(lef, "w") as f:
        f.write(text)
    print(f"lef.py: wrote {os.path.relpath(lef, ROOT)}, {len(PINS[cell_name])} pins")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 layout/lef.py CELL")
    main(sys.argv[1])
