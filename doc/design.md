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

The DAC is drawn in `layout/trimdac.py` (340 x 287 um). The 127 units and
the 128 fingers of the reference diode form one array of three rows of 87
columns, each device turned so that its width runs along the row. Unit 0
sits at the centre. The outer rows hold the groups of bits 1 to 6 in
point-symmetric pairs (row over row, column against mirrored column) with
22 diode fingers at each row's ends, and the middle row holds the other 84
diode fingers either side of unit 0, so every group's centroid and the
diode's lie on unit 0. A dummy unit closes each row, and one wide dummy
device (l = 10 um) lies under and over the array. N-tap strips run between
the rows, and three n-tap columns a side, in point-symmetric pairs, keep
every unit within 20 um of a well tie (LU.a). The steering pairs and bit
inverters stand in a column at the lower left, away from the gate line,
which leaves the array on the right through the rhigh filter. The replica
cross-quad, its tail stack and the NMOS mirror (NA NB NB NA, ND NS NS ND)
are stacked on the right. The divider lies along the bottom as two rows of
111 bars with a dummy at each end, R_top in the upper row and R_bot in the
lower one, with R_mid's four bars at the centre of the two rows.

The table below gives the pins.

| pin | edge, metal |
|---|---|
| t6..t0 | bottom, Metal4 |
| x1p, x1n | top, Metal4, side by side about the cell's axis |
| pbias, nbias | right, Metal3 |
| vdd, vss | Metal5 straps across the top and the bottom, 6 um and 7 um wide |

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


## 7 Benches

Every sign-off bench is a plain deck in `benches/` that `signoff` runs with
the models, corner and seed; a post script (`benches/post.py`) turns its
tables into figures. Each drives the inputs from the 5 kOhm bridge on its
own supply (2.5 kOhm Thevenin a side at vdd/2), loads each output with
5 pF and reads the bias current as v(nr) over the rig's Rb replica. The
table gives what each does and what it prints.

| bench | set-up | figures |
|---|---|---|
| ac | open loop, DC servo (closed at DC, open above 1e-6 Hz), code 64 | gain_db, ugf_mhz, pm_deg; vod_mv, vocm_mv, ib_ua at the operating point |
| cmloop | the five blocks wired as the top, vcmfb split between cmfb's diode and the core's loads; Middlebrook's double injection (a series voltage, then a shunt current) | the CM loop's gain, UGF and phase margin; vod_mv, vocm_mv, ib_ua |
| noise | two copies, the bridge noisy (the row) and noiseless (the amplifier alone), code 127, each read over its own input source | en_100k_nv, en_1k_nv, en_100k_amp_nv; vod_mv, ib_ua |
| supply | the gain -10 loop of main, supplies ramped in 10 us, the bridge and the code on their own sources; averaged from 150 to 200 us | idd_ma of the macro's pin alone |
| startup | the gain -10 loop, code 127; an operating point at the full supply gives the bias and the output at this corner; then 1 us and 1 ms ramps from 0 V, timed from the ramp's end; vocm against vdd/2, the bias within 2 %, vod within 0.5 LSB at the input (352 uV at the output), each held to the end | settle_us (the worse ramp), settled flags, ib_ua |
| main | 22.5 kOhm in behind the bridge's 2.5 kOhm, 250 kOhm back (gain -10), supplies ramped in 10 us, bridge steps of +-5 mV at 150 and 250 us, code 127 | gain_err_pct, vocm_err_mv, trim_mv (the correction at zero input, over the noise gain 11) |
| dac | the servo nulls the output at codes 0, 1, 2, 4, 8, 16, 32, 64, 63 and 127 at 27 C, 3.3 V; the offset is minus the servo's input; the 128 codes by superposition of the single bits | range_mv, step_uv, lsb_uv, superposition_uv (the sum's error at 63 and 127), vod_mv, ib_ua |
| psrr | two copies at codes 64 and 127; 1 V AC on vdd, then 1 V AC differential at the input, divided at 1 Hz and 10 kHz | psrr_dc_*, psrr_10k_* |
| cmrr | two copies at codes 64 and 127; 1 V AC common mode, then differential; 20 mismatch samples at tt | cmrr_dc_*, cmrr_10k_* |
| swing | the gain -10 loop, DC sweep of the bridge signal +-400 mV in 0.5 mV steps, code 64 | the output range where the incremental gain stays within 1 % of its value at zero |
| slew | the gain -10 loop, a 4 V differential output step each way (5 ns edges through the bridge) | the largest dV/dt over 10 ns and the 20 to 80 % slope of the slower edge |
| settle | the gain -10 loop, a 100 mV differential output step each way | the time until the output stays within 0.1 % (100 uV) of its final value |
| trim | command bench: one ngspice process a mismatch sample, the sign-only search at 27 C, 3.3 V, then the trimmed offset at -40, 27 and 125 C (12 operating points) | offset_uv, untrimmed_uv, drift_uvc, trimmed_uv, trimmed_m40_uv, trimmed_125_uv, ib_ua |
| trim_curves | the trim bench with `--curves` (benches/datasheet.toml, outside CI): 10 more points a sample, code 0, 127 and each single bit, and the trimmed code at 3.0 and 3.6 V | as trim, and offset_3v0_uv, offset_3v6_uv, lsb_uv, step_uv, range_mv, superposition_uv |
| model | command bench: the block simulation at code 0 and each single-bit code, then the error-and-noise model | sigma_uv and the model's other figures |
| logic | command bench in Icarus: the engine's self-checking bench on the 179 vectors of tests/cases/selftrim_vectors.txt, and the reset test with every input x until reset | failures, reset_unknown |
| selftrim | the whole macro with the engine in d_cosim, in main's gain -10 loop, from power-up; vdd on a ramp of tramp (1 ms, or 50 us for the fault's short run); order 0 dvdd first, the clock from halfway up the ramp; order 1 vdd first, dvdd at 600 us and the clock 10 us later; clk 1 MHz, 20 ns edges through 1 kOhm; cal raised before ready | done, cal_us, offset_uv (vod/11 from 10 to 20 us after done), ib_ua, vocm_mv, code |

The drawn blocks' own benches (`benches/core.sp`, `bias.sp`, `stage2.sp`,
`cmfb.sp`) hold one block with a bias stand-in or, for the bias, its
mirror loads. The design-time benches in `benches/blocks/` size the
blocks and are not part of the sign-off.
