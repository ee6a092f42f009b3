#!/usr/bin/env python3
# =============================================================================
# gen_trimdac.py - types out the trim DAC netlist cells/trimdac.sp
# =============================================================================
"""Type out cells/trimdac.sp, the 7-bit offset-binary current trim DAC.

Run from the project root:  python3 cells/gen_trimdac.py

The netlist is regular (127 unit sources, replica and mirror units), so
this script writes it. The reasons for the sizes are here; the main ones
are repeated beside the devices in the output.

Circuit (sg13_hv MOS and rhigh of IHP SG13G2):

  na, nb: inputs from the reference block, dV = v(na) - v(nb) ~ 59.3 mV
        about a common level of ~1.5 V, independent of vdd
  replica pair RA (gate na), RB (gate nb): the device, density and
        inversion level of the core's M1, L=16u, bulk at its source rt
  replica tail: 3 x 3 series-parallel stack of the pbias unit (16u/2u),
        Ir = 10 uA = M0/14
  NMOS mirror NA (diode, I_a) -> NB (I_a at db); dI = I_b - I_a -> ND
  ND -> NS (1:1) pulls dI out of vr: a diode of 128 unit fingers
  vr -> rhigh Rf -> vg: gate line, corner 62 kHz tt, 37 kHz ss_cold,
        100 kHz ss_hot (rhigh falls 23 % at 125 C)
  vg -> 127 unit PMOS sources, 2^k units for bit k, each its own instance
  bit k: hv CMOS inverter, PMOS steering pair to x1p (bit set) or x1n

Step, with r the replica's gm/Id over M1's at the same density:

  dI  = gm_r * dV * c,   gm_r = r * (gm1/I1) * Ir/2,   c = sqrt(1 - x^2)
  Iu  = dI / NREF,       LSB = 2*Iu/gm1 = r * c * (Ir/I1) * dV / NREF
  x   = dV / (2*Vov1) = dV * (gm/Id)_r / 4

so the LSB is dV times device ratios: Vov1 cancels, and with dV taken
from the reference block the supply drops out as well. The replica's
offset scales every unit (sigma_LSB = sigma(Vos_r)/dV): its matching
comes from area at M1's density (L=16u), not from dV.

Mismatch budget (kit: A_VT 4.5 mV*um PMOS, 7 mV*um NMOS), dV's own error
belonging to the reference block:
  replica Vos    0.117 mV / 59.3 mV       0.20 %
  tail stack     0.17 % x 0.6             0.10 %
  M0 (core)      0.14 % x 0.6             0.08 %
  NA/NB          0.094 % x I_a/dI 1.29    0.12 %
  ND/NS          0.106 %                  0.11 %
  diode / units  0.045 %, 0.07 %          0.08 %
  sum (rss)                               0.30 %
"""

import pathlib

OUT = pathlib.Path(__file__).resolve().parent / "trimdac.sp"

# ---- step -------------------------------------------------------------------
# LSB = r * c * (Ir/I1) * dV / NREF; Ir/I1 = 10 uA / 70 uA (tail 1/7 of M1's
# side current, both from the pbias unit); r = 0.9711 for L=16u against 2u
# (gm/Id sweep at M1's 0.437 uA/sq, VSD 1.2 and 1.6 V: 0.9709..0.9721 over
# tt ss ff sf fs and -40..125 C); c = 0.99 at tt.
# dV = 64 uV * NREF * 7 / (0.9711 * 0.99) = 59.6 mV on paper; the reference
# block's 59.3 mV gives 63.9 uV (dac_lsb tt, extracted, 15 kOhm a side).
# x = 0.141 tt 27 C; 0.17 at ff -40 C.
NREF     = 128          # reference diode fingers: Iu = dI / NREF
IU_NA    = 22.0         # unit current: 2*Iu/gm1 = 64 uV at 0.686 mS

# ---- replica pair -----------------------------------------------------------
# M1: 320u/2u a side at 70 uA = 0.437 uA/sq. Replica: 5 uA a side at the same
# density -> W/L = 11.5 a side: 2 cross-quad units w=92u l=16u ng=4 each.
# Area 2944 um^2 a side: sigma(VT) = 4.5/sqrt(2944) = 0.083 mV a side,
# sigma(Vos_r) = 0.117 mV = 0.20 % of dV (budget 0.5 % in all).
# Gate area ~13 pF a side on na and nb: with the reference block's 15 kOhm
# a side, a pole near 0.8 MHz, well above the gate line's corner.
WR, LR, NGR = 92.0, 16.0, 4

# ---- replica tail -----------------------------------------------------------
# 3 x 3 series-parallel stack of the pbias unit 16u/2u: W/L as one unit, so
# Ir = 10 uA; area 9 x 32 um^2. Tail over M0/14, both at M1's VSD (sweep,
# tt ss ff sf fs, -40..125 C): 1.0056..1.0075, where one L=4u device reads
# 0.924..0.953. sigma(Ir) ~ 0.27 mV * 6.5 = 0.17 %, x 0.6 into the LSB
# (gm ~ I^0.6 at M1's inversion level).
TAIL_N   = 3

# ---- NMOS mirror forming dI = I_b - I_a -------------------------------------
# I_a 3.63 uA, I_b 6.43 uA, dI 2.81 uA (dac_lsb tt). L=80u at 15 uA/sq:
# gm/Id ~ 3.7, VGS ~ 1.14 V (replica VSD ~ 1.3 V, M1's ~ 1.6 V: r moves
# 0.02 %). Its error is amplified by I_a/dI ~ 1.3: NA/NB 2 units w=9.6u
# l=80u each (1536 um^2 a side): sigma(eps) 0.094 %. ND/NS at NA's density
# (dI = 0.78 I_a, so VDS(NB) ~ VDS(NA)): 2 units w=7.5u l=80u each.
WNA, LNA = 9.6, 80.0
WND, LND = 7.5, 80.0

# ---- unit sources and reference diode ---------------------------------------
# w=0.4u l=45u, each its own instance: 22 nA = 2.5 uA/sq, gm/Id ~ 4.8 (noise),
# sigma(I)/I ~ 0.8 % a unit (10-sample carry, dac_codes tt, first cut),
# ro*Id ~ 1e4 V. The reference diode is one device of NREF fingers of the
# unit (0.4u each, the same narrow-width behaviour): one mismatch draw for
# its whole area, sigma ~ 0.045 %, and 127 fewer instances to evaluate at
# each operating point of the macro's benches (128 unit diodes doubled the
# dac bench's time an operating point).
WU, LU = 0.4, 45.0

# ---- gate-line filter -------------------------------------------------------
# vr (1/gm of the diode ~ 74 kOhm) -> Rf -> vg (127 unit gates ~ 8 pF).
# rhigh w=0.5u, no DC current: no drop, no 1/f noise. Corner (dac_noise
# fc_hz) and settling after a 1 us ramp (dac_settle, block):
#   2 bars of 80u: 41 kHz tt, 27 kHz ss_cold; 1.12 nV tt; 49.9 us ss_cold
#   2 bars of 60u: 62 kHz tt, 37 kHz ss_cold; 1.27 nV tt; 40.2 us ss_cold
#   2 bars of 40u: 118 kHz tt, 64 kHz ss_cold; 1.48 nV tt; 30.4 us ss_cold
# 60u: the noise line (3 nV) and the settling target (50 us) both with margin.
WRF, LRF, NRF = 0.5, 60.0, 2

# ---- steering switches and bit inverters ------------------------------------
# switch PMOS w=1u l=0.5u, bulk at vdd: on, it is a cascode of the group;
# off, VSG <= -1.5 V. Inverter PMOS 1u/0.4u, NMOS 0.5u/0.45u: mid-rail trip.
WSW, LSW = 1.0, 0.5
WIP, LIP = 1.0, 0.4
WIN, LIN = 0.5, 0.45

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


def string(d, prefix, inner, a, b, n, model, w, l, note):
    """n resistor bars in series from a to b, inner nodes inner1..; the
    first bar carries the note."""
    nodes = [a] + [f"{inner}{i}" for i in range(1, n)] + [b]
    for i in range(n):
        d.dev(f"{prefix}{i+1}", [nodes[i], nodes[i+1], "vss"], model,
              f"w={um(w)} l={um(l)} b=0", note if i == 0 else "")


def netlist():
    """The whole netlist as text."""
    d = Deck()
    rule = "* " + "=" * 76
    d.text(rule)
    d.text("* trimdac.sp - 7-bit offset-binary current trim DAC, ratio step")
    d.text(rule)
    d.text("* GENERATED by cells/gen_trimdac.py, which holds the reasons for the sizes:")
    d.text("* edit the script and rerun it.")
    d.text(".subckt trimdac vdd vss t0 t1 t2 t3 t4 t5 t6 x1p x1n pbias nbias na nb")

    # ---- replica
    d.text()
    d.title("replica of M1: 0.437 uA/sq, bulk at its source, cross-quad")
    for name, gate, drain in (("XRA1", "na", "da"), ("XRB1", "nb", "db"),
                              ("XRB2", "nb", "db"), ("XRA2", "na", "da")):
        d.dev(name, [drain, gate, "rt", "rt"], "sg13_hv_pmos",
              f"w={um(WR)} l={um(LR)} ng={NGR}",
              "5 uA a side; sigma(Vos) 0.117 mV" if name == "XRA1" else "")
    d.title("replica tail: 3 x 3 stack of the pbias unit, 10 uA")
    for b in range(1, TAIL_N + 1):
        nodes = ["vdd"] + [f"tt{b}_{k}" for k in range(1, TAIL_N)] + ["rt"]
        for k in range(TAIL_N):
            d.dev(f"XRT{b}{k+1}", [nodes[k+1], "pbias", nodes[k], "vdd"],
                  "sg13_hv_pmos", "w=16u l=2u",
                  "pbias unit in a stack: ratio to M0/14 1.006" if b == 1 and k == 0 else "")

    # ---- mirror
    d.text()
    d.title("NMOS mirror: dI = I_b - I_a into ND, ND -> NS 1:1 out of vr")
    for name, drain in (("XNA1", "da"), ("XNB1", "db"), ("XNB2", "db"), ("XNA2", "da")):
        d.dev(name, [drain, "da", "vss", "vss"], "sg13_hv_nmos",
              f"w={um(WNA)} l={um(LNA)}",
              "I_a: 15 uA/sq, gm/Id 3.7, sigma(eps) 0.09 %" if name == "XNA1" else "")
    for name, drain in (("XND1", "db"), ("XNS1", "vr"), ("XNS2", "vr"), ("XND2", "db")):
        d.dev(name, [drain, "db", "vss", "vss"], "sg13_hv_nmos",
              f"w={um(WND)} l={um(LND)}",
              "dI: density of NA, so VDS(NB) ~ VDS(NA)" if name == "XND1" else "")

    # ---- diodes
    d.text()
    d.title(f"reference diodes: {NREF} fingers of the unit at vr, Iu = dI/{NREF}")
    d.dev("XMRD", ["vr", "vr", "vdd", "vdd"], "sg13_hv_pmos",
          f"w={um(WU * NREF)} l={um(LU)} ng={NREF}",
          f"{NREF} fingers of the unit, one draw for their area")

    # ---- filter
    d.text()
    d.title("gate-line filter: rhigh vr -> vg, corner near 30 kHz")
    string(d, "XRF", "rf", "vr", "vg", NRF, "rhigh", WRF, LRF,
           "no DC current: no drop, no 1/f noise")

    # ---- units
    d.text()
    d.title("unit sources: bit k owns 2^k units at sk, each its own instance")
    for k in range(7):
        for i in range(1, 2**k + 1):
            d.dev(f"XU{k}_{i}", [f"s{k}", "vg", "vdd", "vdd"], "sg13_hv_pmos",
                  f"w={um(WU)} l={um(LU)}",
                  f"{IU_NA:g} nA, gm/Id 4.8, sigma(I)/I ~0.8 %" if k == 0 else "")

    # ---- switches
    d.text()
    d.title("steering pairs (t_k = 1: group k to x1p) and bit inverters")
    for k in range(7):
        d.dev(f"XSP{k}", ["x1p", f"t{k}b", f"s{k}", "vdd"], "sg13_hv_pmos",
              f"w={um(WSW)} l={um(LSW)}", "on: cascode; off: VSG <= -1.5 V" if k == 0 else "")
        d.dev(f"XSN{k}", ["x1n", f"t{k}", f"s{k}", "vdd"], "sg13_hv_pmos",
              f"w={um(WSW)} l={um(LSW)}")
        d.dev(f"XIP{k}", [f"t{k}b", f"t{k}", "vdd", "vdd"], "sg13_hv_pmos",
              f"w={um(WIP)} l={um(LIP)}", "inverter: PMOS 2x wide, mid-rail trip" if k == 0 else "")
        d.dev(f"XIN{k}", [f"t{k}b", f"t{k}", "vss", "vss"], "sg13_hv_nmos",
              f"w={um(WIN)} l={um(LIN)}")

    d.text(".ends trimdac")

    return "\n".join(d.lines) + "\n"


def main():
    OUT.write_text(netlist())


if __name__ == "__main__":
    main()
