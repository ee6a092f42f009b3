# =============================================================================
# stage2.py - layout of the second stage from the kit's PCells
# =============================================================================
from draw import EDGE, Drawing

d = Drawing("stage2")
rect, cuts, via, pcell, bus, pin = d.rect, d.cuts, d.via, d.pcell, d.bus, d.pin


# ---- floorplan --------------------------------------------------------------
PITCH, COLUMNS, X0 = 6.26, 20, -62.0   # unit columns, symmetric about x = 0
L, NG = 2, 2                           # every unit: L=2u, two fingers
YN, FN = 82.9, 8.0                     # NMOS row: origin, finger width
YP, FP = 99.0, 16.0                    # PMOS row
RX0, RX1, RY0, RY1 = -85.0, 85.0, -4.0, 122.5    # substrate-tie ring
FX0, FY0, FX1, FY1 = RX0 - EDGE, RY0 - EDGE, RX1 + EDGE, RY1 + 1.0 + EDGE   # boundary
STRAP = 2.0                            # half width of the vdd and vss straps on the axis
PIN_DEPTH = 1.5                        # pin boxes, from the boundary inwards
TRUNK = {"outp": -65.0, "vss": -67.0, "vdd": -69.0}   # Metal2, 1 um wide, left ends (outn: -outp)

# Metal3 buses of each row, relative to its origin. The two x1 buses lie
# under the NMOS row, so no gate strip crosses a drain bus, and change
# places on the axis, so each side sees the same neighbours.
X1_UPPER, X1_LOWER = (-3.3, -2.3), (-4.9, -3.9)
NROW = {"outp": [(0.6, 2.2)], "vss": [(3.2, 4.8)], "outn": [(5.8, 7.4)]}
PBANDS = {"outp": [(1.5, 3.5)], "vdd": [(7.0, 9.0)], "outn": [(12.5, 14.5)],
          "pbias": [(17.6, 18.6)]}


def unit(model, x, y, w, drain, source, gate, bands, gate_below, reach=None):
    """One two-finger unit at (x, y): Metal1 and Metal2 on each source and
    drain strip, a poly bar with a contact per finger on the gate side, and
    gate strips in Metal2 that run away from the fingers to the gate bus, or
    on to reach (relative to y) where two gate buses must see alike."""
    pcell(model, x, y, w=f"{w}u", l=f"{L}u", ng=str(NG))
    pitch, fw = L + 0.38, w / NG
    for k in range(NG + 1):
        xs = x + pitch * k
        net = source if k % 2 == 0 else drain
        rect("m1", xs, y, xs + 0.3, y + fw)
        cuts("via1", 0.19, 0.22, 0.05, xs, y + 0.2, xs + 0.3, y + fw - 0.2)
        rect("m2", xs, y, xs + 0.3, y + fw)
        for b0, b1 in bands[net]:
            via("m2", "m3", xs, y + b0, xs + 0.3, y + b1)
    yb = y - 0.9 if gate_below else y + fw + 0.18           # poly bar
    rect("gatpoly", x + 0.34, yb, x + 0.34 + pitch * (NG - 1) + L, yb + 0.72)
    for i in range(NG):
        xg = x + 0.34 + pitch * i + L / 2
        pad = (yb, yb + 0.56) if gate_below else (yb + 0.16, yb + 0.72)
        rect("cont", xg - 0.08, pad[0] + 0.2, xg + 0.08, pad[0] + 0.36)
        via("m1", "m2", xg - 0.25, pad[0], xg + 0.25, pad[1])
        for b0, b1 in bands[gate]:
            far = (b0, b1) if reach is None else (reach, reach)
            rect("m2", xg - 0.25, min(y + b0, y + far[0], pad[0]), xg + 0.25,
                 max(y + b1, y + far[1], pad[1]))
            via("m2", "m3", xg - 0.25, y + b0, xg + 0.25, y + b1)


def mirrored(x0, x1):
    return -x1, -x0


def at(side, x0, x1):
    """x0..x1 as drawn on the left (side -1), or its mirror image (side 1)."""
    return (x0, x1) if side < 0 else mirrored(x0, x1)


def box(layer, side, x0, y0, x1, y1):
    a, b = at(side, x0, x1)
    rect(layer, a, y0, b, y1)


def stack(lo, hi, side, x0, y0, x1, y1):
    a, b = at(side, x0, x1)
    via(lo, hi, a, y0, b, y1)


def nbands(column):
    upper, lower = ("x1n", "x1p") if column < COLUMNS // 2 else ("x1p", "x1n")
    return {**NROW, upper: [X1_UPPER], lower: [X1_LOWER]}


# ---- NMOS row: M5/M6, ABAB --------------------------------------------------
for c in range(COLUMNS):
    x = X0 + c * PITCH
    out, x1 = ("outp", "x1p") if c % 2 == 0 else ("outn", "x1n")
    unit("nmosHV", x, YN, 16, out, "vss", x1, nbands(c), True, X1_LOWER[0])
OUT_SPAN = (TRUNK["outp"], X0 + (COLUMNS - 2) * PITCH + 3.0)      # outp buses
bus(NROW, YN, *OUT_SPAN, "outp", TRUNK["outp"])
bus(NROW, YN, *mirrored(*OUT_SPAN), "outn", -TRUNK["outp"] - 1.0)
bus(NROW, YN, TRUNK["vss"], -TRUNK["vss"], "vss")
rect("tgo", X0 - 0.6, YN - 1.4, -X0 + 0.6, YN + FN + 0.6)

# ---- x1 buses: x1p lower on the left, upper on the right; x1n mirrored ------
# Both leave the left edge, x1p under x1n, in the order of the core's pins.
YU0, YU1, YL0, YL1 = YN + X1_UPPER[0], YN + X1_UPPER[1], YN + X1_LOWER[0], YN + X1_LOWER[1]
X1_END = -X0                                               # the rows' right end, past the last gate strip
rect("m3", FX0, YU0, -0.7, YU1)                            # x1n, from its port
rect("m3", 0.7, YL0, X1_END, YL1)
rect("m3", -0.25, YU0, X1_END, YU1)                        # x1p, from its port
rect("m3", FX0, YL0, 0.25, YL1)
via("m3", "m4", -1.3, YU0, -0.7, YU1)                      # x1n over Metal4
rect("m4", -1.3, YU0, 1.3, YU1)
rect("m4", 0.7, YL0, 1.3, YU1)
via("m3", "m4", 0.7, YL0, 1.3, YL1)
via("m2", "m3", -0.25, YL0, 0.25, YL1)                     # x1p under Metal2
rect("m2", -0.25, YL0, 0.25, YU1)
via("m2", "m3", -0.25, YU0, 0.25, YU1)

# ---- PMOS row: M7/M8, ABAB, in its own n-well at vdd ------------------------
for c in range(COLUMNS):
    x = X0 + c * PITCH
    unit("pmosHV", x, YP, 32, "outp" if c % 2 == 0 else "outn", "vdd", "pbias", PBANDS, False)
bus(PBANDS, YP, *OUT_SPAN, "outp", TRUNK["outp"])
bus(PBANDS, YP, *mirrored(*OUT_SPAN), "outn", -TRUNK["outp"] - 1.0)
bus(PBANDS, YP, TRUNK["vdd"], -TRUNK["vdd"], "vdd")
bus(PBANDS, YP, FX0, RX1, "pbias")
YT = (YP - 2.4, YP + FP + 4.0)                                    # n-tap strips, vdd
for yt in YT:
    pcell("ntap1", X0 - 0.3, yt, w=f"{-2 * X0 + 0.6:.2f}u", l="1u")
    for side in (-1, 1):
        box("m1", side, TRUNK["vdd"], yt + 0.1, X0, yt + 0.9)
        stack("m1", "m2", side, TRUNK["vdd"], yt, TRUNK["vdd"] + 1.0, yt + 1.0)
rect("nwell", X0 - 1.2, YT[0] - 0.8, -X0 + 1.2, YT[1] + 1.8)
rect("tgo", X0 - 1.2, YT[0] - 0.8, -X0 + 1.2, YT[1] + 1.8)

# ---- substrate-tie strips over and under the NMOS row, vss ------------------
YS = (YN - 6.9, YN + FN + 2.1)
for ys in YS:
    pcell("ptap1", -67.5, ys, w="135u", l="1u")
    for side in (-1, 1):
        stack("m1", "m2", side, TRUNK["vss"], ys, TRUNK["vss"] + 1.0, ys + 1.0)
        box("m1", side, RX0 + 0.5, ys + 0.1, -67.3, ys + 0.9)      # to the ring

# ---- trunks (Metal2) at the row ends ----------------------------------------
YC = 73.8                                  # Cc's plate tab under the out trunks
for side, out in ((-1, "outp"), (1, "outn")):
    xs, xd, xo = TRUNK["vss"], TRUNK["vdd"], TRUNK["outp"]
    box("m2", side, xs, YS[0], xs + 1.0, YS[1] + 1.0)
    stack("m2", "m3", side, xs, YN + NROW["vss"][0][0], xs + 1.0, YN + NROW["vss"][0][1])
    box("m2", side, xd, YT[0], xd + 1.0, YT[1] + 1.0)
    stack("m2", "m3", side, xd, YP + PBANDS["vdd"][0][0], xd + 1.0, YP + PBANDS["vdd"][0][1])
    box("m2", side, xo, YC, xo + 1.0, YP + PBANDS[out][0][1])
    stack("m2", "m5", side, xo, YC, xo + 1.0, YC + 1.8)
    box("m5", side, xo, YC - 0.8, xo + 1.0, YC + 1.8)       # onto the bottom plate

# ---- Cc: two cmim 73u x 73u side by side, bottom plates at the outputs ------
CC, CC_GAP = 73.0, 7.6                                     # side of each Cc, its inner edge from the axis
pcell("cmim", -CC_GAP - CC, 0.0, w=f"{CC:.0f}u", l=f"{CC:.0f}u")   # XCCP: outp left
pcell("cmim", CC_GAP, 0.0, w=f"{CC:.0f}u", l=f"{CC:.0f}u")         # XCCN: outn right

# ---- Rz: two rppd segments a side between the caps, mirrored ----------------
# outer bar from x1, inner bar to nz, joined at the bottom; drawn for the
# outp side and mirrored for the outn side
YR = 64.0
RZ_OUT, RZ_IN = -6.75, -4.25                               # left edges of the two bars
for side in (-1, 1):
    for xb in (RZ_OUT, RZ_IN):
        pcell("rppd", at(side, xb, xb + 1.0)[0], YR, w="1u", l="3.5u", b="0")
    box("m1", side, RZ_OUT + 0.02, YR - 1.0, RZ_IN + 0.98, YR - 0.1)
    box("m1", side, RZ_OUT + 0.02, YR + 3.5, RZ_OUT + 0.98, YR + 6.5)   # x1 strap, up between two columns' gate strips
    stack("m1", "m2", side, RZ_OUT, YR + 5.5, RZ_OUT + 1.0, YR + 6.5)
    box("m2", side, RZ_OUT + 0.25, YR + 5.5, RZ_OUT + 0.75, YL1)   # onto the lower bus: x1p left, x1n right
    stack("m2", "m3", side, RZ_OUT, YL0, RZ_OUT + 1.0, YL1)
    box("m1", side, RZ_IN + 0.02, YR + 3.5, RZ_IN + 0.98, YR + 4.6)     # nz stack and TopMetal1 strap
    stack("m1", "tm1", side, RZ_IN - 0.5, YR + 4.5, RZ_IN + 1.5, YR + 6.5)
    box("tm1", side, RZ_OUT - 1.25, YR + 4.5, RZ_IN + 1.5, YR + 6.5)

# ---- substrate-tie ring, vss ------------------------------------------------
d.tie_ring(RX0, RY0, RX1, RY1)

# ---- ports ------------------------------------------------------------------
# x1p, x1n and pbias leave the left edge, outp and outn the right one (their
# NMOS-row buses carried on), vdd the top and vss the bottom, each on a strap
# of 4 um on the axis for the stage's 0.4 to 0.6 mA.
d.boundary(FX0, FY0, FX1, FY1)
rect("m3", OUT_SPAN[1], YN + NROW["outp"][0][0], FX1, YN + NROW["outp"][0][1])
rect("m3", -TRUNK["outp"], YN + NROW["outn"][0][0], FX1, YN + NROW["outn"][0][1])
via("m3", "m4", -STRAP, YP + PBANDS["vdd"][0][0], STRAP, YP + PBANDS["vdd"][0][1])
rect("m4", -STRAP, YP + PBANDS["vdd"][0][0], STRAP, FY1)
via("m3", "m5", -STRAP, YN + NROW["vss"][0][0], STRAP, YN + NROW["vss"][0][1])
rect("m5", -STRAP, FY0, STRAP, YN + NROW["vss"][0][1])
pin("m3", "x1p", FX0, YL0, FX0 + PIN_DEPTH, YL1)
pin("m3", "x1n", FX0, YU0, FX0 + PIN_DEPTH, YU1)
pin("m3", "pbias", FX0, YP + PBANDS["pbias"][0][0], FX0 + PIN_DEPTH, YP + PBANDS["pbias"][0][1])
pin("m3", "outp", FX1 - PIN_DEPTH, YN + NROW["outp"][0][0], FX1, YN + NROW["outp"][0][1])
pin("m3", "outn", FX1 - PIN_DEPTH, YN + NROW["outn"][0][0], FX1, YN + NROW["outn"][0][1])
pin("m4", "vdd", -STRAP, FY1 - PIN_DEPTH, STRAP, FY1)
pin("m5", "vss", -STRAP, FY0, STRAP, FY0 + PIN_DEPTH)

d.write()
