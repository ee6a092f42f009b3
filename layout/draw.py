# =============================================================================
# draw.py - shared drawing helpers of the layout scripts
# =============================================================================
import os
import shutil
import sys
import tempfile

PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(PDK, "python"),
             os.path.join(PDK, "python", "pycell4klayout-api", "source", "python")]

# The PCell library writes and deletes a preprocessed copy of a module under
# one fixed name in the temp folder while it loads, so two layout scripts
# started together (two fault builds) removed each other's file. Each
# script loads it from a temp folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="pycells_")

import klayout.db as db          # noqa: E402
import sg13g2_pycell_lib         # noqa: E402,F401  registers library SG13_dev

shutil.rmtree(tempfile.tempdir, ignore_errors=True)
tempfile.tempdir = None

GDS_DIR = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds")

# ---- layers -----------------------------------------------------------------
LAYER = {"activ": 1, "gatpoly": 5, "cont": 6, "nsd": 7, "psd": 14, "nwell": 31, "tgo": 44,
         "m1": 8, "m2": 10, "m3": 30, "m4": 50, "m5": 67, "tm1": 126, "tm2": 134,
         "via1": 19, "via2": 29, "via3": 49, "via4": 66, "topvia1": 125, "topvia2": 133,
         "extblock": 111, "prboundary": 189}
METAL = ["m1", "m2", "m3", "m4", "m5", "tm1"]
# cut between METAL[i] and METAL[i+1]: layer, size, space, enclosure
CUT = [("via1", 0.19, 0.22, 0.05), ("via2", 0.19, 0.22, 0.05), ("via3", 0.19, 0.22, 0.05),
       ("via4", 0.19, 0.22, 0.05), ("topvia1", 0.42, 0.42, 0.42)]
EDGE = 0.5                       # boundary outside the substrate-tie ring
PIN = 2                          # pin purpose: the abstract takes its pins from it
BOUNDARY = 4                     # prBoundary's boundary purpose


def nm(v):
    return int(round(v * 1000))


class Drawing:
    """One top cell of a new layout, in um."""

    def __init__(self, name):
        self.name = name
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.ly.technology_name = "sg13g2"
        self.top = self.ly.create_cell(name)

    # ---- shapes ---------------------------------------------------------------
    def rect(self, layer, x0, y0, x1, y1, datatype=0):
        """A box on a drawing layer: wires are boxes."""
        self.top.shapes(self.ly.layer(LAYER[layer], datatype)).insert(
            db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))

    def cuts(self, layer, size, space, enc, x0, y0, x1, y1):
        """An array of cuts of one layer, centred in a box."""
        def count(d, space):
            return max(1, int((d - 2 * enc + space) // (size + space) + 1e-6))
        if min(count(x1 - x0, space), count(y1 - y0, space)) > 3 and size < 0.4:
            space = 0.29                                  # V*.b1: arrays over 3 x 3
        nx, ny = count(x1 - x0, space), count(y1 - y0, space)
        sx = (x0 + x1 - nx * size - (nx - 1) * space) / 2
        sy = (y0 + y1 - ny * size - (ny - 1) * space) / 2
        for i in range(nx):
            for j in range(ny):
                cx, cy = sx + i * (size + space), sy + j * (size + space)
                self.rect(layer, cx, cy, cx + size, cy + size)

    def via(self, lo, hi, x0, y0, x1, y1):
        """A via stack over a box, from metal lo up to metal hi, with its pads."""
        a, b = METAL.index(lo), METAL.index(hi)
        for i in range(a, b + 1):
            self.rect(METAL[i], x0, y0, x1, y1)
        for i in range(a, b):
            self.cuts(*CUT[i], x0, y0, x1, y1)

    def boundary(self, x0, y0, x1, y1):
        """The cell's outline: every port must reach it."""
        self.frame = (x0, y0, x1, y1)
        self.rect("prboundary", x0, y0, x1, y1, BOUNDARY)

    def pin(self, metal, text, x0, y0, x1, y1):
        """A port of the top cell: a strap of the net's metal, the same box on
        the pin purpose and its label. The box must reach the boundary."""
        fx0, fy0, fx1, fy1 = self.frame
        if not (x0 <= fx0 or y0 <= fy0 or x1 >= fx1 or y1 >= fy1):
            raise ValueError(f"pin {text} at ({x0}, {y0}; {x1}, {y1}) does not reach the boundary")
        if x0 < fx0 or y0 < fy0 or x1 > fx1 or y1 > fy1:
            raise ValueError(f"pin {text} at ({x0}, {y0}; {x1}, {y1}) leaves the boundary")
        self.rect(metal, x0, y0, x1, y1)
        layer = self.ly.layer(LAYER[metal], PIN)
        self.top.shapes(layer).insert(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))
        self.top.shapes(layer).insert(db.Text(text, nm((x0 + x1) / 2), nm((y0 + y1) / 2)))

    def text(self, metal, net, x, y):
        """A name for an inner net, on the metal's text purpose (datatype 25)."""
        self.top.shapes(self.ly.layer(LAYER[metal], 25)).insert(db.Text(net, nm(x), nm(y)))

    def tie_ring(self, x0, y0, x1, y1):
        """A substrate-tie ring (ptap1, 1 um wide) with its corner x0, y0 and
        outer ends x1, y1 + 1, joined at the corners in Metal1."""
        self.pcell("ptap1", x0, y0, w=f"{x1 - x0}u", l="1u")
        self.pcell("ptap1", x0, y1, w=f"{x1 - x0}u", l="1u")
        self.pcell("ptap1", x0, y0 + 2.0, w="1u", l=f"{y1 - y0 - 3.0}u")
        self.pcell("ptap1", x1 - 1.0, y0 + 2.0, w="1u", l=f"{y1 - y0 - 3.0}u")
        for xs in (x0, x1 - 1.0):
            self.rect("m1", xs + 0.1, y0 + 0.5, xs + 0.9, y0 + 2.5)
            self.rect("m1", xs + 0.1, y1 - 1.5, xs + 0.9, y1 + 0.5)

    def vdd_well(self, x, y, width, trunk):
        """The n-well at vdd of a PMOS row at (x, y), width wide with 16 um
        fingers: an n-tap strip under and over it, each tied in Metal1 to
        the 1 um vdd trunk at x = trunk, and the well's thick-gate oxide."""
        for yt in (y - 2.4, y + 17.4):
            self.pcell("ntap1", x - 0.3, yt, w=f"{width + 0.6:.2f}u", l="1u")
            self.rect("m1", x + width, yt + 0.1, trunk + 1.0, yt + 0.9)
            self.via("m1", "m2", trunk, yt + 0.1, trunk + 1.0, yt + 0.9)
        self.rect("nwell", x - 1.2, y - 3.2, x + width + 1.2, y + 19.2)
        self.rect("tgo", x - 1.2, y - 3.2, x + width + 1.2, y + 19.2)

    # ---- devices --------------------------------------------------------------
    def pcell(self, name, x, y, rot=0, mirror=False, **params):
        """A kit PCell (library SG13_dev) placed with its origin at (x, y)."""
        cell = self.ly.create_cell(name, "SG13_dev", params)
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(rot, mirror, nm(x), nm(y))))
        return cell

    def mos(self, model, x, y, w, l, ng, d, s, g, bands):
        """A multi-finger MOS at (x, y) with its strips and gate bar; bands maps
        a net to its Metal3 buses [(y0, y1), ...] relative to y. Strips
        alternate s, d, s, ... from the left."""
        self.pcell(model, x, y, w=f"{w}u", l=f"{l}u", ng=str(ng))
        pitch, fw = l + 0.38, w / ng
        for k in range(ng + 1):                           # source/drain strips
            xs = x + pitch * k
            net = s if k % 2 == 0 else d
            self.rect("m1", xs, y, xs + 0.3, y + fw)
            self.cuts("via1", 0.19, 0.22, 0.05, xs, y + 0.2, xs + 0.3, y + fw - 0.2)
            self.rect("m2", xs, y, xs + 0.3, y + fw)
            for b0, b1 in bands[net]:
                self.via("m2", "m3", xs, y + b0, xs + 0.3, y + b1)
        x0, x1 = x + 0.34, x + 0.34 + pitch * (ng - 1) + l   # gate bar under the fingers
        self.rect("gatpoly", x0, y - 0.9, x1, y - 0.18)
        top_g = max(b1 for _, b1 in bands[g])
        for i in range(ng):
            xg = x + 0.34 + pitch * i + l / 2
            self.rect("cont", xg - 0.08, y - 0.70, xg + 0.08, y - 0.54)
            self.via("m1", "m2", xg - 0.25, y - 0.9, xg + 0.25, y - 0.34)
            self.rect("m2", xg - 0.25, y - 0.9, xg + 0.25, y + max(fw, top_g))   # full height
            for b0, b1 in bands[g]:
                self.via("m2", "m3", xg - 0.25, y + b0, xg + 0.25, y + b1)

    def bus(self, bands, y, x0, x1, net, trunk=None, tw=1.0):
        """The Metal3 buses of a net across a row at y, each with a Via2 to the
        net's Metal2 trunk (tw wide) at x = trunk."""
        for b0, b1 in bands[net]:
            self.rect("m3", x0, y + b0, x1, y + b1)
            if trunk is not None:
                self.via("m2", "m3", trunk, y + b0, trunk + tw, y + b1)

    # ---- output ---------------------------------------------------------------
    def write(self):
        box = self.top.bbox()
        if (box.left, box.bottom, box.right, box.top) != tuple(nm(v) for v in self.frame):
            raise ValueError(f"{self.name}: drawing {self.top.dbbox()} reaches past the "
                             f"boundary {self.frame}")
        path = os.path.normpath(os.path.join(GDS_DIR, self.name + ".gds"))
        os.makedirs(GDS_DIR, exist_ok=True)
        self.ly.write(path)
        size = self.top.dbbox()
        print(f"{self.name}.py: wrote {path}, {size.width():.2f} x {size.height():.2f} um")
        return path
