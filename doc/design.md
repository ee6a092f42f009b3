# trimamp: block interfaces and first-cut sizing

The plan is in the architecture (blocks, ports, budgets, benches); this page
fixes the numbers that two blocks share, so that each block can be designed
on its own and still fit. Figures here are design targets at the typical
corner (tt, 3.3 V, 27 C), not results; results are in the README's table,
each with the run that made it.

## 1 Bias outputs (from `bias`)

The bias block gives every other block two lines:

| net | what it is | a mirror of it |
|---|---|---|
| nbias | gate and drain of the beta multiplier's diode-connected NMOS unit, sg13_hv_nmos W=8u L=2u, at Iref = 10 uA | any sg13_hv_nmos with L=2u carries 10 uA per 8 um of width |
| pbias | gate and drain of a diode-connected sg13_hv_pmos W=16u L=2u, at 10 uA | any sg13_hv_pmos with L=2u and its source at vdd carries 10 uA per 16 um of width |

The beta multiplier's K-pair is NMOS at the density of the second stage's
M5/M6 (L=2u, 1.25 uA per um of width), so gm6·Rb is fixed by the multiplier
and Rz·gm6 stays constant over process and temperature.

## 2 The rppd unit segment

`rppd w=1u l=3.5u b=0`, about 0.97 kOhm at tt. Rb is a series string of
these units in `bias`; Rz in `stage2` is made of the same unit, so the
compensation zero tracks 1/gm6.

## 3 vcmfb

The gate of the CMFB half of the first-stage loads (M3b/M4b, sg13_hv_nmos
L=2u), driven from a diode-connected NMOS of the same L in `cmfb`. Outputs
up, vcms up, vcmfb down.

## 4 Trim DAC

Code c (t6..t0, offset binary) puts c units Iu into x1p and 127-c into x1n.
The trim step referred to the input is 2·Iu/gm1; with gm1 ≈ 0.7 mS the
64 uV target needs Iu ≈ 22.4 nA, 2.85 uA for all 127 units.

The second cut sets Iu by a ratio, not by a mirror of the bias: a replica
of M1 (sg13_hv_pmos at M1's 0.437 uA/sq, L = 16 um, bulk at its source,
tail 10 uA from pbias) takes dV = 59.4 mV at 3.3 V from an rppd divider
(a fixed fraction of vdd) across its gates, and its difference current
dI = gm_r·dV·sqrt(1 - x²) feeds a diode of 128 unit fingers, so
Iu = dI/128 and LSB = 2·Iu/gm1 = 0.971·c·(Ir/I1)·dV/128: device ratios
times a fraction of vdd, with Vov1 cancelled. `cells/gen_trimdac.py` holds
each size's reason.
