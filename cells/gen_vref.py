#!/usr/bin/env python3
# =============================================================================
# gen_vref.py - types out the trim step reference cells/vref.sp
# =============================================================================
"""Type out cells/vref.sp, the Brokaw reference that sets the trim DAC's dV.

Run from the project root:  python3 cells/gen_vref.py

The resistors are strings of one rppd bar, so the netlist is long and
regular, and this script writes it. The reasons for the sizes are here; the
main ones are repeated beside the devices in the output. The same device list
is also typed out as benches/blocks/vref_loop.sp, a copy of the cell with the
base line broken for the loop-gain bench, so that the bench and the cell
cannot drift apart.

Circuit (npn13G2, sg13_hv MOS, rppd and cmim of IHP SG13G2):

  Q2 (one unit) and Q1 (NQ1 units) share the base line vbl. Q1's emitters
  join at e1, R1 (N1 bars) from e1 to e, Q2's emitter at e, R2 (N2 bars)
  from e to vss. NMOS cascodes hold both collectors near vbl. P2 is the
  diode on Q2's side, P1 mirrors it into c1, the high-impedance node, which
  drives Pout's gate. Pout feeds the output chain from the top:

      vdd -> Pout -> na -> R_mid -> nb -> R_x -> vbl -> R_div -> vss

  so the chain current is vbl/R_div and

      dV  = v(na) - v(nb) = vbl * N_MID / N_DIV
      vbl = VBE2 + 2 (N2/N1) UT ln NQ1

  dV is a count of equal bars times the bandgap voltage: a width bias that
  the corners do not vary, the sheet corner, the bars' end resistance and
  tc1 cancel, and no device ratio enters, because na and nb are taps of the
  one string that the loop regulates (the replica's gates draw no current).

Loop: above the operating point Q2's current grows faster than Q1's (R1
degenerates Q1), c1 rises, Pout conducts less, vbl falls. The gain is the
HBTs' and c1's impedance; Pout is the second stage. Cc from c1 to na
splits the poles (Miller). The replica's gates on na and nb are the
chain's load.

Mismatch: the kit draws the HBT's emitter area with a 10 % sigma per
instance (agauss(1, 0.1, 1) on the area in sg13g2_hbt_mod_mismatch.lib), so
a unit's VBE moves by UT * 0.1 = 2.6 mV (sigma) and the PTAT gain
G = 2 N2/N1 = 6.4 carries it to vbl: sigma(vbl) = UT * 0.1 *
sqrt((1 + G)^2/NQ2 + G^2/NQ1) = 20 mV, 2.0 % of vbl and of dV (1.9 % over
20 samples, vref_op). This misses the 0.3 % that the step needs; the MOS
mirror and the bars add less than 0.1 %. Four units against 32 would give
1.0 %, and no practical count of units reaches 0.3 %.
"""

import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT_CELL = ROOT / "cells" / "vref.sp"
OUT_LOOP = ROOT / "benches" / "blocks" / "vref_loop.sp"

# ---- bar --------------------------------------------------------------------
# The trim DAC's divider bar: 7.46 kOhm at tt. Every resistor that sets dV
# (R1, R2, R_div, R_mid) is a count of it.
BAR = "rppd"
WBAR, LBAR = 1.0, 28.7

# ---- core -------------------------------------------------------------------
# I = UT ln 8 / R1 per side: 53.8 mV / (7 x 7.46 kOhm) = 1.03 uA at tt, so
# the shot noise and R1's noise, both gained by 2 N2/N1 into vbl, stay
# inside the noise line. N2/N1 sets the temperature coefficient: the HBT's
# VBE falls only 1.2 mV/K (ea = 1.056 eV), so vbl's flat point is near
# 1.02 V, not 1.2 V. N2 = 35 gave +0.6 mV/K at vbl, 21 gave -11 uV/K at dV.
# 22.5 leaves dV slightly falling with temperature, as the DAC's chain
# wants: dV (vref_op) 59.23 mV tt, 59.69 ss_cold, 59.25 ss_hot, 59.27
# ff_cold, 58.44 ff_hot. The spread at 125 C (ss against ff, 1.4 %) is
# mostly the HBT corner (Is x0.74 and x1.26, 18 mV of VBE at 125 C).
NQ1 = 8
NQ2 = 1
N1 = 7
N2 = 22.5

# ---- output chain -----------------------------------------------------------
# vbl / R_div ~ 4 uA: R_mid is then 2 bars (15 kOhm, 15.7 nV/rtHz straight
# into dV). N_DIV sets dV in steps of half a bar (1.5 %), the half being
# a pair of bars in parallel. R_x lifts the common level to
# about 1.5 V and does not enter dV.
N_MID = 2
N_DIV = 34.5
N_X = 17

# ---- collector cascodes -----------------------------------------------------
# Without them the collectors sit at vdd - VSG: VCB 1.6 V at 3.6 V, where
# the model's weak avalanche (avc1, avc2, stronger hot) pushes 2 to 3 % of
# Ic out of the bases into vbl, and the tap ratio of the chain fell 2.2 %
# at ff_hot. The gates sit on cg, a PMOS follower of vbl: collectors at
# vbl + VSG(XPF) - VGS(XNC), VCB 0.2 to 0.5 V. With the gates on na the
# avalanche still moved with the loop's output and closed a local positive
# loop at 125 C: the return ratio at the base line turned negative at DC
# (Tv = -97 at ss_hot). The follower's bias comes from c1 at Pout's
# density, so it is on as soon as the start-up pulls c1 down.
WNC = "w=10u l=1u"
WPF = "w=2u l=2u"
WPB = "w=2u l=20u"

# ---- mirror and output device -----------------------------------------------
# P1/P2 8u/20u at 1 uA: 2.5 uA/sq, sigma(VT) 0.36 mV each, 0.23 % of current,
# 0.06 mV at the base line. Pout is four units of P2 (4 uA at P2's density),
# so VSG(Pout) = VSG(P2) and VSD(P1) = VSD(P2); the cascodes give
# VCE(Q1) = VCE(Q2) - I R1.
WP, LP = 8.0, 20.0
NPOUT = 4

# ---- compensation -----------------------------------------------------------
# Miller, c1 to na. 1.35 pF (30u x 30u) gave 58 to 68 deg and 120 to 190 kHz
# at the five corners, but after a 1 us ramp the loop fell into a relaxation
# cycle: the start-up's kick took vbl to 2 V, c1 then ran to the rail, vbl
# fell to where the core currents (and the pull on c1) are tiny, and the
# start-up fired again, every 16 us. 4.1 pF: 76 to 91 deg, 45 to 71 kHz,
# settled 6.6 to 10.4 us after the 1 us ramp, and the core's noise is
# filtered at 100 kHz (19.0 nV/rtHz at tt against 23.7).
CC = "w=52u l=52u"

# ---- start-up ---------------------------------------------------------------
# XSU: weak always-on pull-up of su (0.3u/100u, 0.1 to 0.3 uA). XSR: release,
# gate on the chain's vbl tap, pulls su to 1.0 to 1.5 mV once vbl is up.
# XSI: pulls c1 down while su is high, so Pout turns on. It is kept weak
# (0.3u/4u) so that the kick does not drive vbl far above its value.
# Running, XSI leaks 2 to 4 fA into c1, 0.5 pA at ss_hot and 2.6 pA at
# ff_hot (vref_op istartup_fa), against 1 uA in P1.
SU_UP = "w=0.3u l=100u"
SU_REL = "w=4u l=1u"
SU_INJ = "w=0.3u l=4u"

# ---- wire loads (estimates, block not drawn) --------------------------------
WIRES = [("c1", "5f"), ("c2", "5f"), ("k1", "5f"), ("k2", "5f"),
         ("cg", "5f"), ("vbl", "10f"), ("e", "5f"), ("e1", "5f"),
         ("su", "2f"), ("na", "10f"), ("nb", "10f")]


def um(x):
    return f"{x:g}u"


class Deck:
    """Lines of the netlist, instance fields in aligned columns."""

    def __init__(self):
        self.lines = []

    def text(self, s=""):
        self.lines.append(s)

    def title(self, s):
        self.lines.append(("* ---- " + s + " ").ljust(78, "-"))

    def dev(self, name, nodes, model, params, note=""):
        s = f"{name:<9} {' '.join(f'{n:<5}' for n in nodes)} {model:<13} {params}"
        if note:
            s = f"{s:<72} ; {note}"
        self.lines.append(s.rstrip())


def string(d, prefix, inner, a, b, n, note):
    """n bars in series from a to b, inner nodes inner1..; a half bar at
    the end of the string is two bars in parallel. The first bar carries
    the note."""
    whole = int(n)
    half = n != whole
    nodes = [a] + [f"{inner}{i}" for i in range(1, whole + half)] + [b]
    params = f"w={um(WBAR)} l={um(LBAR)} b=0"
    for i in range(whole):
        d.dev(f"{prefix}{i+1}", [nodes[i], nodes[i+1], "vss"], BAR, params,
              note if i == 0 else "")
    if half:
        for k in "AB":
            d.dev(f"{prefix}H{k}", [nodes[whole], b, "vss"], BAR, params,
                  "half bar: two in parallel" if k == "A" else "")


def body(d, bases):
    """The devices; bases is the node of the HBT bases (vbl in the cell,
    the loaded side of the break in the loop copy)."""
    d.text()
    d.title("core: Q2 one unit, Q1 eight, bases on vbl (selft=0)")
    d.dev("XQ2", ["k2", bases, "e", "vss"], "npn13G2", "Nx=1 selft=0",
          "self-heating off: under 1 uW, 0.01 K")
    for i in range(1, NQ1 + 1):
        d.dev(f"XQ1_{i}", ["k1", bases, "e1", "vss"], "npn13G2", "Nx=1 selft=0",
              "Q1: 3 x 3 grid round Q2" if i == 1 else "")
    string(d, "XR1_", "r1_", "e1", "e", N1, f"R1: {N1} bars, I = UT ln 8/R1")
    string(d, "XR2_", "r2_", "e", "vss", N2, f"R2: {N2:g} bars, sets the TC")

    d.text()
    d.title("collector cascodes: VCB near zero")
    d.dev("XNC2", ["c2", "cg", "k2", "vss"], "sg13_hv_nmos", WNC,
          "no weak avalanche at 3.6 V")
    d.dev("XNC1", ["c1", "cg", "k1", "vss"], "sg13_hv_nmos", WNC)
    d.dev("XPF", ["vss", bases, "cg", "cg"], "sg13_hv_pmos", WPF,
          "cg = vbl + VSG: VCB held, not moved by the loop")
    d.dev("XPB", ["cg", "c1", "vdd", "vdd"], "sg13_hv_pmos", WPB,
          "follower bias, a quarter of a Pout unit")

    d.text()
    d.title("mirror and output device")
    d.dev("XP2", ["c2", "c2", "vdd", "vdd"], "sg13_hv_pmos",
          f"w={um(WP)} l={um(LP)}", "diode, 2.5 uA/sq")
    d.dev("XP1", ["c1", "c2", "vdd", "vdd"], "sg13_hv_pmos",
          f"w={um(WP)} l={um(LP)}")
    for i in range(1, NPOUT + 1):
        d.dev(f"XPO{i}", ["na", "c1", "vdd", "vdd"], "sg13_hv_pmos",
              f"w={um(WP)} l={um(LP)}", "Pout: units of P2" if i == 1 else "")

    d.text()
    d.title("output chain: na, nb and vbl are taps of one string")
    string(d, "XRM", "rm", "na", "nb", N_MID, f"R_mid: {N_MID} bars, dV")
    string(d, "XRX", "rx", "nb", "vbl", N_X, "R_x: common level")
    string(d, "XRD", "rd", "vbl", "vss", N_DIV, f"R_div: {N_DIV:g} bars")

    d.text()
    d.title("compensation: Miller from c1 to na")
    d.dev("XCC", ["c1", "na"], "cap_cmim", CC, "4.1 pF")

    d.text()
    d.title("start-up")
    d.dev("XSU", ["su", "vss", "vdd", "vdd"], "sg13_hv_pmos", SU_UP,
          "pull-up, always on")
    d.dev("XSR", ["su", "vbl", "vss", "vss"], "sg13_hv_nmos", SU_REL,
          "release once vbl is up")
    d.dev("XSI", ["c1", "su", "vss", "vss"], "sg13_hv_nmos", SU_INJ,
          "pulls c1 down while su is high")

    d.text()
    d.title("wire loads: estimates (block not drawn)")
    for node, c in WIRES:
        node = bases if node == "vbl" and bases != "vbl" else node
        d.dev(f"CW{node.upper()}", [node, "vss"], c, "", "estimate")


def banner(d, name, what):
    rule = "* " + "=" * 76
    d.text(rule)
    d.text(f"* {name} - {what}")
    d.text(rule)
    d.text("* GENERATED by cells/gen_vref.py, which holds the reasons for the sizes:")
    d.text("* edit the script and rerun it.")


def cell():
    d = Deck()
    banner(d, "vref.sp", "Brokaw reference for the trim DAC's dV")
    d.text(".subckt vref vdd vss na nb")
    body(d, "vbl")
    d.text(".ends vref")
    return "\n".join(d.lines) + "\n"


def loop_copy():
    d = Deck()
    d.text("vref_loop: return ratio of the reference's loop by double injection at vbl")
    banner(d, "vref_loop.sp", "loop gain of the reference, base line broken")
    d.text(".include benches/blocks/vref_load.sp")
    d.text()
    d.title("the cell with its base line broken: vbl drives, vbx loads")
    d.text(".subckt vref_open vdd vss na nb vbl vbx")
    body(d, "vbx")
    d.text(".ends vref_open")
    d.text(LOOP_BENCH)
    return "\n".join(d.lines) + "\n"


LOOP_BENCH = """
* ---- supplies, the cell, its load ------------------------------------------
.param vi=1 ii=0
Vdd   vdd   0     {vdd}
Vidd  vdd   vddc  0
Xdut  vddc  0     na nb vby vbx vref_open
Xload vdd   0     na nb vref_load

* ---- injection at the base line --------------------------------------------
* vvi in series (x = n + vi), vvy measures the current into the driving
* side, iinj pushes current into the joined node n
vvi   vbx   vbn   dc 0 ac {vi}
vvy   vbn   vby   dc 0
iinj  0     vbn   dc 0 ac {ii}

* ---- bar meter -------------------------------------------------------------
Vbar  bar   0     1
XRBAR bar   0     0     rppd w=1u l=28.7u b=0

.control
op
let rbar = -1/i(vbar)
let icore_ua = v(xdut.e)/(NTWO*rbar)*1e6
let dv_mv = (v(na)-v(nb))*1e3
echo "icore_ua = $&icore_ua"
echo "dv_mv = $&dv_mv"
ac dec 20 1 1g
let vx = v(vbx)
let vy = v(vby)
alterparam vi=0
alterparam ii=1
reset
ac dec 20 1 1g
let ix = -i(vvi)
let iy = i(vvy)
let tv = -ac1.vy/ac1.vx
let ti = iy/ix
let t = (tv*ti - 1)/(tv + ti + 2)
let mag = abs(t)
let ph = 180/pi*cph(t)
let f = real(frequency)
let n = length(f)
let t0_db = db(mag[0])
let i = 1
let fu = 0
let pm = 0
while i lt n
  if mag[i] lt 1
    let k = i - 1
    let a = ln(mag[k])/(ln(mag[k]) - ln(mag[i]))
    let fu = exp(ln(f[k]) + a*(ln(f[i]) - ln(f[k])))
    let phu = ph[k] + a*(ph[i] - ph[k])
    let pm = 180 + phu - ph[0]
    break
  end
  let i = i + 1
end
let fu_khz = fu/1e3
let ph0 = ph[0]
echo "loop_dc_db = $&t0_db"
echo "loop_ph0_deg = $&ph0"
echo "loop_fu_khz = $&fu_khz"
echo "loop_pm_deg = $&pm"
.endc
.end""".replace("NTWO", str(N2))


def main():
    OUT_CELL.write_text(cell())
    OUT_LOOP.write_text(loop_copy())


if __name__ == "__main__":
    main()
