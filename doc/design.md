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
(4/222 of vdd, set by counts of one bar size) across its gates, and its difference current
dI = gm_r·dV·sqrt(1 - x²) feeds a diode of 128 unit fingers, so
Iu = dI/128 and LSB = 2·Iu/gm1 = 0.971·c·(Ir/I1)·dV/128: device ratios
times a fraction of vdd, with Vov1 cancelled. `cells/gen_trimdac.py` holds
each size's reason.

## 5 Polarity and currents

inp is M1's gate and x1p is M1's drain, so inp rising lowers M1's current,
x1p falls and outp (stage 2 inverts) rises. Cc and Rz run from outp to x1p
and from outn to x1n. In the common-mode loop, outputs rising raise vcms,
XM9 carries less, vcmfb falls, M3b/M4b sink less, x1 rises and the outputs
fall.

The branch currents at tt that the blocks are sized for are listed below.

| branch | current |
|---|---|
| bias reference (nbias, pbias) | 10 uA each |
| core tail M0 | 140 uA, 70 uA a side |
| trim DAC into each x1 | 1.43 uA at mid code |
| core loads, a side | 71.4 uA: about 12 uA in M3a (nbias), about 60 uA in M3b (vcmfb, set by the CM loop) |
| stage 2, a side | 200 uA |
| cmfb | 30 uA tail, 5.8 uA vref divider |
| trim DAC | 17.6 uA from vdd at code 127 |

## 6 Loops and references at design time

The beta multiplier forces VGS(XM1) = VGS(XM2) + Iref·Rb, so gm(XM1)·Rb =
2(1 − 1/√K) = 1 in strong inversion; the body effect of XM2's raised source
and moderate inversion make it 0.82 to 0.90 over the corners. At power-up
XSU pulls the start-up node ns up while the bias is off, and XSI then pulls
pbias down and nbias up. Once the bias runs, XSK holds ns near 10 mV and
XSI sits at VGS = −0.8 V.

These design-time figures come from the blocks' own benches in
`benches/blocks/`, on the schematic with an ideal bias stand-in unless
noted. They set the sizes; the signed-off figures are the datasheet's.

| figure | value | bench |
|---|---|---|
| CM loop unity-gain frequency, tt | 2.95 MHz | amp_cm |
| CM loop phase margin | 70 deg at tt, 66.7 deg or more at every corner | amp_cm |
| CM loop gain at 10 Hz, tt | 90 dB | amp_cm |
| gm(XM1)·Rb over the corners | 0.82 to 0.90 | bias_op |
| open-loop UGF and phase margin at tt, core and stage2 drawn and extracted | 17.3 MHz, 72.1 deg (61.8 deg at ff_cold) | amp_ac |
| Rz·gm6, core and stage2 extracted | 3.08 at tt, 2.41 to 3.64 over the corners | amp_ac |
| DAC LSB at tt, 27 C, 3.3 V, one-size divider | 64.08 uV | dac_lsb |
| DAC LSB temperature coefficient, -40 to 125 C, tt (mixed divider) | +56 ppm/K | dac_lsb |
| DAC LSB sigma, 40 mismatch samples, tt (mixed divider) | 0.32 % | dac_lsb |
| trim correction within 0.5 LSB after a 1 us ramp (mixed divider) | 27.5 us tt, 36.6 us ss_cold | the macro's startup |
| DAC and reference noise at the input, 100 kHz, code 127, tt (mixed divider) | 1.27 nV/rtHz | dac_noise |
| gate-line filter corner | 62 kHz tt, 37 kHz ss_cold | dac_noise |

"Mixed divider" marks a figure taken before the divider was rebuilt from
one bar size; the change moves dV by 0.07 % and was not run again for
these figures.

