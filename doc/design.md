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

The step is set by a ratio, not by a mirror of the bias: a replica of M1
(sg13_hv_pmos at M1's 0.437 uA/sq, L = 16 um, bulk at its source, tail
10 uA from pbias) takes dV across its gates (na, nb, input ports of the
DAC), and its difference current dI = gm_r·dV·sqrt(1 - x²) feeds a diode
of 128 unit fingers, so Iu = dI/128 and LSB = 2·Iu/gm1 =
0.971·c·(Ir/I1)·dV/128: device ratios times dV, with Vov1 cancelled.
`cells/gen_trimdac.py` holds each size's reason.

dV comes from the reference block `vref` (section 4.1), so the step does
not follow the supply.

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
are stacked on the right, and na and nb leave the right edge side by side
from the quad's bands.

The table below gives the pins.

| pin | edge, metal |
|---|---|
| t6..t0 | bottom, Metal4 |
| x1p, x1n | top, Metal4, side by side about the cell's axis |
| pbias, nbias | right, Metal3 |
| na, nb | right, Metal3, side by side (1.2 um apart), equal trunks |
| vdd, vss | Metal5 straps across the whole width at the top (vdd, 7 um) and the bottom (vss, 6 um) |

### 4.1 Reference (vref)

`vref` (ports vdd, vss, na, nb) is a Brokaw cell on npn13G2. Q2 and Q1 share
the base line vbl; a PMOS mirror of 8:1 puts eight times Q1's current
through Q2, and Q1's units are eight times as large (Nx = 8), so the
density ratio is 64 and dVBE = UT ln 64 across R1. Pout, driven from Q1's
collector, feeds one regulated string vdd → na → R_mid → nb → R_x → vbl →
R_div → vss, so

dV = v(na) − v(nb) = vbl · N_mid/N_div = vbl · 2/33.5,
vbl = VBE2 + G·dVBE, G = (1 + 8)·N2/N1 ≈ 3.5.

Every resistor is the same rppd bar (w = 1 um, l = 28.7 um), so dV is a
bandgap voltage times a ratio of counts: the sheet corner, a width bias
and tc1 cancel. N2/N1 leaves dV slightly falling with temperature, against
the DAC chain's slightly rising one. The kit draws each HBT instance's
emitter area with a 10 % sigma whatever its size, which a bandgap carries
to vbl with its PTAT gain; 24 units a side and the mirror's share of the
density ratio keep sigma(dV) at 0.24 % over 20 samples (0.34 % over 100),
against 1.92 % for one unit against eight. NMOS cascodes, biased from a
PMOS follower of vbl, hold the collectors near the base line, because the
HBT model's weak avalanche at 1.6 V of collector-base voltage moved dV by
2.2 % at ff_hot. A Miller capacitor of 0.86 pF from Q1's collector to na
sets the loop's 36 to 56 kHz crossing, and a weak start-up pulls Q1's
collector down until vbl rises. `cells/gen_vref.py` holds each size's
reason and types out the cell and the loop bench's copy of it.

The figures below come from the block's design benches
(`benches/blocks/vref.toml`, schematic), each at the corner's own supply
and temperature, with the DAC's replica quad and tail as the load.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | bench |
|---|---|---|---|---|---|---|
| dV, mV | 59.06 | 59.98 | 59.40 | 59.55 | 58.39 | vref_op |
| common level of na, nb, V | 1.520 | 1.544 | 1.526 | 1.533 | 1.502 | vref_op |
| supply current, uA | 7.23 | 6.12 | 7.21 | 7.74 | 8.89 | vref_op |
| dV from 3.0 to 3.6 V, % | 0.0009 | 0.0003 | 0.016 | 0.0007 | 0.009 | vref_line |
| within 0.3 % after a 1 us ramp, us | 13.9 | 9.4 | 16.9 | 10.6 | 14.0 | vref_start |
| loop phase margin, deg | 82 | 90 | 81 | 82 | 76 | vref_loop |
| noise of dV at 100 kHz, nV/rtHz | 22.9 | 20.0 | 25.4 | 21.1 | 26.5 | vref_noise |

At the seven corner crossings of `benches/crossings.toml` (vref_op and
vref_start, the same benches) dV stays within 58.38 to 59.98 mV and
settles within 17.1 us after a 1 us ramp; the macro's `dac` there keeps
the range at 4.031 mV or more and the step at 64.38 uV or less, at 27 C
and 3.3 V and at each crossing's own supply and temperature (on 7ce68c2).

The block is not drawn yet: its 48 HBT units would stand as a common-centroid
array (Q1 and Q2 units interleaved), with R_mid's three strings and R_div
as interdigitated bars, and it carries estimated wire loads until then.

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
| trim DAC | 15.7 uA from vdd at code 127 |
| reference (vref) | 7.2 uA, about 4 uA of it in the output string |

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
| DAC step, tt, 27 C, 3.3 V, drawn DAC extracted, dV from a 59.3 mV stand-in (15 kOhm a side) | 63.92 uV | dac_lsb |
| the same at each corner's own supply and temperature | 63.63 to 64.27 uV | dac_lsb |
| DAC and reference-input noise at the input, 100 kHz, code 127, tt, extracted | 1.19 nV/rtHz | dac_noise |
| gate-line filter corner, tt | 62.9 kHz | dac_noise |
| DAC settled after a 1 us ramp, tt (the stand-in at full level from the start) | 33.1 us | dac_settle |

The DAC's own benches drive na and nb from a stand-in of the reference,
so their step carries no reference error; the macro's benches carry the
reference itself.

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
| selftrim | the whole macro with the engine in d_cosim, in main's gain -10 loop, from power-up; vdd on a ramp of tramp (1 ms; 50 us in `make selftrim-samples`); order 0 dvdd first, the clock from vdd = 2.55 V on the ramp; order 1 vdd first, dvdd at 600 us and the clock from vdd = 2.55 V; clk 1 MHz, 20 ns edges through 1 kOhm; cal raised before ready | done, cal_us, offset_uv (vod/11 from 10 to 20 us after done), ib_ua, vocm_mv, code |

The drawn blocks' own benches (`benches/core.sp`, `bias.sp`, `stage2.sp`,
`cmfb.sp`) hold one block with a bias stand-in or, for the bias, its
mirror loads. The design-time benches in `benches/blocks/` size the
blocks and are not part of the sign-off.

## 8 Drawn blocks

Each drawn block is a KLayout script in `layout/` that places the kit's
PCells (library SG13_dev) and draws the wires as boxes. It is run by
`$PYTHON_EXE` and writes `build/gds/NAME.gds`; `layout/lef.py` then writes
the abstract `build/lef/NAME.lef`. Units are um. Every transistor is wired
alike: Metal1 and a Metal2 strip on each source and drain strip, a poly bar
under the fingers with a contact and a Metal2 strip on each finger, and
Metal3 buses across each row that take a Via2 from the strips of their net.
Trunks at the row ends join the rows. A substrate-tie ring (ptap1, 1 um)
runs around every block, and the boundary (prBoundary) lies 0.5 um outside
it. The floorplans are listed below, bottom to top.

| block | floorplan |
|---|---|
| core | Rs as a cross-quad of rppd bars (RS3A RS4A over RS4B RS3B) with a dummy row over and under, then a substrate-tie strip; the loads, M4A M3A M4B M3B from the axis outwards in each half (ABBA) with a dummy finger at each row end; the 4 x 6 input pair (D D D D D D / D A B B A D / D B A A B D / D D D D D D) with an n-tap strip under and over every row; the tail M0 on the axis; Ccm above it. The four Rcm units (P2 N2 N1 P1) stand on the right at full height with a dummy bar each side. |
| bias | Rb as 13 vertical rppd bars (dummy, 11 in series, dummy); the NMOS row D A A M A A D with the start-up's XSK and XSI at its right end; one n-well at vdd holding the PMOS row D P1 P2 P2 P1 D, an n-tap strip and the start-up pull-up XSU. Metal4 trunks join the rows. |
| stage2 | The two Cc side by side with the four Rz segments between them; a substrate-tie strip; the x1 buses; the NMOS row (M5/M6); a substrate-tie strip; the PMOS row (M7/M8) in its n-well between two n-tap strips; the pbias bus. Each row is 20 units of two fingers, M5 (M7) in the odd columns from the left and M6 (M8) in the even ones, so the row maps onto itself about the axis (x = 0) with the sides exchanged. |
| cmfb | One stack mirrored about a vertical axis: the two rppd strings, a substrate-tie strip, the diodes XMD1 (left) and XMD2 (right), the pair as D A B B A D in its own well at tc, and the tail XM11 in its well at vdd. The vref divider stands on the right as four rhigh bars (dummy, XRREF1, XRREF2, dummy), whose height sets the cell's. |

The x1 bands of the core's load row are ordered so that x1p and x1n lie
mirrored about the vss band, and the nbias and vcmfb buses run on past the
x1n trunk so that they cross both x1 trunks alike. rs3 and rs4, which cross
between the Rs rows, take the same path mirrored (a Via1, a Metal2 column,
a Metal3 jog), so both sides of Rs see the same metals and the same cuts.

## 9 Pins and abstracts

Every port is a strap of its net's metal that reaches the boundary, with the
same box on the metal's pin purpose (datatype 2) and the port's label on it.
The LEF written by `layout/lef.py` takes each pin from these boxes alone,
gives it the direction and use of the block's table in `lef.py`, sets SIZE
to the drawn cell and covers the whole cell with an obstruction on every
metal from Metal1 to TopMetal2, drawn or not, cut back only where a pin
sits: a chip net routed over a block would couple into its inputs and x1,
and the engine's power grid rings on both top metals. Inputs leave
the left edge and outputs the right one, so that in the macro the core
(next to the inputs) and stage2 (next to the outputs) face each other with
x1 between them. x1p lies under x1n on both edges, so the two x1 nets run
side by side with equal lengths. vdd leaves the top edge and vss the bottom
one. Stage 2 draws 0.4 to 0.6 mA, so its supplies are 4 um straps on the
axis with via arrays; the other blocks draw 160 uA or less. A block drawn
later (the trim DAC) follows the same convention.

The pins of the five blocks are listed below. Position is the pin's centre
along its edge, from the boundary's lower or left corner.

| block | pin | edge | layer | width (um) | position (um) | direction | use |
|---|---|---|---|---|---|---|---|
| core | vdd | top | Metal4 | 3.00 | 47.91 | INOUT | POWER |
| core | vss | bottom | Metal1 | 4.00 | 3.50 | INOUT | GROUND |
| core | inp | left | Metal3 | 1.80 | 86.55 | INPUT | ANALOG |
| core | inn | left | Metal3 | 1.80 | 92.25 | INPUT | ANALOG |
| core | x1p | right | Metal3 | 1.80 | 83.70 | OUTPUT | ANALOG |
| core | x1n | right | Metal3 | 1.80 | 95.10 | OUTPUT | ANALOG |
| core | pbias | left | Metal3 | 3.00 | 164.00 | INPUT | ANALOG |
| core | nbias | left | Metal3 | 1.00 | 40.60 | INPUT | ANALOG |
| core | vcmfb | left | Metal3 | 1.00 | 33.80 | INPUT | ANALOG |
| core | outp | right | Metal2 | 1.00 | 227.50 | INPUT | ANALOG |
| core | outn | right | Metal3 | 1.00 | 225.80 | INPUT | ANALOG |
| core | vcms | top | TopMetal1 | 10.10 | 90.55 | OUTPUT | ANALOG |
| bias | vdd | top | Metal4 | 1.00 | 26.00 | INOUT | POWER |
| bias | vss | bottom | Metal1 | 2.00 | 2.50 | INOUT | GROUND |
| bias | pbias | top | Metal4 | 1.00 | 21.00 | OUTPUT | ANALOG |
| bias | nbias | top | Metal4 | 1.00 | 10.00 | OUTPUT | ANALOG |
| stage2 | vdd | top | Metal4 | 4.00 | 85.50 | INOUT | POWER |
| stage2 | vss | bottom | Metal5 | 4.00 | 85.50 | INOUT | GROUND |
| stage2 | x1p | left | Metal3 | 1.00 | 83.00 | INPUT | ANALOG |
| stage2 | x1n | left | Metal3 | 1.00 | 84.60 | INPUT | ANALOG |
| stage2 | outp | right | Metal3 | 1.60 | 88.80 | OUTPUT | ANALOG |
| stage2 | outn | right | Metal3 | 1.60 | 94.00 | OUTPUT | ANALOG |
| stage2 | pbias | left | Metal3 | 1.00 | 121.60 | INPUT | ANALOG |
| cmfb | vdd | top | Metal2 | 1.00 | 36.00 | INOUT | POWER |
| cmfb | vss | bottom | Metal1 | 2.00 | 2.50 | INOUT | GROUND |
| cmfb | vcms | left | Metal3 | 0.80 | 66.00 | INPUT | ANALOG |
| cmfb | vcmfb | left | Metal3 | 0.80 | 64.60 | OUTPUT | ANALOG |
| cmfb | pbias | left | Metal3 | 1.50 | 89.30 | INPUT | ANALOG |
| cmfb | nbias | left | Metal3 | 0.80 | 92.70 | INPUT | ANALOG |
| trimdac | vdd | left and right | Metal5 | 7.00 | 284.00 | INOUT | POWER |
| trimdac | vss | left and right | Metal5 | 6.00 | 3.50 | INOUT | GROUND |
| trimdac | t6 .. t0 | bottom | Metal4 | 0.40 | 2.20 to 7.30, 0.85 apart | INPUT | SIGNAL |
| trimdac | x1p | top | Metal4 | 1.00 | 169.25 | OUTPUT | ANALOG |
| trimdac | x1n | top | Metal4 | 1.00 | 171.75 | OUTPUT | ANALOG |
| trimdac | pbias | right | Metal3 | 0.80 | 272.40 | INPUT | ANALOG |
| trimdac | nbias | right | Metal3 | 0.80 | 274.90 | INPUT | ANALOG |
| trimdac | na | right | Metal3 | 0.80 | 234.90 | INPUT | ANALOG |
| trimdac | nb | right | Metal3 | 0.80 | 236.90 | INPUT | ANALOG |

The trim DAC's x1p and x1n leave its top edge 2.5 um apart, mirrored about
its axis, so that the DAC placed under the x1 nets between core and stage2
feeds both with equal lengths; t6..t0 leave its bottom edge at its left
corner, next to the level shifters' place in the macro.

## 10 Rule, matching and abstract counts

Each drawn block's `rules` bench runs `layout/rules.py` on its GDS, its LEF
and the extracted netlist that the sign-off simulates, and prints counts
that rows of `signoff/lib/rules.toml` hold at zero. A count that cannot be
computed (a missing or unreadable file, a top cell that is not the
netlist's, a declared set that is not found, two labels on one net) ends the
script with a message and no counts.

The rule counts read the GDS flattened, from the drawing datatypes, with
the shapes of a layer merged. They use the derived layers of "SG13G2 Layout
Rules" (Rev. 0.4, section 4.2): PWell is NOT (NWell OR PWell:block) OR
PWell:drawing, nSD is NOT (pSD OR nSD:block) OR nSD:drawing, N+Activ is
Activ AND nSD, and a substrate tie is Activ AND pSD inside PWell. The table
below gives each count.

| count | rule | what is counted |
|---|---|---|
| lub_violations | LU.b (section 7.2.2) | each connected part of N+Activ in PWell that lies farther than 20 um from every substrate tie, the distance Euclidean to 2 nm; lub_nplus_regions and lub_tie_regions are printed beside it and judge nothing |
| mN_wide_space | M1.e, Mn.e (sections 5.16, 5.17) | facing edge pairs closer than 0.22 um (Metal1) or 0.24 um (Metal2..5) where one edge belongs to a part wider than 0.30 um (Metal1) or 0.39 um and runs along the other for more than 1.0 um |
| mN_wide10_space | M1.f, Mn.f | the same with 0.60 um, wider than 10 um, run above 10 um |
| tm2_wide_space | TM2.bR (section 5.25) | the same on TopMetal2 with 5.0 um, wider than 5.0 um, run above 50 um, inside IND regions too |

The wide part of a layer is what survives shrinking it by half the width
limit and growing it back, so a line exactly at the limit is not wide. The
space is measured square to the edges and shielded as KLayout shields: a
line hidden along its whole run behind a nearer one is not measured, and a
shorter shape between two lines does not split their run.

The matching counts find every MOS gate (GatPoly over Activ) and every
resistor body (PolyRes) in the GDS, with the nets it connects from the
block's own connectivity (diffusion, poly, contacts, metals and vias) and
the labels of the top cell. Inner nets that a set needs are labelled on
their metal's text purpose (the core's tail, s3 and s4; the cmfb's tc, nd2,
sd1 and sd2). Each block declares its sets once, in `rules.py`, by what
each device connects. The counts are listed below.

| count | what is counted |
|---|---|
| centroid_sets_off | common-centroid sets whose groups' gate-area centroids differ by more than 0.01 um |
| mirror_sets_off | mirrored sets whose first group, reflected about the vertical axis of the whole set, is not the second to 0.01 um |
| end_dummies_missing | declared ends (left, right, below, above) of a set where an outer unit has no dummy within 5 um beside it, one per end |
| dac_groups_off | DAC groups whose gate-area centroid lies more than 0.01 um from that of t0's single unit |
| pair_caps_off | differential pairs of nets whose total capacitance in the extracted netlist differs by more than 2 % of the larger; pair_caps_worst_pct is printed beside it |
| lef_pins_no_direction, lef_pins_no_use | LEF pins without DIRECTION or USE |
| lef_pins_no_access | LEF pins none of whose shapes has a straight way to the boundary clear of the cover on its layer |

The declared sets follow the architecture's matching table, as below.

| block | sets |
|---|---|
| core | pair M1/M2 (centroid, dummies at all four sides), loads M3A/M4A and M3B/M4B (centroid, dummies at the row ends), Rs (centroid, dummy rows), Rcm (centroid, dummy bars); pairs inp/inn and x1p/x1n |
| bias | XM1 against XM2A..D and XP1 against XP2 (centroid, dummies at the row ends), Rb (dummy bars) |
| stage2 | M5/M6, M7/M8 and Rz (mirrored); pairs x1p/x1n and outp/outn |
| cmfb | XM9/XM10 (centroid, dummies), XMD1/XMD2 and their strings (mirrored), the vref bars (dummies) |
| trimdac | bits 1 to 6 (PMOS with drain on s1..s6 and gate vg) and the diode fingers (drain and gate on vr) against t0's unit, the array (dummies at all four sides); pair x1p/x1n |

A resistor group is written as the bars in series from a net, followed
through unlabelled nets that join exactly two bars. The counts run on the
signed-off GDS in a few seconds. pytest covers the counting code on small
layouts, netlists and LEF files drawn in the tests.
