# =============================================================================
# core.py - layout of the core from the kit's PCells
# =============================================================================
from draw import EDGE, Drawing

d = Drawing("core")
rect, cuts, via, pcell, mos, bus, pin = d.rect, d.cuts, d.via, d.pcell, d.mos, d.bus, d.pin


# ---- floorplan --------------------------------------------------------------
AXIS = 32.41                     # vertical axis of the pair array and the loads
PX, PY = 11.0, 24.0              # pitch of the pair units
PATTERN = ["DDDDDD", "DABBAD", "DBAABD", "DDDDDD"]   # top row first, as the netlist
BAND = [(0.45 + 2.85 * k, 2.25 + 2.85 * k) for k in range(7)]
PAIR_BANDS = {"vdd": [BAND[0], BAND[6]], "x1p": [BAND[1]], "inp": [BAND[2]], "tail": [BAND[3]],
              "inn": [BAND[4]], "x1n": [BAND[5]]}          # mirror order: p and n see alike
UNIT = {"A": ("x1p", "inp"), "B": ("x1n", "inn"), "D": ("tail", "vdd")}   # drain, gate
XL, XR = -8.5, 73.32             # ends of the array's buses (over the trunks)
TRUNK = {"tail": -8.0, "inp": -6.0, "x1p": -4.0, "x1n": 67.82, "inn": 69.82, "vdd": 71.82}   # mirrored
RX0, RX1, RY0, RY1 = -15.0, 97.0, -55.0, 175.0     # the substrate-tie ring
FX0, FY0, FX1, FY1 = RX0 - EDGE, RY0 - EDGE, RX1 + EDGE, RY1 + 1.0 + EDGE   # boundary
PIN_DEPTH = 1.5                  # pin boxes, from the boundary inwards


def mirror(x):
    return 2 * AXIS - x


# ---- input pair: 4 x 6 units w=80u l=2u ng=4, ABBA over BAAB, dummy ring ----
for r, row in enumerate(PATTERN):
    y = (3 - r) * PY
    for c, kind in enumerate(row):
        drain, gate = UNIT[kind]
        mos("pmosHV", c * PX, y, 80, 2, 4, drain, "tail", gate, PAIR_BANDS)
    for net in (PAIR_BANDS if "A" in row else ("tail", "vdd")):
        bus(PAIR_BANDS, y, XL, XR, net, TRUNK[net])
for r in range(5):                                         # n-taps at tail, under and over each row
    y = r * PY - 2.4
    pcell("ntap1", -0.6, y, w="66u", l="1u")
    rect("m1", -8.0, y + 0.1, 0.0, y + 0.9)
    via("m1", "m2", TRUNK["tail"], y + 0.1, TRUNK["tail"] + 1.0, y + 0.9)
rect("nwell", -1.3, -3.2, 66.1, 95.4)                     # the pair's own well, at tail
rect("tgo", -1.3, -3.2, 66.1, 95.4)

# ---- tail M0 on the axis, in its own well at vdd ----------------------------
M0_BANDS = {"tail": [(1.0, 4.0)], "pbias": [(6.0, 9.0)], "vdd": [(11.0, 14.0)]}
X0, Y0, W0 = AXIS - (14 * 2.38 + 0.3) / 2, 101.0, 14 * 2.38 + 0.3
mos("pmosHV", X0, Y0, 224, 2, 14, "tail", "vdd", "pbias", M0_BANDS)
bus(M0_BANDS, Y0, XL, X0 + W0, "tail", TRUNK["tail"])
bus(M0_BANDS, Y0, FX0, X0 + W0, "pbias")                  # to the port
bus(M0_BANDS, Y0, X0, XR, "vdd", TRUNK["vdd"])
d.vdd_well(X0, Y0, W0, TRUNK["vdd"])

# ---- trunks (Metal2) at the array's sides -----------------------------------
YL = -26.0                       # the loads' row
YTIE = (-6.0, -29.0)             # substrate-tie strips over and under the loads, vss
XTIE = (-10.0, 74.0)             # their Metal2 joins
LOAD_BANDS = {"s3": [(0.4, 1.4)], "s4": [(2.1, 3.1)], "vcmfb": [(3.8, 4.8)], "x1p": [(5.5, 6.5)],
              "vss": [(7.2, 8.2)], "x1n": [(8.9, 9.9)], "nbias": [(10.6, 11.6)]}   # x1 mirrored about vss
rect("m2", TRUNK["tail"], -2.4, TRUNK["tail"] + 1.0, Y0 + 4.0)
rect("m2", TRUNK["vdd"], BAND[0][0], TRUNK["vdd"] + 1.0, Y0 + 18.4)
rect("m2", TRUNK["inp"], PY + BAND[2][0], TRUNK["inp"] + 1.0, 2 * PY + BAND[2][1])
rect("m2", TRUNK["inn"], PY + BAND[4][0], TRUNK["inn"] + 1.0, 2 * PY + BAND[4][1])
for net in ("x1p", "x1n"):
    rect("m2", TRUNK[net], YL + LOAD_BANDS[net][0][0], TRUNK[net] + 1.0, 2 * PY + BAND[5][1])

# ---- ports inp, inn on the left edge, x1p, x1n on the right ----------------
# Row y = PY's buses, carried on to the boundary; each pair lies mirrored
# about the row's tail bus.
for net in ("inp", "inn"):
    (b0, b1), = PAIR_BANDS[net]
    rect("m3", FX0, PY + b0, XL, PY + b1)
for net in ("x1p", "x1n"):
    (b0, b1), = PAIR_BANDS[net]
    rect("m3", XR, PY + b0, FX1, PY + b1)

# ---- loads: halves ABBA about the axis, dummy fingers at the row ends -------
# Each half keeps one orientation, so M3x and M4x see the same.
A, B, DUMMY = 8.68, 5.06, 2.68   # widths: w=17u l=8u ng=1; w=24u l=2u ng=2; w=12u l=2u ng=1
HALF = [("M4A", A), ("M3A", A), ("M4B", B), ("M3B", B), ("D", DUMMY)]   # axis outwards
LOAD = {"M3A": ("x1p", "vss", "nbias"), "M4A": ("x1n", "vss", "nbias"),
        "M3B": ("x1p", "s3", "vcmfb"), "M4B": ("x1n", "s4", "vcmfb"), "D": ("vss", "vss", "vss")}
SIZE = {A: (17, 8, 1), B: (24, 2, 2), DUMMY: (12, 2, 1)}
x = AXIS + 0.75
for name, width in HALF:
    drain, source, gate = LOAD[name]
    for xs in (x, 2 * AXIS - x - width):
        mos("nmosHV", xs, YL, *SIZE[width], drain, source, gate, LOAD_BANDS)
    x += width + 1.0
XLE, XRE = 2 * AXIS - x + 1.0, x - 1.0                     # the row's ends
rect("tgo", XLE - 1.0, YL - 1.4, XRE + 1.0, YL + 18.0)
for net in ("x1p", "x1n"):
    bus(LOAD_BANDS, YL, min(XLE, TRUNK[net]), max(XRE, TRUNK[net] + 1.0), net, TRUNK[net])
bus(LOAD_BANDS, YL, XTIE[0], XTIE[1] + 1.0, "vss")
GATE_END = mirror(TRUNK["x1p"] - 0.5)                     # both cross both x1 trunks alike
bus(LOAD_BANDS, YL, FX0, GATE_END, "nbias")
bus(LOAD_BANDS, YL, FX0, GATE_END, "vcmfb")
for yt in YTIE:
    pcell("ptap1", XTIE[0] - 0.5, yt, w="86u", l="1u")
for xs in XTIE:                                            # join them and the vss bus
    rect("m2", xs, YTIE[1], xs + 1.0, YTIE[0] + 1.0)
    via("m1", "m2", xs, YTIE[1], xs + 1.0, YTIE[1] + 1.0)
    via("m1", "m2", xs, YTIE[0], xs + 1.0, YTIE[0] + 1.0)
    via("m2", "m3", xs, YL + LOAD_BANDS["vss"][0][0], xs + 1.0, YL + LOAD_BANDS["vss"][0][1])

# ---- Rs: rppd w=4u l=35u, cross-quad about the axis, a dummy row over and under
# Rows from the top: dummies; RS3A, RS4A; RS4B, RS3B; dummies. RS3A and RS4A
# take s3 and s4 at their outer ends, RS3B and RS4B end on vss at theirs;
# rs3 and rs4 cross between the rows at the axis (Metal2 and Metal3).
XBL, XBR = AXIS - 1.19 - 35.0, AXIS + 1.19                 # left and right bars
XLO, XLI = XBL - 0.43, XBL + 35.13                         # their contact strips, 0.3 wide
XRI, XRO = XBR - 0.43, XBR + 35.13
ROWS = [-31.0, -36.5, -42.0, -47.5]                        # tops; each bar 4 um high
for top_y in ROWS:
    for xb in (XBL, XBR):
        pcell("rppd", xb, top_y, 3, w="4u", l="35u", b="0")
R1, R2 = ROWS[1] - 2.0, ROWS[2] - 2.0                      # centre lines of the used rows
for xs, net in ((XLO, "s3"), (XRO, "s4")):
    rect("m2", xs, R1 - 0.5, xs + 0.3, YL + LOAD_BANDS[net][0][1])
    via("m1", "m2", xs, R1 - 0.5, xs + 0.3, R1 + 0.5)
    via("m2", "m3", xs, YL + LOAD_BANDS[net][0][0], xs + 0.3, YL + LOAD_BANDS[net][0][1])
    bus(LOAD_BANDS, YL, min(xs, XLE), max(xs + 0.3, XRE), net)
# rs3 and rs4 take the same path mirrored: a Via1 on the upper bar's inner
# head, a Metal2 jog to a column between the heads, down it, and a Metal3
# jog onto the lower bar's inner head. The two Metal3 jogs pass at
# different heights, so the sides see the same metals and the same cuts.
C3, C4 = AXIS - 0.45, AXIS + 0.15                          # Metal2 columns, 0.3 wide
for head, column, low, jog in ((XLI, C3, XRI, (R2 + 0.3, R2 + 1.3)),    # rs3
                               (XRI, C4, XLI, (R2 - 1.3, R2 - 0.3))):   # rs4
    via("m1", "m2", head, R1 - 0.5, head + 0.3, R1 + 0.5)
    rect("m2", min(head, column), R1 - 0.5, max(head, column) + 0.3, R1 + 0.5)
    rect("m2", column, jog[0], column + 0.3, R1 + 0.5)
    via("m2", "m3", column, jog[0], column + 0.3, jog[1])
    rect("m3", min(low, column), jog[0], max(low, column) + 0.3, jog[1])
    via("m1", "m3", low, jog[0], low + 0.3, jog[1])
for xs in (XLO, XRO):                                      # RS4B, RS3B outer ends and the
    rect("m1", xs, RY0 + 0.5, xs + 0.3, ROWS[2] - 0.1)    # lower dummies' to the ring
for xs in (XLI, XRI):
    rect("m1", xs, RY0 + 0.5, xs + 0.3, ROWS[3] - 0.1)
for xs in (XLO, XLI, XRI, XRO):                            # upper dummies to the tie strip
    rect("m1", xs, ROWS[0] - 3.9, xs + 0.3, YTIE[1] + 0.9)

# ---- Rcm: four rhigh w=1u l=200u on the right, P2 N2 N1 P1 from the array ---
# A dummy bar each side, its ends on vss.
XRC = [80.0, 83.0, 86.0, 89.0]                             # P2, N2, N1, P1
XRD = [77.0, 92.0]                                         # dummies
YR0, YR1 = -33.0, 167.0
for xk in XRC + XRD:
    pcell("rhigh", xk, YR0, w="1u", l="200u", b="0")
for xk in XRD:
    rect("m1", xk + 0.1, RY0 + 0.5, xk + 0.9, YR0 - 0.2)
    rect("m1", xk + 0.1, YR1 + 0.2, xk + 0.9, RY1 + 0.5)
rect("m1", XRC[1] + 0.1, YR0 - 1.6, XRC[2] + 0.9, YR0 - 0.2)   # rcn: N2 and N1, bottom
for xk in (XRC[0], XRC[3]):                                # rcp: P2 and P1, bottom
    rect("m1", xk + 0.1, YR0 - 3.0, xk + 0.9, YR0 - 0.2)
    via("m1", "m2", xk - 0.1, YR0 - 3.0, xk + 1.1, YR0 - 2.0)
rect("m2", XRC[0] - 0.1, YR0 - 3.0, XRC[3] + 1.1, YR0 - 2.0)
VCMS_X = (70.0, 80.1)            # vcms: TopMetal1 from the plates to the port
OUTN_Y = (YR1 + 2.8, YR1 + 3.8)  # outn: Metal3 over the top
OUTP_Y = (YR1 + 4.5, YR1 + 5.5)  # outp: Metal2 over the top
VCMS_STACK = (78.4, YR1 + 0.7, VCMS_X[1], YR1 + 2.4)
for xk in XRC[:2]:                                         # vcms: P2 and N2, top
    rect("m1", xk + 0.1, YR1 + 0.2, xk + 0.9, YR1 + 0.8)
rect("m1", VCMS_STACK[0], VCMS_STACK[1], XRC[1] + 0.9, VCMS_STACK[3])
via("m1", "tm1", *VCMS_STACK)
rect("m1", XRC[2] + 0.1, YR1 + 0.2, XRC[2] + 0.9, OUTN_Y[1])   # outn: N1, top
via("m1", "m3", XRC[2] - 0.1, OUTN_Y[0], XRC[2] + 1.1, OUTN_Y[1])
rect("m1", XRC[3] + 0.1, YR1 + 0.2, XRC[3] + 0.9, OUTP_Y[1])   # outp: P1, top
via("m1", "m2", XRC[3] - 0.1, OUTP_Y[0], XRC[3] + 1.1, OUTP_Y[1])

# ---- Ccm: two cmim 18.3u x 18.3u above M0, top plates at vcms ---------------
CCM_SIDE = 18.3
XCN, XCP, YC = 37.0, 59.0, 140.0                           # XCCMN (outn), XCCMP (outp)
TAB_N, TAB_P, TAB_W, TAB_Y = 46.0, 62.0, 2.0, 158.5        # bottom-plate tabs, Metal5
pcell("cmim", XCN, YC, w=f"{CCM_SIDE}u", l=f"{CCM_SIDE}u")
pcell("cmim", XCP, YC, w=f"{CCM_SIDE}u", l=f"{CCM_SIDE}u")
rect("tm1", XCN + 17.5, YC + 8.0, XCP + 0.8, YC + 10.0)    # joins the top plates
rect("tm1", VCMS_X[0], YC + 17.5, VCMS_X[1], VCMS_STACK[3])   # to the vcms stack
rect("m3", TAB_N, OUTN_Y[0], XRC[2] + 1.1, OUTN_Y[1])
rect("m5", TAB_N, TAB_Y, TAB_N + TAB_W, OUTN_Y[1])         # outn tab
via("m3", "m5", TAB_N, OUTN_Y[0], TAB_N + TAB_W, OUTN_Y[1])
rect("m2", TAB_P, OUTP_Y[0], XRC[3] + 1.1, OUTP_Y[1])
rect("m5", TAB_P, TAB_Y, TAB_P + TAB_W, OUTP_Y[1])         # outp tab
via("m2", "m5", TAB_P, OUTP_Y[0], TAB_P + TAB_W, OUTP_Y[1])

# ---- substrate-tie ring, vss ------------------------------------------------
d.tie_ring(RX0, RY0, RX1, RY1)
rect("m1", RX0 + 0.5, YTIE[1] + 0.1, XTIE[0], YTIE[1] + 0.9)   # ring to the loads' tie strip

# ---- inner net names --------------------------------------------------------
d.text("m2", "tail", TRUNK["tail"] + 0.5, 0.0)
d.text("m2", "s3", XLO + 0.15, YL - 5.0)
d.text("m2", "s4", XRO + 0.15, YL - 5.0)

# ---- ports ------------------------------------------------------------------
# vdd leaves the top edge on a strap over the axis from M0's vdd bus, vss the
# bottom from the ring; the biases leave the left edge, outp, outn and vcms
# the top right corner.
d.boundary(FX0, FY0, FX1, FY1)
VDD_STRAP = (AXIS - 1.5, AXIS + 1.5)
(b0, b1), = M0_BANDS["vdd"]
via("m3", "m4", VDD_STRAP[0], Y0 + b0, VDD_STRAP[1], Y0 + b1)
rect("m4", VDD_STRAP[0], Y0 + b0, VDD_STRAP[1], FY1)
pin("m4", "vdd", VDD_STRAP[0], FY1 - PIN_DEPTH, VDD_STRAP[1], FY1)
pin("m1", "vss", RX0 + 1.0, FY0, RX0 + 5.0, RY0 + 0.5)
for net, bands, y in (("pbias", M0_BANDS, Y0), ("nbias", LOAD_BANDS, YL), ("vcmfb", LOAD_BANDS, YL),
                      ("inp", PAIR_BANDS, PY), ("inn", PAIR_BANDS, PY)):
    (b0, b1), = bands[net]
    pin("m3", net, FX0, y + b0, FX0 + PIN_DEPTH, y + b1)
for net in ("x1p", "x1n"):
    (b0, b1), = PAIR_BANDS[net]
    pin("m3", net, FX1 - PIN_DEPTH, PY + b0, FX1, PY + b1)
rect("m2", XRC[3] + 1.1, OUTP_Y[0], FX1, OUTP_Y[1])
pin("m2", "outp", FX1 - PIN_DEPTH, OUTP_Y[0], FX1, OUTP_Y[1])
rect("m3", XRC[2] + 1.1, OUTN_Y[0], FX1, OUTN_Y[1])
pin("m3", "outn", FX1 - PIN_DEPTH, OUTN_Y[0], FX1, OUTN_Y[1])
rect("tm1", VCMS_X[0], YR1 + 2.4, VCMS_X[1], FY1)
pin("tm1", "vcms", VCMS_X[0], FY1 - PIN_DEPTH, VCMS_X[1], FY1)

d.write()
