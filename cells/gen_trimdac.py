#!/usr/bin/env python3
"""Type out cells/trimdac.sp, the 7-bit offset-binary current trim DAC of trimamp.

Run from the project root:  python3 cells/gen_trimdac.py  (writes cells/trimdac.sp)

The netlist is regular (127 unit sources, 32 reference units, 14 resistor
serpentines), so this script writes it; the reasons for the sizes are here, and the
important ones are repeated beside the devices in the output.

Circuit (all sg13_hv, IHP SG13G2):

  pbias -> XMR (PMOS, L=2u, source at vdd): Iref = 10 uA * WREF/16u  ~ 2.8 uA
        -> NMOS 4:1 mirror (4 diode units : 1 sink unit)       ~ 0.72 uA
        -> diode array of NREF = 32 unit PMOS (node vr)  : 22.4 nA per unit
        -> rhigh string (14 serpentines) + cmim to vdd: RC low-pass (node vg)
        -> 127 unit PMOS sources (gates on vg), 2^k units per bit k
        -> per bit a PMOS steering pair, to x1p (bit set) or x1n (bit clear)
  t_k -> hv CMOS inverter -> tkb; tkb drives the x1p switch, t_k the x1n one.

  Iu = 10 uA * (WREF / 16 um) / (KN * NREF)   with KN * NREF = 128.
  WREF is the ONE size that sets Iu (and so the trim LSB 2*Iu/gm1).
"""

import pathlib

# ---------------------------------------------------------------- sizes ----
# Unit current and the one knob that sets it.
IU = 22.4e-9          # target unit current: LSB 2*Iu/gm1 = 64 uV at gm1 = 0.7 mS
KN = 4                # NMOS mirror ratio (4 diode units : 1 sink unit)
NREF = 32             # unit PMOS in the reference diode array
# WREF: width of the pbias mirror (L=2u like the bias diode w=16u at 10 uA).
# Iu = 10 uA * WREF/16u / (KN*NREF): 4.59u would give 2.87 uA -> 22.4 nA on
# paper; the dac_codes bench measured 22.95 nA with 4.59u at tt (the XMR and
# NMOS mirrors sit at a higher VDS than their diodes), so WREF = 4.48u, which
# measures 22.41 nA at tt. Retune this when gm1 moves:
# Iu scales linearly with WREF.
# In the whole macro (the dac bench at 27 C, 3.3 V) 4.48u gave an LSB of
# 66.51 uV at tt, 64.77 ss and 68.70 ff: gm1 there is below 0.7 mS. 4.31u
# puts tt at 64 uV, the middle of the 63.0..65.0 window; ss and ff stay
# 2.6% below and 3.3% above it, since this first cut mirrors Iu from the
# bias (LSB proportional to Vov1, as the architecture says).
WREF = 4.31

# Unit PMOS source, W/L = 0.4u/45u, its own instance each (own mismatch draw).
#  - current density 22.4 nA/(W/L=0.0089) = 2.5 uA/sq: strong inversion,
#    gm/Id ~ 4.8 (measured), which keeps the thermal current noise of all 127
#    units at code 127 at 0.46 pA/rtHz at 100 kHz (dac_noise, tt; target
#    <= 0.5), where a weak-inversion unit would give ~sqrt(2qI) = 0.95;
#  - area 18 um^2: sigma(VT) = 4.5 mV*um/sqrt(18) = 1.06 mV, times gm/Id 4.8
#    gives sigma(I)/I ~ 0.5 % from VT alone; the 10-sample carry sigma of
#    0.087 LSB (dac_codes, tt) implies ~0.8 % (budget 2 %);
#  - L = 45u puts ro*Id in the 1e4 V range: full-scale current moves ~0.01 %
#    for x1 from 0.7 to 1.0 V; VSG ~ 1.05 V, Vdsat ~ 0.45 V; the drain sits
#    at the steering node (about the on switch's VT), VSD >= 1.5 V at ss_cold;
#  - gate area 127*18 um^2 adds ~8 pF of gate capacitance to the filter node.
WU, LU = 0.4, 45.0

# NMOS 4:1 mirror between Iref and the PMOS reference diode array.
#  w=2u l=20u: 0.72 uA per unit is 7 uA/sq, Vov ~ 0.4 V (gm/Id ~ 4.5) so the
#  ratio error is sigma ~ 7/sqrt(40)*4.5 ~ 0.5 % per unit; L=20u keeps the
#  VDS mismatch (diode ~1.05 V, sink ~2.2 V) error small.
WN, LN = 2.0, 20.0

# Steering switches: sg13_hv_pmos w=1u l=0.5u, bulk at vdd (one n-well for
# the whole PMOS array). On: gate at 0 V, source (steering node) rises to
# about VT (with body effect) + a little (1.3..1.5 V at ss_cold): acts as a
# cascode, its noise and mismatch do not reach x1. Off: gate at vdd,
# VSG <= -1.5 V. Units keep VSD >= 1.5 V at ss_cold, far above Vdsat.
WSW, LSW = 1.0, 0.5

# Bit inverter (static levels, no speed needed): PMOS w=1u l=0.4u (minimum L)
# and NMOS w=0.5u l=0.45u (minimum L); the mobility ratio ~4 puts the trip
# point near vdd/2 with the PMOS twice as wide.
WIP, LIP = 1.0, 0.4
WIN, LIN = 0.5, 0.45

# RC filter of the gate line: rhigh bars under a cmim plate, both in one
# ~141 um x 141 um footprint (cmim sits on Metal5/TopMetal1 above the poly).
#  - rhigh w=0.5u (Rhi.a minimum) bars of l=130u, 1360 ohm/sq: 384 kOhm a
#    bar; 140 bars at a 1 um pitch -> 54 MOhm. No DC current flows in it
#    (gates only), so it drops no voltage and makes no 1/f noise.
#  - written as NSEG = 14 serpentines of 10 bars (b = 9 bends, the kit's
#    meander form), not as 140 b=0 instances: 140 zero-current instances left
#    the operating point near-singular (gmin stepping at every op, 9 s an op
#    at ss_cold with mismatch). If this block is ever drawn, mind the PCell
#    trap in "Traps of the tools and the kit" (segments that overlap) and check the
#    meander, or draw b=0 bars joined in metal.
#  - cmim: 4 plates of 70u x 70u (MIM.g: max 5625 um^2 a device), 7.35 pF
#    each, 29.4 pF, from vg to vdd so VSG of the units holds when vdd moves
#    and the units start off (VSG = 0) at power-up rather than fully on.
#  - plus the units' gate capacitance (~8 pF: a scratch ac run gave 56 fF
#    for one 0.4u/40u unit in saturation, 3.5 fF/um^2).
#  corner f = 1/(2 pi R C) ~ 1/(2 pi * 54M * 37.5p) ~ 79 Hz on paper;
#  measured 70 Hz at tt, 45 Hz ss_cold, 126 Hz ff_hot (rhigh -25 % at bcs and
#  -23 % at 125 C). The architecture asks for < 100 Hz: met at tt, not at
#  ff_cold/ff_hot; a lower corner costs more than this ~141 um square.
#  Time constant 2.3 ms: the DAC current is within 1 % some 13.5 ms after a
#  supply ramp (units start off, vg follows vdd through the cmim).
NSEG, BENDS, WBAR, LBAR = 14, 9, 0.5, 130.0
NBAR = NSEG * (BENDS + 1)
NCAP, WCAP, LCAP = 4, 70.0, 70.0

# Wire-load estimates (fF). 0.2 fF/um of Metal2 routing.
C_X1 = 30.0           # x1p, x1n: ~150 um from the DAC to the core's load nodes
C_VG = 40.0           # gate line across the 127 unit columns (~200 um)
C_VR = 10.0           # reference diode array gate/drain strap (~50 um)
C_NR = 5.0            # NMOS mirror gate strap
C_T = 10.0            # each t_k / tkb line (~50 um)
PITCH_U = 1.2         # um per unit column along the steering node strap


def fmt(x):
    return f"{x:g}u"


def main():
    out = []
    w = out.append
    w("* trimdac: 7-bit offset-binary current trim DAC of trimamp (IHP SG13G2, sg13_hv)")
    w("* GENERATED by cells/gen_trimdac.py -- do not edit; edit the script and rerun it.")
    w("* The script holds the reasons for the sizes; the main ones are repeated here.")
    w("*")
    w("* Code c = t6..t0 puts c units Iu into x1p and 127-c into x1n (offset binary),")
    w("* so I(x1p)+I(x1n) = 127*Iu for every code and I(x1p)-I(x1n) = (2c-127)*Iu.")
    iref = 10e-6 * WREF / 16.0
    w(f"* Iu = 10 uA * (WREF/16u) / ({KN}*{NREF}); WREF = {WREF:g}u (XMR) is the ONE size")
    w(f"* that sets Iu: {iref*1e6:.3f} uA / {KN*NREF} = {iref/(KN*NREF)*1e9:.2f} nA on paper; 4.48u"
      " measured 22.41 nA at tt in")
    w("* benches/blocks/dac_codes.sp (the mirrors' outputs sit at a higher VDS than"
      " their diodes). Iu scales with WREF.")
    rbar = 1360.0 * LBAR / (WBAR - 0.04)
    # kit: leff = (b+1)*l + (2/kappa*weff + ps)*b, kappa 1.85, ps 0.18u
    lseg = (BENDS + 1) * LBAR + (2 / 1.85 * (WBAR - 0.04) + 0.18) * BENDS
    rseg = 1360.0 * lseg / (WBAR - 0.04)
    rtot = NSEG * rseg
    ccap = NCAP * WCAP * LCAP * 1.5e-15
    cg = 127 * WU * LU * 3.5e-15
    fc = 1 / (2 * 3.141592653589793 * rtot * (ccap + cg))
    w(f"* Gate line filter: {NBAR} rhigh bars in {NSEG} serpentines ({rtot/1e6:.1f} MOhm) and {NCAP} cmim plates"
      f" ({ccap*1e12:.1f} pF) plus ~{cg*1e12:.0f} pF of unit gates:")
    w(f"* estimated corner ~{fc:.0f} Hz; MEASURED (dac_noise fc_hz): 70 Hz tt, 45 ss_cold, 66 ss_hot,")
    w("* 86 ff_cold, 126 ff_hot. Time constant 2.3 ms at tt: after a 10 us supply ramp the")
    w("* full-scale current is within 1 % at 13.5 ms and within 0.1 LSB at 17.7 ms.")
    w("* nbias is not used by this cut: the reference is taken from pbias, whose PMOS")
    w("* L=2u mirror at 2.8 uA matches better (A_VT 4.5 mV*um) than an NMOS L=2u")
    w("* mirror of nbias at the same current (7 mV*um). The port is kept for the")
    w("* architecture's interface.")
    w(".subckt trimdac vdd vss t0 t1 t2 t3 t4 t5 t6 x1p x1n pbias nbias")
    w("")
    w("* ---- reference: pbias -> Iref -> NMOS 4:1 -> 32-unit PMOS diode array (vr)")
    w(f"XMR nr pbias vdd vdd sg13_hv_pmos w={fmt(WREF)} l=2u"
      f" ; IU KNOB: Iref = 10uA*W/16u = {iref*1e6:.2f} uA; L=2u as the bias diode w=16u at 10 uA")
    for i in range(1, KN + 1):
        w(f"XMND{i} nr nr vss vss sg13_hv_nmos w={fmt(WN)} l={fmt(LN)}"
          f" ; diode unit {i}/{KN} of the 4:1 mirror, 7 uA/sq, gm/Id ~4.5, L=20u for ro")
    w(f"XMNS vr nr vss vss sg13_hv_nmos w={fmt(WN)} l={fmt(LN)}"
      " ; sink unit of the 4:1 mirror: Iref/4 into the reference diode array")
    for i in range(1, NREF + 1):
        w(f"XMRD{i} vr vr vdd vdd sg13_hv_pmos w={fmt(WU)} l={fmt(LU)}"
          f" ; reference diode unit {i}/{NREF}: same geometry and density as the sources")
    w("")
    w(f"* ---- gate-line RC low-pass: {NSEG} rhigh serpentines of {BENDS+1} bars vr -> vg,"
      " cmim vg to vdd")
    nodes = ["vr"] + [f"rf{i}" for i in range(1, NSEG)] + ["vg"]
    for i in range(NSEG):
        tail = (f" ; {BENDS+1} bars of {rbar/1e3:.0f} kOhm = {rseg/1e6:.2f} MOhm, w=0.5u (Rhi.a min),"
                " no DC current: no drop, no 1/f noise" if i == 0 else " ; filter serpentine")
        w(f"XRF{i+1} {nodes[i]} {nodes[i+1]} vss rhigh w={fmt(WBAR)} l={fmt(LBAR)} b={BENDS}{tail}")
    for i in range(1, NCAP + 1):
        w(f"XCF{i} vg vdd cap_cmim w={fmt(WCAP)} l={fmt(LCAP)}"
          " ; 7.35 pF plate over the rhigh bars (MIM.g max 5625 um^2); to vdd: VSG holds")
    w("")
    w("* ---- unit sources: bit k owns 2^k units (own instance each), drains at sk")
    w(f"* each w={fmt(WU)} l={fmt(LU)}: 2.5 uA/sq, gm/Id ~4.8 (noise), sigma(I)/I ~0.5 %"
      " (budget 2 %), ro*Id ~1e4 V")
    for k in range(7):
        for i in range(1, 2**k + 1):
            w(f"XU{k}_{i} s{k} vg vdd vdd sg13_hv_pmos w={fmt(WU)} l={fmt(LU)}"
              + (" ; unit source, 22.4 nA" if i == 1 else ""))
    w("")
    w("* ---- steering pairs (t_k = 1: group k to x1p) and bit inverters")
    for k in range(7):
        w(f"XSP{k} x1p t{k}b s{k} vdd sg13_hv_pmos w={fmt(WSW)} l={fmt(LSW)}"
          f" ; to x1p when t{k} high; on: gate 0 V, acts as a cascode; off: VSG <= -1.5 V")
        w(f"XSN{k} x1n t{k} s{k} vdd sg13_hv_pmos w={fmt(WSW)} l={fmt(LSW)}"
          f" ; to x1n when t{k} low")
        w(f"XIP{k} t{k}b t{k} vdd vdd sg13_hv_pmos w={fmt(WIP)} l={fmt(LIP)}"
          " ; bit inverter, static: minimum L, PMOS 2x wide for a mid-rail trip point")
        w(f"XIN{k} t{k}b t{k} vss vss sg13_hv_nmos w={fmt(WIN)} l={fmt(LIN)}"
          " ; bit inverter pull-down")
    w("")
    w("* ---- estimated wire loads (0.2 fF/um of Metal2)")
    w(f"CWX1P x1p vss {C_X1:g}f ; * wire-load estimate (~150 um to the core)")
    w(f"CWX1N x1n vss {C_X1:g}f ; * wire-load estimate (~150 um to the core)")
    w(f"CWVG vg vss {C_VG:g}f ; * wire-load estimate (gate line across the array)")
    w(f"CWVR vr vss {C_VR:g}f ; * wire-load estimate (reference array strap)")
    w(f"CWNR nr vss {C_NR:g}f ; * wire-load estimate (NMOS mirror gate strap)")
    for k in range(7):
        cs = 0.2 * (2**k * PITCH_U + 5.0)
        w(f"CWS{k} s{k} vss {cs:.1f}f ; * wire-load estimate (steering node strap, {2**k} unit(s))")
    for k in range(7):
        w(f"CWT{k} t{k} vss {C_T:g}f ; * wire-load estimate (bit line)")
        w(f"CWTB{k} t{k}b vss {C_T:g}f ; * wire-load estimate (inverted bit line)")
    w(".ends trimdac")
    path = pathlib.Path(__file__).resolve().parent / "trimdac.sp"
    path.write_text("\n".join(out) + "\n")


if __name__ == "__main__":
    main()
