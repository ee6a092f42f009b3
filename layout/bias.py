# =============================================================================
# bias.py - layout of the beta-multiplier bias from the kit's PCells
# =============================================================================
from draw import EDGE, Drawing

d = Drawing("bias")
rect, via, pcell, mos, bus, pin, text = d.rect, d.via, d.pcell, d.mos, d.bus, d.pin, d.text


def trunk(net, y0, y1, taps):
    """A Metal4 trunk of a net, with a Via3 onto its bus in each listed row."""
    x = TRUNK[net]
    rect("m4", x, y0, x + 1.0, y1)
    for yb, bands in taps:
        b0, b1 = bands[net][0]
        via("m3", "m4", x, yb + b0, x + 1.0, yb + b1)


# ---- floorplan --------------------------------------------------------------
PITCH = 3.2                      # MOS pitch in both rows
AXIS = 3 * PITCH + 1.34          # centre of XM1, the rows' common axis
YR = 3.0                         # Rb, bottom of the bar bodies
YN = 10.0                        # NMOS row
YP = 22.0                        # PMOS row
YT = 31.0                        # n-tap strip, vdd
YU = 34.0                        # XSU
RX0, RX1, RY0, RY1 = -4.0, 44.0, 0.0, 37.0                 # substrate-tie ring
FX0, FY0, FX1, FY1 = RX0 - EDGE, RY0 - EDGE, RX1 + EDGE, RY1 + 1.0 + EDGE   # boundary
WELL = (-1.2, 20.2, 41.7, 35.6)  # n-well at vdd, also its TGO

# Metal3 buses, relative to the row's y
NBANDS = {"vss": [(0.3, 1.3)], "nr": [(1.9, 2.9)], "nbias": [(3.5, 4.5)],
          "pbias": [(5.1, 6.1)], "ns": [(6.7, 7.7)]}
PBANDS = {"vdd": [(0.4, 1.6)], "pbias": [(3.4, 4.6)], "nbias": [(6.4, 7.6)]}

# Metal4 trunks, 1 um wide: left edge
TRUNK = {"nr": 0.46, "nbias": 5.0, "pbias": 16.0, "vdd": 21.0, "ns": 39.9}

# ---- Rb: 13 rppd bars w=1u l=3.5u, dummy, R1..R11 in series, dummy ----------
RP = 2.0                         # bar pitch
BAR = [AXIS - 6 * RP - 0.5 + k * RP for k in range(13)]
for x in BAR:
    pcell("rppd", x, YR, w="1u", l="3.5u", b="0")
BOT, TOP = (YR - 0.43, YR - 0.13), (YR + 3.63, YR + 3.93)  # Metal1 heads
for k in range(1, 11):                                     # r1..r10: bottom, top, ...
    y0, y1 = BOT if k % 2 else TOP
    rect("m1", BAR[k] + 0.02, y0, BAR[k + 1] + 0.98, y1)
rect("m1", BAR[11] + 0.02, BOT[0], BAR[12] + 0.98, BOT[1])  # R11's low end: vss
for k, out in ((0, -1), (12, 1)):                          # dummies: both heads to vss
    xo = BAR[k] - 0.6 if out < 0 else BAR[k] + 1.3
    rect("m1", min(xo, BAR[k] + 0.02), TOP[0], max(xo + 0.3, BAR[k] + 0.98), TOP[1])
    rect("m1", xo, RY0 + 0.5, xo + 0.3, TOP[1])
    rect("m1", BAR[k] + 0.02, RY0 + 0.5, BAR[k] + 0.98, BOT[1])
rect("m1", BAR[11] + 0.02, RY0 + 0.5, BAR[11] + 0.98, BOT[1])
rect("m1", BAR[1] + 0.02, TOP[0], BAR[1] + 0.98, YR + 4.9)  # R1's top: nr
via("m1", "m4", BAR[1] + 0.02, YR + 4.0, BAR[1] + 0.98, YR + 4.9)

# ---- NMOS row: D A A M A A D, then XSK and XSI ------------------------------
ROW = [("vss",   "vss", "vss"),     # dummy (drain, source, gate)
       ("pbias", "nr",  "nbias"),   # XM2A
       ("pbias", "nr",  "nbias"),   # XM2B
       ("nbias", "vss", "nbias"),   # XM1
       ("pbias", "nr",  "nbias"),   # XM2C
       ("pbias", "nr",  "nbias"),   # XM2D
       ("vss",   "vss", "vss"),     # dummy
       ("ns",    "vss", "nbias")]   # XSK
for c, (drain, source, gate) in enumerate(ROW):
    mos("nmosHV", c * PITCH, YN, 8, 2, 1, drain, source, gate, NBANDS)
XI = 8 * PITCH                   # XSI, w=1u l=1u: its strips rise to the buses
mos("nmosHV", XI, YN, 1, 1, 1, "pbias", "nbias", "ns", NBANDS)
rect("m2", XI, YN, XI + 0.3, YN + NBANDS["nbias"][0][1])
rect("m2", XI + 1.38, YN, XI + 1.68, YN + NBANDS["pbias"][0][1])
END = 7 * PITCH + 2.68           # right end of XSK
bus(NBANDS, YN, RX0, END, "vss")
via("m1", "m3", RX0, YN + 0.3, RX0 + 1.0, YN + 1.3)        # to the ring
bus(NBANDS, YN, TRUNK["nr"], 5 * PITCH + 2.68, "nr")
bus(NBANDS, YN, PITCH, XI + 1.68, "nbias")
bus(NBANDS, YN, PITCH, XI + 1.68, "pbias")
bus(NBANDS, YN, 7 * PITCH, TRUNK["ns"] + 1.0, "ns")
rect("tgo", -0.6, YN - 1.4, XI + 2.3, YN + 8.6)

# ---- PMOS row: D P1 P2 P2 P1 D, 8 um halves of XP1 and XP2 ------------------
PROW = [("vdd", "vdd"), ("nbias", "pbias"), ("pbias", "pbias"),
        ("pbias", "pbias"), ("nbias", "pbias"), ("vdd", "vdd")]   # drain, gate
X0 = AXIS - (5 * PITCH + 2.68) / 2
for c, (drain, gate) in enumerate(PROW):
    mos("pmosHV", X0 + c * PITCH, YP, 8, 2, 1, drain, "vdd", gate, PBANDS)
rect("psd", X0 - 0.18, YP - 0.4, X0 + 5 * PITCH + 2.86, YP + 8.4)   # one implant: pSD.b
bus(PBANDS, YP, X0, TRUNK["vdd"] + 1.0, "vdd")
bus(PBANDS, YP, X0, X0 + 5 * PITCH + 2.68, "pbias")
bus(PBANDS, YP, X0, X0 + 5 * PITCH + 2.68, "nbias")

# ---- n-tap strip and XSU (w=0.3u l=40u, gate at vss) ------------------------
pcell("ntap1", -0.5, YT, w="23u", l="1u")
via("m1", "m4", TRUNK["vdd"], YT + 0.03, TRUNK["vdd"] + 1.0, YT + 0.97)
XSU_L = 40.0                     # XSU's gate length; its drain strip follows the gate
XSU_GATE = 30.0                  # left edge of XSU's gate contact
pcell("pmosHV", 0.0, YU, w="0.3u", l=f"{XSU_L:.0f}u", ng="1")
rect("m1", 0.0, YT + 0.5, 0.3, YU + 0.3)                   # source down to the n-tap
rect("m1", XSU_L + 0.38, YU - 1.0, XSU_L + 0.68, YU + 0.3)  # drain: ns
via("m1", "m4", TRUNK["ns"], YU - 1.8, TRUNK["ns"] + 1.0, YU - 0.8)
rect("gatpoly", XSU_GATE, YU + 0.4, XSU_GATE + 0.6, YU + 1.3)   # gate contact, up to the ring
rect("cont", XSU_GATE + 0.22, YU + 0.98, XSU_GATE + 0.38, YU + 1.14)
rect("m1", XSU_GATE, YU + 0.9, XSU_GATE + 0.6, YU + 1.22)
rect("m1", XSU_GATE + 0.15, YU + 0.9, XSU_GATE + 0.45, RY1 + 0.5)
rect("nwell", *WELL)
rect("tgo", *WELL)

# ---- Metal4 trunks ----------------------------------------------------------
trunk("nr", YR + 4.0, YN + 2.9, [(YN, NBANDS)])
trunk("nbias", YN + 3.5, RY1 - 1.0, [(YN, NBANDS), (YP, PBANDS)])
trunk("pbias", YN + 5.1, RY1 - 1.0, [(YN, NBANDS), (YP, PBANDS)])
trunk("vdd", YP + 0.4, RY1 - 1.0, [(YP, PBANDS)])
trunk("ns", YN + 6.7, YU - 0.8, [(YN, NBANDS)])

# ---- substrate-tie ring, vss ------------------------------------------------
d.tie_ring(RX0, RY0, RX1, RY1)

# ---- ports: Metal4 trunks up through the top edge, vss down from the ring ---
d.boundary(FX0, FY0, FX1, FY1)
for net in ("vdd", "pbias", "nbias"):
    pin("m4", net, TRUNK[net], RY1 - 1.0, TRUNK[net] + 1.0, FY1)
VSS_PIN = (RX0 + 1.0, RX0 + 3.0)                           # 2 um of Metal1 onto the ring
pin("m1", "vss", VSS_PIN[0], FY0, VSS_PIN[1], RY0 + 0.5)

# ---- inner net names --------------------------------------------------------
text("m4", "nr", TRUNK["nr"] + 0.5, YR + 5.5)
text("m4", "ns", TRUNK["ns"] + 0.5, YN + 12.0)

d.write()
