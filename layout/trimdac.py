# =============================================================================
# trimdac.py - layout of the trim DAC from the kit's PCells
# =============================================================================
from draw import Drawing

d = Drawing("trimdac")
rect, cuts, via, pcell, mos, pin, text = d.rect, d.cuts, d.via, d.pcell, d.mos, d.pin, d.text


# ---- floorplan --------------------------------------------------------------
# n-tap columns in three widened gaps a side keep every unit within 20 um
# of a well tie (LU.a); they sit in point-symmetric pairs like the units.
TAP_AFTER = (5, 19, 33)          # a column of taps after these |c|
EXTRA     = 2.0                  # width a tap column adds to its gap
DX = 6 * EXTRA                   # what the columns add to the array's width
RX0, RY0, RX1, RY1 = 0.0, 0.0, 328.0 + DX, 286.0  # substrate-tie ring
TOP = RY1 + 1.0                                  # the tie ring's upper edge
EDGE = 0.5                                       # boundary outside the tie ring
FX0, FY0, FX1, FY1 = RX0 - EDGE, RY0 - EDGE, RX1 + EDGE, TOP + EDGE
VSS_STRAP = (RY0, RY0 + 6.0)                     # Metal5 straps across the cell
VDD_STRAP = (RY1 - 6.0, TOP)

# unit array: 3 rows of 87 columns, a dummy row under and over them
PITCH   = 1.4                    # column pitch
COLUMNS = 43                     # columns -43..43; the end ones are dummies
AXIS    = 98.2 + DX / 2          # x of column 0, the array's centre
HU      = 45.68                  # a unit's active length (l=45u)
HD      = 10.68                  # a dummy row's active length (l=10u)
GAP     = 3.0                    # between active ends, an n-tap strip in the middle
Y_DUMMY_LOW = 90.0
ROW_BASE = {-1: Y_DUMMY_LOW + HD + GAP}
ROW_BASE[0] = ROW_BASE[-1] + HU + GAP
ROW_BASE[1] = ROW_BASE[0] + HU + GAP
Y_DUMMY_HIGH = ROW_BASE[1] + HU + GAP
YG      = 22.5                   # gate pad, relative to the row
ARRAY_X0 = AXIS - COLUMNS * PITCH - DX / 2 - 0.2
ARRAY_X1 = AXIS + COLUMNS * PITCH + DX / 2 + 0.2

# Metal2 trunks, 1 um wide, left edges
S_TRUNK = {k: 24.0 + 1.6 * k for k in range(7)}
TRUNK = {net: x + DX for net, x in (("vg", 162.0), ("vr", 164.0), ("vdd_array", 166.0),
         ("da", 312.0), ("db", 314.0), ("na", 316.0), ("nb", 318.0), ("rt", 320.0), ("vdd", 324.0))}

# gate-line filter
X_RF, Y_RF = (168.0 + DX, 170.0 + DX), 110.0

# NMOS mirror stack, replica quad and tail
XN, YN = 178.0 + DX, 90.0
XQ, YQ = 177.0 + DX, 196.0
XQ_B = XQ + 68.0
YQ_UP = YQ + 30.0                # upper quad row, an n-tap strip between the rows
XT, YT = 180.0 + DX, 259.5

# switch slices, one a bit, and the t lines to the bottom edge
YSW, SLICE = 22.0, 8.0
X_IN, X_IP, X_SP, X_SN = 4.0, 10.0, 14.0, 18.0
X1_BUS = {"x1p": 15.6, "x1n": 19.6}               # Metal3, 0.6 wide
T_LINE = {k: 6.6 - 0.85 * k for k in range(7)}    # Metal4, 0.4 wide
X_SW_TAP = 7.9                                    # n-tap strip of the switch well
X1_PIN = {"x1p": RX1 / 2 - 1.75, "x1n": RX1 / 2 + 0.75}   # Metal4 pins, 1 um wide
Y_X1_TRACK = {"x1n": 262.8, "x1p": 263.9}


def xc(c):
    shift = EXTRA * sum(1 for t in TAP_AFTER if t < abs(c))
    return AXIS + c * PITCH + (shift if c > 0 else -shift)


# ---- unit array: groups by position ----------------------------------------
def group(c):
    """Bit of the unit at column c of the outer rows (|c| <= 31); the rows
    are point images of each other, every set symmetric about column 0."""
    m, t = c + 32, 0
    while m % 2 == 0:
        m, t = m // 2, t + 1
    return 6 - t


def role(row, c):
    """What sits at (row, column): 'dummy', 'diode' or a bit number."""
    if abs(c) == COLUMNS:
        return "dummy"
    if row == 0:
        return 0 if c == 0 else "diode"
    return "diode" if abs(c) > 31 else group(c if row == 1 else -c)


def band(i, upper):
    """Metal3 band i of a row's upper (drain at the top) or lower set."""
    return (43.4 - 1.2 * i, 44.0 - 1.2 * i) if upper else (1.68 + 1.2 * i, 2.28 + 1.2 * i)


ROW_BANDS = {
    1:  {"up": {**{f"s{k}": band(k - 1, True) for k in range(1, 7)}, "vr": band(6, True)},
         "low": {}, "vg": (20.2, 20.8)},
    -1: {"low": {**{f"s{k}": band(k - 1, False) for k in range(1, 7)}, "vr": band(6, False)},
         "up": {}, "vg": (24.88, 25.48)},
    0:  {"up": {"s0": band(0, True), "vr": band(1, True)}, "low": {"vr": band(0, False)},
         "vg": (20.2, 20.8)},
}


def unit(row, c):
    """One unit, diode finger or dummy: the w=0.4u l=45u PCell turned so
    that its width runs along the row, its ends wired to bands or n-taps."""
    x, y = xc(c), ROW_BASE[row]
    pcell("pmosHV", x + 0.2, y, 1, w="0.4u", l="45u", ng="1")
    kind = role(row, c)
    drain_up = row == 1 or (row == 0 and c <= 0)
    bands = ROW_BANDS[row]
    if kind == "dummy":
        top, bottom, gate = "vdd", "vdd", "vdd"
    else:
        net = "vr" if kind == "diode" else f"s{kind}"
        top, bottom = (net, "vdd") if drain_up else ("vdd", net)
        gate = "vr" if kind == "diode" else "vg"

    for end, net in (("top", top), ("bottom", bottom)):
        if net == "vdd":                                  # stub to the n-tap strip
            if end == "top":
                rect("m1", x - 0.2, y + HU - 0.23, x + 0.2, y + HU + 1.5)
            else:
                rect("m1", x - 0.2, y - 1.5, x + 0.2, y + 0.23)
            continue
        if end == "top":
            b0, b1 = bands["up"][net]
            rect("m1", x - 0.2, y + HU - 0.23, x + 0.2, y + HU + 0.45)
            cuts("via1", 0.19, 0.22, 0.05, x - 0.15, y + HU + 0.16, x + 0.15, y + HU + 0.45)
            rect("m2", x - 0.15, y + b0, x + 0.15, y + HU + 0.45)
        else:
            b0, b1 = bands["low"][net]
            rect("m1", x - 0.2, y - 0.45, x + 0.2, y + 0.23)
            cuts("via1", 0.19, 0.22, 0.05, x - 0.15, y - 0.45, x + 0.15, y - 0.16)
            rect("m2", x - 0.15, y - 0.45, x + 0.15, y + b1)
        via("m2", "m3", x - 0.15, y + b0, x + 0.15, y + b1)

    # gate pad beside the channel
    rect("gatpoly", x + 0.30, y + YG, x + 0.74, y + YG + 0.64)
    rect("cont", x + 0.44, y + YG + 0.24, x + 0.60, y + YG + 0.40)
    rect("m1", x + 0.42, y + YG, x + 0.72, y + YG + 0.64)
    if gate == "vdd":
        rect("m1", x + 0.42, y - 1.5, x + 0.72, y + YG + 0.64)
        return
    cuts("via1", 0.19, 0.22, 0.05, x + 0.42, y + YG + 0.17, x + 0.72, y + YG + 0.47)
    if gate == "vg":
        b0, b1 = bands["vg"]
    else:
        b0, b1 = bands["up" if drain_up else "low"]["vr"]
    rect("m2", x + 0.42, y + min(b0, YG), x + 0.72, y + max(b1, YG + 0.64))
    via("m2", "m3", x + 0.42, y + b0, x + 0.72, y + b1)


# ---- unit array -------------------------------------------------------------
for row in (-1, 0, 1):
    for c in range(-COLUMNS, COLUMNS + 1):
        unit(row, c)

for row in (-1, 0, 1):                                   # bands to the trunks
    y = ROW_BASE[row]
    for side in ("up", "low"):
        for net, (b0, b1) in ROW_BANDS[row][side].items():
            if net.startswith("s"):
                k = int(net[1])
                rect("m3", S_TRUNK[k], y + b0, ARRAY_X1, y + b1)
                via("m2", "m3", S_TRUNK[k], y + b0, S_TRUNK[k] + 1.0, y + b1)
            else:
                rect("m3", ARRAY_X0, y + b0, TRUNK[net] + 1.0, y + b1)
                via("m2", "m3", TRUNK[net], y + b0, TRUNK[net] + 1.0, y + b1)
    b0, b1 = ROW_BANDS[row]["vg"]
    rect("m3", ARRAY_X0, y + b0, TRUNK["vg"] + 1.0, y + b1)
    via("m2", "m3", TRUNK["vg"], y + b0, TRUNK["vg"] + 1.0, y + b1)

# dummy rows: one wide device each, every terminal at vdd
W_DUMMY = ARRAY_X1 - ARRAY_X0
for y in (Y_DUMMY_LOW, Y_DUMMY_HIGH):
    pcell("pmosHV", ARRAY_X1, y, 1, w=f"{W_DUMMY:.2f}u", l="10u", ng="1")
    rect("m1", ARRAY_X0, y - 1.5, ARRAY_X1, y + 0.23)
    rect("m1", ARRAY_X0, y + HD - 0.23, ARRAY_X1, y + HD + 1.5)
    rect("gatpoly", ARRAY_X1 + 0.1, y + 4.9, ARRAY_X1 + 0.7, y + 5.5)
    rect("cont", ARRAY_X1 + 0.37, y + 5.12, ARRAY_X1 + 0.53, y + 5.28)
    rect("m1", ARRAY_X1 + 0.3, y - 1.5, ARRAY_X1 + 0.7, y + 5.5)

# n-tap strips under, between and over the rows, tied to the vdd trunk
TAPS = [Y_DUMMY_LOW - 2.0, ROW_BASE[-1] - 2.0, ROW_BASE[0] - 2.0, ROW_BASE[1] - 2.0,
        Y_DUMMY_HIGH - 2.0, Y_DUMMY_HIGH + HD + 1.0]
for yt in TAPS:
    pcell("ntap1", ARRAY_X0 - 1.3, yt, w=f"{ARRAY_X1 - ARRAY_X0 + 2.6:.2f}u", l="1u")
    rect("m1", ARRAY_X1, yt + 0.1, TRUNK["vdd_array"] + 1.0, yt + 0.9)
    via("m1", "m2", TRUNK["vdd_array"], yt + 0.1, TRUNK["vdd_array"] + 1.0, yt + 0.9)
for row in (-1, 0, 1):                                   # tap columns, pSD of each run
    y = ROW_BASE[row]
    edges = [-COLUMNS] + [e for t in TAP_AFTER for e in (-t - 1, -t, t, t + 1)] + [COLUMNS]
    edges.sort()
    for first, last in zip(edges[::2], edges[1::2]):
        rect("psd", xc(first) - 0.6, y - 0.18, xc(last) + 0.6, y + HU + 0.18)
    for t in TAP_AFTER:
        for side in (-1, 1):
            x = xc(side * t) + 1.23 if side > 0 else xc(-t - 1) + 1.23
            pcell("ntap1", x, y - 1.0, w="1u", l=f"{HU + 2.0:.2f}u")
            rect("m1", x + 0.08, y - 1.5, x + 0.92, y + HU + 1.5)
ARRAY_WELL = (ARRAY_X0 - 2.0, TAPS[0] - 0.8, ARRAY_X1 + 2.0, TAPS[-1] + 1.8)
rect("nwell", *ARRAY_WELL)
rect("tgo", *ARRAY_WELL)

# array trunks
for k, x in S_TRUNK.items():
    rect("m2", x, YSW + SLICE * k, x + 1.0, ROW_BASE[1] + 44.0)
    text("m2", f"s{k}", x + 0.5, ROW_BASE[-1] + 20.0)
rect("m2", TRUNK["vg"], ROW_BASE[-1], TRUNK["vg"] + 1.0, ROW_BASE[1] + 21.0)
rect("m2", TRUNK["vr"], Y_RF - 1.0, TRUNK["vr"] + 1.0, ROW_BASE[1] + 37.0)
rect("m2", TRUNK["vdd_array"], TAPS[0], TRUNK["vdd_array"] + 1.0, TOP - 0.5)
via("m2", "m5", TRUNK["vdd_array"], VDD_STRAP[0] + 0.5, TRUNK["vdd_array"] + 1.0, TOP - 0.5)
text("m2", "vg", TRUNK["vg"] + 0.5, ROW_BASE[0] + 10.0)
text("m2", "vr", TRUNK["vr"] + 0.5, ROW_BASE[0] + 10.0)

# ---- gate-line filter: vr -> rf1 -> vg, two rhigh bars ----------------------
for x in X_RF:
    pcell("rhigh", x, Y_RF, w="0.5u", l="60u", b="0")
rect("m1", X_RF[0] + 0.02, Y_RF + 60.15, X_RF[1] + 0.48, Y_RF + 60.41)        # rf1
rect("m1", TRUNK["vr"], Y_RF - 0.41, X_RF[0] + 0.48, Y_RF - 0.15)             # vr
via("m1", "m2", TRUNK["vr"], Y_RF - 0.9, TRUNK["vr"] + 1.0, Y_RF - 0.15)
rect("m1", TRUNK["vr"], Y_RF - 0.9, TRUNK["vr"] + 1.0, Y_RF - 0.15)
rect("m1", X_RF[1] + 0.02, Y_RF - 2.6, X_RF[1] + 0.48, Y_RF - 0.15)           # vg
via("m1", "m3", X_RF[1] - 0.1, Y_RF - 2.6, X_RF[1] + 0.6, Y_RF - 1.9)
rect("m3", TRUNK["vg"], Y_RF - 2.6, X_RF[1] + 0.6, Y_RF - 1.9)
via("m2", "m3", TRUNK["vg"], Y_RF - 2.6, TRUNK["vg"] + 1.0, Y_RF - 1.9)
rect("m2", TRUNK["vg"], Y_RF - 2.6, TRUNK["vg"] + 1.0, ROW_BASE[-1])

# ---- NMOS mirror: NA NB NB NA, then ND NS NS ND, stacked ---------------------
STACK = [("XNA1", "da", "da", 9.6), ("XNB1", "db", "da", 9.6), ("XNB2", "db", "da", 9.6),
         ("XNA2", "da", "da", 9.6), ("XND1", "db", "db", 7.5), ("XNS1", "vr", "db", 7.5),
         ("XNS2", "vr", "db", 7.5), ("XND2", "db", "db", 7.5)]
DRAIN_BAND, GATE_BAND = (1.0, 1.8), (3.0, 3.8)
y = YN
ties = []
for name, drain, gate, w in STACK:
    ties.append(y - 2.5)
    bands = {drain: [DRAIN_BAND], "vss": [], gate: [GATE_BAND]}
    if drain == gate:
        bands = {drain: [DRAIN_BAND, GATE_BAND], "vss": []}
    mos("nmosHV", XN, y, w, 80, 1, drain, "vss", gate, bands)
    for net, (b0, b1) in ((drain, DRAIN_BAND), (gate, GATE_BAND)):
        if net == "vr":
            rect("m3", TRUNK["vr"], y + b0, XN + 80.68, y + b1)
            via("m2", "m3", TRUNK["vr"], y + b0, TRUNK["vr"] + 1.0, y + b1)
        else:
            x0 = XN + 40.0 if net == gate and net != drain else XN + 40.0
            rect("m3", x0, y + b0, TRUNK[net] + 1.0, y + b1)
            via("m2", "m3", TRUNK[net], y + b0, TRUNK[net] + 1.0, y + b1)
    y += w + 4.0
ties.append(y - 2.5)
for yt in ties:                                          # substrate ties, vss
    pcell("ptap1", XN - 1.3, yt, w="82.3u", l="1u")
    rect("m1", XN + 80.5, yt + 0.03, RX1 - 0.5, yt + 0.97)
    via("m1", "m2", XN - 1.3, yt + 0.1, XN - 0.4, yt + 0.9)
rect("m2", XN - 1.3, ties[0], XN + 0.3, ties[-1] + 1.0)  # sources
rect("tgo", XN - 1.9, ties[0] - 0.4, XN + 81.6, ties[-1] + 1.4)
Y_STACK_TOP = ties[-1] + 1.0

# ---- replica cross-quad: RA1 RB1 over RB2 RA2, in a well at rt --------------
QBANDS = {"rt": (0.5, 1.3), "da": (3.0, 3.8), "db": (5.0, 5.8), "na": (8.0, 8.8), "nb": (10.0, 10.8)}
QUAD = [(XQ, YQ, "db", "nb"), (XQ_B, YQ, "da", "na"),                   # XRB2, XRA2
        (XQ, YQ_UP, "da", "na"), (XQ_B, YQ_UP, "db", "nb")]              # XRA1, XRB1
for x, y, drain, gate in QUAD:
    mos("pmosHV", x, y, 92, 16, 4, drain, "rt", gate,
        {"rt": [QBANDS["rt"]], drain: [QBANDS[drain]], gate: [QBANDS[gate]]})
for y in (YQ, YQ_UP):
    for net, (b0, b1) in QBANDS.items():
        end = TRUNK[net] + 1.0
        if y == YQ_UP and net in ("na", "nb"):
            end = RX1                                    # on to the pins
        rect("m3", XQ, y + b0, end, y + b1)
        via("m2", "m3", TRUNK[net], y + b0, TRUNK[net] + 1.0, y + b1)
for yt in (YQ - 4.0, YQ + 25.0, YQ_UP + 24.0):          # n-taps at rt
    pcell("ntap1", XQ - 0.3, yt, w="134.4u", l="1u")
    rect("m1", XQ + 133.0, yt + 0.03, TRUNK["rt"] + 1.0, yt + 0.97)
    via("m1", "m2", TRUNK["rt"], yt + 0.1, TRUNK["rt"] + 1.0, yt + 0.9)
QUAD_WELL = (XQ - 1.2, YQ - 4.8, XQ + 135.3, YQ_UP + 25.8)
rect("nwell", *QUAD_WELL)
rect("tgo", *QUAD_WELL)

# ---- replica tail: three stacks of three, vdd -> tt1 -> tt2 -> rt ----------
TBANDS = {"vdd": (1.0, 1.8), "rt": (3.0, 3.8), "pbias": (12.0, 12.8)}
for b in range(3):
    nodes = ["vdd", f"tt{b}a", f"tt{b}b", "rt"]
    for k in range(3):
        x = XT + 4.0 * (3 * b + k)
        source, drain = nodes[k], nodes[k + 1]
        bands = {"pbias": [TBANDS["pbias"]], source: [], drain: []}
        for net in (source, drain):
            if net in TBANDS:
                bands[net] = [TBANDS[net]]
        mos("pmosHV", x, YT, 16, 2, 1, drain, source, "pbias", bands)
        if k < 2:
            rect("m2", x + 2.38, YT + 5.0, x + 4.3, YT + 11.0)   # to the next in the stack
W_TAIL = 4.0 * 8 + 2.68
for net in ("vdd", "rt"):
    b0, b1 = TBANDS[net]
    rect("m3", XT, YT + b0, TRUNK[net] + 1.0, YT + b1)
    via("m2", "m3", TRUNK[net], YT + b0, TRUNK[net] + 1.0, YT + b1)
b0, b1 = TBANDS["pbias"]
rect("m3", XT, YT + b0, RX1, YT + b1)
d.vdd_well(XT, YT, W_TAIL, TRUNK["vdd"])

# ---- right trunks -----------------------------------------------------------
rect("m2", TRUNK["da"], YN + 1.0, TRUNK["da"] + 1.0, YQ_UP + 3.8)
rect("m2", TRUNK["db"], YN + 13.6, TRUNK["db"] + 1.0, YQ_UP + 5.8)
rect("m2", TRUNK["rt"], YQ - 4.0, TRUNK["rt"] + 1.0, YT + 3.8)
for net in ("na", "nb"):
    b0, b1 = QBANDS[net]
    rect("m2", TRUNK[net], YQ + b0, TRUNK[net] + 1.0, YQ_UP + b1)
rect("m2", TRUNK["vdd"], YT - 2.4, TRUNK["vdd"] + 1.0, TOP - 0.5)
via("m2", "m5", TRUNK["vdd"], VDD_STRAP[0] + 0.5, TRUNK["vdd"] + 1.0, TOP - 0.5)
for net in ("da", "db", "rt"):
    text("m2", net, TRUNK[net] + 0.5, YQ + 20.0)


# ---- steering pairs and bit inverters, one slice a bit ----------------------
def gate_tab(x, y, l, below=True):
    """Poly tab, contact and Metal1 pad of a one-finger device at x."""
    xg = x + 0.34 + l / 2
    if below:
        rect("gatpoly", x + 0.34, y - 0.9, x + 0.34 + l, y - 0.18)
        rect("cont", xg - 0.08, y - 0.70, xg + 0.08, y - 0.54)
        rect("m1", xg - 0.25, y - 0.9, xg + 0.25, y - 0.34)
    else:
        rect("gatpoly", x + 0.34, y + 1.18, x + 0.34 + l, y + 1.9)
        rect("cont", xg - 0.08, y + 1.54, xg + 0.08, y + 1.70)
        rect("m1", xg - 0.25, y + 1.34, xg + 0.25, y + 1.9)
    return xg


for k in range(7):
    y = YSW + SLICE * k
    pcell("nmosHV", X_IN, y, w="0.5u", l="0.45u", ng="1")
    pcell("pmosHV", X_IP, y, w="1u", l="0.4u", ng="1")
    pcell("pmosHV", X_SP, y, w="1u", l="0.5u", ng="1")
    pcell("pmosHV", X_SN, y, w="1u", l="0.5u", ng="1")

    # t_k: gates of XIN, XIP and XSN, from the t line, in Metal2 over the well tap
    for x, l in ((X_IN, 0.45), (X_IP, 0.4), (X_SN, 0.5)):
        xg = gate_tab(x, y, l)
        via("m1", "m2", xg - 0.25, y - 0.9, xg + 0.25, y - 0.34)
        rect("m2", xg - 0.25, y - 1.9, xg + 0.25, y - 0.34)
    rect("m2", min(T_LINE[k] - 0.1, X_IN + 0.2), y - 1.9, X_SN + 1.09, y - 1.5)
    via("m1", "m4", T_LINE[k] - 0.15, y - 2.0, T_LINE[k] + 0.55, y - 1.4)
    rect("m4", T_LINE[k], RY0, T_LINE[k] + 0.4, y - 1.4)

    # t_kb: inverter output to XSP's gate, in Metal3
    xg = gate_tab(X_SP, y, 0.5)
    via("m1", "m3", xg - 0.25, y - 0.9, xg + 0.25, y - 0.34)
    for x in (X_IN + 0.83, X_IP + 0.82):
        rect("m1", x + 0.07, y, x + 0.23, y + 1.9)
        via("m1", "m3", x, y + 1.3, x + 0.3, y + 1.9)
    rect("m3", X_IN + 0.83, y + 1.3, xg + 0.25, y + 1.9)
    rect("m3", xg - 0.25, y - 0.9, xg + 0.25, y + 1.9)

    # supplies
    rect("m1", RX0 + 0.5, y, X_IN + 0.23, y + 0.5)
    rect("m1", X_SW_TAP + 0.5, y, X_IP + 0.23, y + 1.0)

    # s_k: both sources to the trunk
    for x in (X_SP, X_SN):
        rect("m1", x, y, x + 0.3, y + 1.0)
        via("m1", "m2", x, y + 0.5, x + 0.3, y + 1.0)
        rect("m2", x, y + 0.5, x + 0.3, y + 1.6)
    rect("m2", X_SP, y + 1.2, X1_BUS["x1n"] + 1.6, y + 1.6)
    via("m2", "m3", X1_BUS["x1n"] + 1.0, y + 1.1, X1_BUS["x1n"] + 1.6, y + 1.7)
    rect("m3", X1_BUS["x1n"] + 1.0, y + 1.1, S_TRUNK[k] + 1.0, y + 1.7)
    via("m2", "m3", S_TRUNK[k], y + 1.1, S_TRUNK[k] + 1.0, y + 1.7)

    # drains to the x1 buses
    for x, net in ((X_SP, "x1p"), (X_SN, "x1n")):
        rect("m1", x + 0.95, y, X1_BUS[net] + 0.6, y + 0.6)
        via("m1", "m3", X1_BUS[net], y, X1_BUS[net] + 0.6, y + 0.6)

# switch well, its n-tap column and the vdd riser
Y_SW0, Y_SW1 = YSW - 3.0, YSW + SLICE * 6 + 4.0
pcell("ntap1", X_SW_TAP, Y_SW0, w="1u", l=f"{Y_SW1 - Y_SW0:.2f}u")
rect("nwell", X_SW_TAP - 0.8, Y_SW0 - 0.8, X1_BUS["x1n"] + 1.4, Y_SW1 + 0.8)
rect("tgo", X_IN - 1.0, Y_SW0 - 0.8, X1_BUS["x1n"] + 1.4, Y_SW1 + 0.8)
via("m1", "m2", X_SW_TAP + 0.1, Y_SW1 - 1.0, X_SW_TAP + 0.9, Y_SW1 - 0.1)
rect("m2", X_SW_TAP + 0.1, Y_SW1 - 1.0, X_SW_TAP + 0.9, TOP - 0.5)
via("m2", "m5", X_SW_TAP - 0.5, VDD_STRAP[0] + 0.5, X_SW_TAP + 1.5, TOP - 0.5)

# x1 buses up the left side and across the top to the pins
for net in ("x1p", "x1n"):
    x, yt = X1_BUS[net], Y_X1_TRACK[net]
    rect("m3", x, YSW - 0.5, x + 0.6, yt + 0.6)
    via("m3", "m4", x, yt, x + 0.6, yt + 0.6)
    rect("m4", x, yt, X1_PIN[net] + 1.0, yt + 0.6)
    rect("m4", X1_PIN[net], yt, X1_PIN[net] + 1.0, TOP)

# ---- substrate-tie ring and the supply straps -------------------------------
d.tie_ring(RX0, RY0, RX1, RY1)
rect("m5", RX0, VSS_STRAP[0], RX1, VSS_STRAP[1])
rect("m5", RX0, VDD_STRAP[0], RX1, VDD_STRAP[1])
for x in range(40, int(RX1) - 20, 30):
    via("m1", "m5", x, RY0 + 0.1, x + 8.0, RY0 + 0.9)

# ---- ports ------------------------------------------------------------------
d.boundary(FX0, FY0, FX1, FY1)
pin = d.pin
pin("m5", "vss", FX0, VSS_STRAP[0], FX1, VSS_STRAP[1])
pin("m5", "vdd", FX0, VDD_STRAP[0], FX1, VDD_STRAP[1])
for k in range(7):
    pin("m4", f"t{k}", T_LINE[k], FY0, T_LINE[k] + 0.4, RY0 + 1.0)
for net in ("x1p", "x1n"):
    pin("m4", net, X1_PIN[net], TOP - 1.0, X1_PIN[net] + 1.0, FY1)
b0, b1 = TBANDS["pbias"]
pin("m3", "pbias", RX1 - 1.0, YT + b0, FX1, YT + b1)
rect("m3", RX1 - 3.0, YT + 14.5, RX1, YT + 15.3)          # nbias: unused by this DAC
pin("m3", "nbias", RX1 - 1.0, YT + 14.5, FX1, YT + 15.3)
for net in ("na", "nb"):
    b0, b1 = QBANDS[net]
    pin("m3", net, RX1 - 1.0, YQ_UP + b0, FX1, YQ_UP + b1)

d.write()
