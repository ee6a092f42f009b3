#!/usr/bin/env python3
# =============================================================================
# gen_vref.py - types out the trim step reference cells/vref.sp
# =============================================================================
"""Type out cells/vref.sp, the Brokaw reference that sets the trim DAC's dV.

Run from the project root:  python3 cells/gen_vref.py

The resistors are strings of one rppd bar and the HBTs and mirror devices
are repeated units, so the netlist is long and regular, and this script
writes it. The reasons for the sizes are here; the main ones are repeated
beside the devices in the output. The same device list is also typed out as
benches/blocks/vref_loop.sp, a copy of the cell with the base line broken
for the loop-gain bench, so that the bench and the cell cannot drift apart.

Circuit (npn13G2, sg13_hv MOS, rppd and cmim of IHP SG13G2):

  Q2 (NQ2 units of Nx=1) and Q1 (NQ1 units of Nx=NX1) share the base line
  vbl. Q1's emitters join at e1, R1 (N1 bars) from e1 to e, Q2's emitters
  at e, R2 (N2 bars) from e to vss. NMOS cascodes hold the collectors near
  vbl. P2 (NP2 units) is the diode on Q2's side, P1 (NP1 units) mirrors it
  into c1, the high-impedance node, which drives Pout's gate, so Q2 runs
  K = NP2/NP1 times Q1's current. Pout feeds the output chain from the top:

      vdd -> Pout -> na -> R_mid -> nb -> R_x -> vbl -> R_div -> vss

  so the chain current is vbl/R_div and

      dV  = v(na) - v(nb) = vbl * N_MID / N_DIV
      vbl = VBE2 + G UT ln r,   G = (1 + K) N2/N1,   r = K NX1 NQ1/NQ2

  dV is a count of equal bars times the bandgap voltage: a width bias that
  the corners do not vary, the sheet corner, the bars' end resistance and
  tc1 cancel, and no device ratio enters, because na and nb are taps of the
  one string that the loop regulates (the replica's gates draw no current).

Loop: above the operating point Q2's current, mirrored into c1 by 1/K,
grows faster than Q1's (R1 degenerates Q1), c1 rises, Pout conducts less,
vbl falls. The gain is the HBTs' and c1's impedance; Pout is the second
stage. Cc from c1 to na splits the poles (Miller). The replica's gates on
na and nb are the chain's load.

Mismatch: the kit draws each HBT instance's emitter area with a 10 % sigma
(agauss(1, 0.1, 1) on the area in sg13g2_hbt_mod_mismatch.lib), whatever
its Nx, so a unit's VBE moves by UT * 0.1 = 2.6 mV (sigma) and G carries
it to vbl:

      sigma(vbl) = UT * 0.1 * sqrt((1 + G)^2/NQ2 + G^2/NQ1)

The count of instances averages it, and a larger ln r lowers G.
The density ratio r = 64 is taken from the mirror (K = 8) and from Q1's
emitters (Nx = 8), which cost no mismatch in this model. With NQ1 = NQ2 =
24 and G = 3.5 the sum gives 3.0 mV, 0.31 % of vbl; the first cut (one
unit against eight, K = 1, G = 6.4) gave 20 mV. The bars add about 0.1 %
(R_mid is eighteen draws, R_div 33.5), the 2:16 mirror about 0.07 %.
vref_op over 20 samples at tt: sigma(dV)/dV 0.24 %; over 100 samples
0.34 %, of which vbl is 0.33 %.
"""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "cells"))

from gen_trimdac import Deck, um  # noqa: E402  (the DAC's generator: one deck writer)
OUT_CELL = ROOT / "cells" / "vref.sp"
OUT_LOOP = ROOT / "benches" / "blocks" / "vref_loop.sp"

# ---- bar --------------------------------------------------------------------
# The trim DAC's divider bar: 7.46 kOhm at tt. Every resistor that sets dV
# (R1, R2, R_div, R_mid) is a count of it.
BAR = "rppd"
WBAR, LBAR = 1.0, 28.7

# ---- core -------------------------------------------------------------------
# I1 = UT ln 64 / R1 = 107.5 mV / (55 x 7.44 kOhm) = 0.26 uA on Q1's side,
# eight times that on Q2's: 2.4 uA at tt, 1.7 (ss_cold) to 3.6 uA (ff_hot).
# Q1's units run at about 11 nA each, Q2's at 90 nA. N2/N1 sets the
# temperature coefficient and, with it, the level: one bar of N2 moves dV
# by about 1.2 mV at 27 C and 1.6 mV at 125 C, so N1 was moved with N2 to
# find ratios between the half-bar steps. The five windows leave room only
# for a 1.2 mV spread at 125 C, and ss against ff spreads 1.0 mV there: the
# HBT corner (Is x0.74 and x1.26) and the base currents, 0.39 % of the
# chain current at ss_hot against 0.13 % at ff_hot (the bases draw from
# vbl through R_mid). 55 and 21.5 with N_DIV = 33.5 put dV (vref_op) at
# 59.06 mV tt, 59.98 ss_cold, 59.40 ss_hot, 59.55 ff_cold, 58.39 ff_hot,
# 0.1 mV inside at the hot pair. Twenty units a side gave 0.42 % over 20
# samples, R_mid then still two bars.
NQ1 = 24
NQ2 = 24
NX1 = 8
N1 = 55
N2 = 21.5

# ---- output chain -----------------------------------------------------------
# vbl / R_div ~ 4 uA: R_mid is then 2 bars (15 kOhm, 15.3 nV/rtHz straight
# into dV). Two bars alone put about 0.3 % (sigma) into the tap ratio, so
# R_mid is three strings of six in parallel: the same 2 bars from 18 draws.
# N_DIV sets dV in steps of half a bar (1.5 %), the half being a pair of
# bars in parallel. R_x lifts the common level to about 1.5 V and does not
# enter dV.
N_MID = 2
MID_STRINGS = 3
N_DIV = 33.5
N_X = 17

# ---- collector cascodes -----------------------------------------------------
# Without them the collectors sit at vdd - VSG: VCB 1.6 V at 3.6 V, where
# the model's weak avalanche (avc1, avc2, stronger hot) pushes 2 to 3 % of
# Ic out of the bases into vbl, and the tap ratio of the chain fell 2.2 %
# at ff_hot. The gates sit on cg, a PMOS follower of vbl: collectors at
# vbl + VSG(XPF) - VGS(XNC), VCB -5 to +50 mV at the five corners. XNC2 is
# eight XNC1 widths, as Q2's side carries eight times the current; at
# XNC1's size k2 sat 70 to 90 mV below k1. With the gates on na the
# avalanche still moved with the loop's output and closed a local positive
# loop at 125 C (Tv = -97 at ss_hot).
# The follower's bias XPB takes its gate from c2. From c1 (the first cut)
# it closed another positive loop, through cg and the collectors, once Q2
# carried eight times Q1's current: the return ratio at the base line was
# -720 at DC at ss_hot. c2 stays high until Q2 conducts, so XPK, a weak
# always-on pull-up, keeps the follower alive: without it the 1 us ramp at
# ss_cold ended in a second state, cg 0.65 V, both sides saturated, vbl
# 1.28 V, dV 122 mV.
WNC1 = "w=10u l=1u"
WNC2 = "w=80u l=1u"
WPF = "w=2u l=2u"
WPB = "w=16u l=20u"

# ---- mirror and output device -----------------------------------------------
# P1 two and P2 sixteen units of 8u/20u, 0.13 uA each at tt (0.34 uA/sq):
# sigma(VT) 0.36 mV a unit, about 0.7 % on the 2:16 ratio, 0.07 % at vbl
# through G UT. The collector currents keep 1:8.00 at 27 C and -40 C and
# drift to 1:8.2 at 125 C, which N2 takes up. Pout stays four units at
# about 1 uA each, so c1 sits 0.3 V below c2; the cascodes give
# VCE(Q1) = VCE(Q2) - I1 R1.
WP, LP = 8.0, 20.0
NP1 = 2
NP2 = 16
NPOUT = 4

# ---- compensation -----------------------------------------------------------
# Miller, c1 to na, 0.86 pF: 76 to 90 deg, 36 to 56 kHz, settled 9.4 to
# 16.9 us after the 1 us ramp, 20.0 to 26.5 nV/rtHz at 100 kHz. Q1's
# current, and with it the gain into c1, is a quarter of the first cut's,
# whose 4.1 pF now gave 10 to 16 kHz and 37 to 50 us. 0.73 pF settled in
# 9 to 15 us but let 28.7 nV/rtHz through at ff_hot. In the first cut
# 1.35 pF (120 to 190 kHz) fell into a relaxation cycle after the 1 us
# ramp: the start-up's kick took vbl to 2 V, c1 ran to the rail, vbl fell
# to where the pull on c1 is tiny, and the start-up fired again.
CC = "w=24u l=24u"

# ---- start-up ---------------------------------------------------------------
# XSU: weak always-on pull-up of su (0.3u/100u, 0.1 to 0.3 uA). XSR: release,
# gate on the chain's vbl tap, pulls su to 1.1 to 1.7 mV once vbl is up.
# XSI: pulls c1 down while su is high, so Pout turns on. It is kept weak
# (0.3u/4u) so that the kick does not drive vbl far above its value.
# Running, XSI leaks 2 to 4 fA into c1, 0.5 pA at ss_hot and 2.6 pA at
# ff_hot (vref_op istartup_fa), against 0.2 to 0.4 uA in P1.
SU_UP = "w=0.3u l=100u"
SU_REL = "w=4u l=1u"
SU_INJ = "w=0.3u l=4u"

# ---- wire loads (estimates, block not drawn) --------------------------------
WIRES = [("c1", "5f"), ("c2", "5f"), ("k1", "5f"), ("k2", "5f"),
         ("cg", "5f"), ("vbl", "10f"), ("e", "5f"), ("e1", "5f"),
         ("su", "2f"), ("na", "10f"), ("nb", "10f")]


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
    d.title(f"core: Q2 {NQ2} units, Q1 {NQ1} units of Nx={NX1}, bases on vbl")
    for i in range(1, NQ2 + 1):
        d.dev(f"XQ2_{i}", ["k2", bases, "e", "vss"], "npn13G2", "Nx=1 selft=0",
              "own draw each: mismatch averages over units" if i == 1 else "")
    for i in range(1, NQ1 + 1):
        d.dev(f"XQ1_{i}", ["k1", bases, "e1", "vss"], "npn13G2",
              f"Nx={NX1} selft=0",
              "density ratio 64: Nx 8 times the 1:8 mirror" if i == 1 else "")
    string(d, "XR1_", "r1_", "e1", "e", N1, f"R1: {N1:g} bars, I1 = UT ln 64/R1")
    string(d, "XR2_", "r2_", "e", "vss", N2, f"R2: {N2:g} bars, sets the TC")

    d.text()
    d.title("collector cascodes: VCB near zero")
    d.dev("XNC2", ["c2", "cg", "k2", "vss"], "sg13_hv_nmos", WNC2,
          "eight XNC1 widths: k2 level with k1")
    d.dev("XNC1", ["c1", "cg", "k1", "vss"], "sg13_hv_nmos", WNC1,
          "no weak avalanche at 3.6 V")
    d.dev("XPF", ["vss", bases, "cg", "cg"], "sg13_hv_pmos", WPF,
          "cg = vbl + VSG: VCB held, not moved by the loop")
    d.dev("XPB", ["cg", "c2", "vdd", "vdd"], "sg13_hv_pmos", WPB,
          "follower bias, two P2 units, gate on c2")
    d.dev("XPK", ["cg", "vss", "vdd", "vdd"], "sg13_hv_pmos", SU_UP,
          "keeps the follower on while c2 is high")

    d.text()
    d.title("mirror and output device")
    for i in range(1, NP2 + 1):
        d.dev(f"XP2_{i}", ["c2", "c2", "vdd", "vdd"], "sg13_hv_pmos",
              f"w={um(WP)} l={um(LP)}", "P2: diode, 0.13 uA a unit" if i == 1 else "")
    for i in range(1, NP1 + 1):
        d.dev(f"XP1_{i}", ["c1", "c2", "vdd", "vdd"], "sg13_hv_pmos",
              f"w={um(WP)} l={um(LP)}", "P1: K = 16/2 = 8" if i == 1 else "")
    for i in range(1, NPOUT + 1):
        d.dev(f"XPO{i}", ["na", "c1", "vdd", "vdd"], "sg13_hv_pmos",
              f"w={um(WP)} l={um(LP)}", "Pout: about 1 uA a unit" if i == 1 else "")

    d.text()
    d.title("output chain: na, nb and vbl are taps of one string")
    per = N_MID * MID_STRINGS
    for k in range(1, MID_STRINGS + 1):
        string(d, f"XRM{k}_", f"rm{k}_", "na", "nb", per,
               f"R_mid: {N_MID} bars as {MID_STRINGS} strings of {per}" if k == 1
               else "")
    string(d, "XRX", "rx", "nb", "vbl", N_X, "R_x: common level")
    string(d, "XRD", "rd", "vbl", "vss", N_DIV, f"R_div: {N_DIV:g} bars")

    d.text()
    d.title("compensation: Miller from c1 to na")
    d.dev("XCC", ["c1", "na"], "cap_cmim", CC, "0.86 pF")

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
