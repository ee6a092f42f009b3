# =============================================================================
# cmfb.py - layout of the CMFB amplifier from the kit's PCells
# =============================================================================
from draw import EDGE, Drawing

d = Drawing("cmfb")
rect, via, pcell, mos, bus, pin, text = d.rect, d.via, d.pcell, d.mos, d.bus, d.pin, d.text


# ---- floorplan --------------------------------------------------------------
AX = 17.5                        # mirror axis of the stack
RX0, RX1, RY0, RY1 = 0.0, AX + 33.0, 0.0, 205.5   # substrate-tie ring
FX0, FY0, FX1, FY1 = RX0 - EDGE, RY0 - EDGE, RX1 + EDGE, RY1 + 1.0 + EDGE   # boundary
YS = 3.0                         # rppd strings, bottom of the bodies
YT = 40.5                        # substrate-tie strip over the strings
YD = 44.5                        # diodes
YP = 62.0                        # pair row
Y11 = YP + 18.8                  # tail
YR = 4.0                         # rhigh bars, bottom of the bodies

LEFT = {"vcmfb": AX - 12.5, "tc": AX - 14.5}                 # Metal2 trunks, 1 um wide
RIGHT = {"nd2": AX + 11.5, "vref": AX + 13.5, "tc": AX + 15.5, "vdd": AX + 17.5}
PORTS_X = FX0                    # left end of the port stubs: the boundary
PIN_DEPTH = 1.5                  # pin boxes, from the boundary inwards

# ---- rppd strings: RD1 D C B A | A B C D RD2, mirrored ----------------------
PR = 3.2                         # bar pitch
BAR = {}
for i, unit in enumerate("ABCD"):
    BAR["1" + unit] = AX - 2.6 - i * PR
    BAR["2" + unit] = AX + 0.6 + i * PR
for x in BAR.values():
    pcell("rppd", x, YS, w="2u", l="35u", b="0")
for side in "12":
    xa, xb, xc, xd = (BAR[side + u] for u in "ABCD")
    lo, hi = min(xa, xb), max(xa, xb)                      # A-B, bottom
    rect("m1", lo + 0.02, YS - 0.9, hi + 1.98, YS - 0.13)
    lo, hi = min(xc, xd), max(xc, xd)                      # C-D, bottom
    rect("m1", lo + 0.02, YS - 0.9, hi + 1.98, YS - 0.13)
    lo, hi = min(xb, xc), max(xb, xc)                      # B-C, top
    rect("m1", lo + 0.02, YS + 35.13, hi + 1.98, YS + 35.9)
    rect("m1", xd + 0.1, YS + 35.13, xd + 1.9, YT + 0.5)   # D to the tie strip (vss)

# ---- substrate-tie strip, vss -----------------------------------------------
pcell("ptap1", AX - 15.5, YT, w="28.5u", l="1u")
rect("m1", RX0 + 0.5, YT + 0.1, AX - 15.0, YT + 0.9)       # to the ring

# ---- diodes XMD1 | XMD2, mirrored; each source straight down to its string --
XD1, XD2 = AX - 0.6 - 2.68, AX + 0.6
D1_BANDS = {"vcmfb": [(9.0, 10.5)], "sd1": []}
D2_BANDS = {"nd2": [(9.0, 10.5)], "sd2": []}
mos("nmosHV", XD1, YD, 12, 2, 1, "sd1", "vcmfb", "vcmfb", D1_BANDS)   # drain outside
mos("nmosHV", XD2, YD, 12, 2, 1, "nd2", "sd2", "nd2", D2_BANDS)       # mirrored
bus(D1_BANDS, YD, LEFT["vcmfb"], XD1 + 1.59, "vcmfb", LEFT["vcmfb"])
bus(D2_BANDS, YD, XD2 + 1.09, RIGHT["nd2"] + 1.0, "nd2", RIGHT["nd2"])
for xs, xa in ((XD1 + 2.38, BAR["1A"] + 1.4), (XD2, BAR["2A"])):
    x0 = min(xs, xa)
    rect("m1", x0, YS + 35.13, x0 + 0.6, YS + 36.5)
    via("m1", "m2", x0, YS + 35.8, x0 + 0.6, YS + 36.5)
    rect("m2", xs, YS + 35.8, xs + 0.3, YD + 0.5)
rect("tgo", XD1 - 0.5, YD - 1.2, XD2 + 3.18, YD + 12.6)

# ---- pair: D A B B A D, units w=10u l=2u, in a well at tc -------------------
PP = 3.5                         # unit pitch
ROW = "DABBAD"
UNIT = {"A": ("vcmfb", "vcms"), "B": ("nd2", "vref"), "D": ("tc", "vdd")}   # drain, gate
PAIR_BANDS = {"vdd": [(0.3, 1.1), (8.7, 9.5)], "vcmfb": [(1.7, 2.5)], "vcms": [(3.1, 3.9)],
              "tc": [(4.5, 5.3)], "vref": [(5.9, 6.7)], "nd2": [(7.3, 8.1)]}
XU = [AX + (k - 3) * PP + (PP - 2.68) / 2 for k in range(6)]
for x, kind in zip(XU, ROW):
    drain, gate = UNIT[kind]
    mos("pmosHV", x, YP, 10, 2, 1, drain, "tc", gate, PAIR_BANDS)
bus(PAIR_BANDS, YP, XU[0] + 1.09, RIGHT["vdd"] + 1.0, "vdd", RIGHT["vdd"])
bus(PAIR_BANDS, YP, PORTS_X, XU[4] + 2.68, "vcmfb", LEFT["vcmfb"])
bus(PAIR_BANDS, YP, PORTS_X, XU[4] + 1.59, "vcms")
bus(PAIR_BANDS, YP, LEFT["tc"], RIGHT["tc"] + 1.0, "tc")
for x in (LEFT["tc"], RIGHT["tc"]):
    via("m2", "m3", x, YP + 4.5, x + 1.0, YP + 5.3)
bus(PAIR_BANDS, YP, XU[1] + 1.09, RIGHT["vref"] + 1.0, "vref", RIGHT["vref"])
bus(PAIR_BANDS, YP, XU[1], RIGHT["nd2"] + 1.0, "nd2", RIGHT["nd2"])
for y in (YP - 2.4, YP + 11.4):                            # n-taps at tc
    pcell("ntap1", XU[0] - 0.3, y, w=f"{XU[5] - XU[0] + 3.28:.2f}u", l="1u")
    rect("m1", LEFT["tc"], y + 0.1, RIGHT["tc"] + 1.0, y + 0.9)
    for x in (LEFT["tc"], RIGHT["tc"]):
        via("m1", "m2", x, y + 0.1, x + 1.0, y + 0.9)
rect("nwell", XU[0] - 1.2, YP - 3.2, XU[5] + 3.88, YP + 13.1)
rect("tgo", XU[0] - 1.2, YP - 3.2, XU[5] + 3.88, YP + 13.1)

# ---- tail XM11 on the axis, in a well at vdd --------------------------------
TAIL_BANDS = {"tc": [(0.5, 2.0)], "pbias": [(7.25, 8.75)], "vdd": [(14.0, 15.5)]}
X11, W11 = AX - 3.72, 7.44
mos("pmosHV", X11, Y11, 48, 2, 3, "tc", "vdd", "pbias", TAIL_BANDS)
bus(TAIL_BANDS, Y11, LEFT["tc"], RIGHT["tc"] + 1.0, "tc")
for x in (LEFT["tc"], RIGHT["tc"]):
    via("m2", "m3", x, Y11 + 0.5, x + 1.0, Y11 + 2.0)
bus(TAIL_BANDS, Y11, PORTS_X, X11 + W11, "pbias")
bus(TAIL_BANDS, Y11, X11, RIGHT["vdd"] + 1.0, "vdd", RIGHT["vdd"])
d.vdd_well(X11, Y11, W11, RIGHT["vdd"])

# ---- trunks -----------------------------------------------------------------
rect("m2", LEFT["vcmfb"], YD + 9.0, LEFT["vcmfb"] + 1.0, YP + 2.5)
rect("m2", RIGHT["nd2"], YD + 9.0, RIGHT["nd2"] + 1.0, YP + 8.1)
for x in (LEFT["tc"], RIGHT["tc"]):
    rect("m2", x, YP - 2.4, x + 1.0, Y11 + 2.0)
rect("m2", RIGHT["vref"], YR - 1.0, RIGHT["vref"] + 1.0, YP + 6.7)
rect("m2", RIGHT["vdd"], YP + 0.3, RIGHT["vdd"] + 1.0, YR + 201.0)

# ---- vref divider: rhigh w=1u l=200u, dummy R1 R2 dummy ---------------------
XR = [AX + 20.5 + 3.0 * j for j in range(4)]               # dummy, XRREF1, XRREF2, dummy
for x in XR:
    pcell("rhigh", x, YR, w="1u", l="200u", b="0")
for x in (XR[0], XR[3]):                                   # dummies: both ends at vss
    rect("m1", x + 0.1, RY0 + 0.5, x + 0.9, YR - 0.15)
    rect("m1", x + 0.1, YR + 200.15, x + 0.9, RY1 + 0.5)
rect("m1", XR[2] + 0.1, YR + 200.15, XR[2] + 0.9, RY1 + 0.5)   # XRREF2 top: vss
rect("m1", XR[1] + 0.02, YR - 1.0, XR[2] + 0.98, YR - 0.15)    # vref: bottoms joined
via("m1", "m2", XR[1], YR - 1.0, XR[1] + 1.0, YR - 0.4)
rect("m2", RIGHT["vref"], YR - 1.0, XR[1] + 1.0, YR - 0.4)
rect("m1", XR[1], YR + 200.15, XR[1] + 1.0, YR + 201.0)        # XRREF1 top: vdd
via("m1", "m2", XR[1], YR + 200.35, XR[1] + 1.0, YR + 201.0)
rect("m2", RIGHT["vdd"], YR + 200.35, XR[1] + 1.0, YR + 201.0)

# The bench reads vref on the extracted block: the label keeps its name.
# The others name the nets that the matching counts look for.
text("m2", "vref", RIGHT["vref"] + 0.5, 20.0)
text("m2", "tc", LEFT["tc"] + 0.5, YP + 10.0)
text("m2", "nd2", RIGHT["nd2"] + 0.5, YD + 12.0)
text("m2", "sd1", XD1 + 2.53, YD - 3.0)
text("m2", "sd2", XD2 + 0.15, YD - 3.0)

# ---- substrate-tie ring, vss ------------------------------------------------
d.tie_ring(RX0, RY0, RX1, RY1)

# ---- ports ------------------------------------------------------------------
# The inputs and vcmfb leave the left edge on their Metal3 buses, vdd the top
# on its trunk and vss the bottom from the ring. nbias is a port of the
# interface that this cut leaves unused: a stub.
d.boundary(FX0, FY0, FX1, FY1)
NBIAS_Y = (Y11 + 11.0, Y11 + 11.8)
rect("m3", PORTS_X, NBIAS_Y[0], PORTS_X + 2.0, NBIAS_Y[1])
rect("m2", RIGHT["vdd"], YR + 201.0, RIGHT["vdd"] + 1.0, FY1)
VSS_PIN = (RX0 + 1.0, RX0 + 3.0)                           # 2 um of Metal1 onto the ring

pin("m2", "vdd", RIGHT["vdd"], FY1 - PIN_DEPTH, RIGHT["vdd"] + 1.0, FY1)
pin("m1", "vss", VSS_PIN[0], FY0, VSS_PIN[1], RY0 + 0.5)
for net, (y0, y1) in (("vcms", PAIR_BANDS["vcms"][0]), ("vcmfb", PAIR_BANDS["vcmfb"][0])):
    pin("m3", net, PORTS_X, YP + y0, PORTS_X + PIN_DEPTH, YP + y1)
pin("m3", "pbias", PORTS_X, Y11 + TAIL_BANDS["pbias"][0][0], PORTS_X + PIN_DEPTH,
    Y11 + TAIL_BANDS["pbias"][0][1])
pin("m3", "nbias", PORTS_X, NBIAS_Y[0], PORTS_X + PIN_DEPTH, NBIAS_Y[1])

d.write()
