# trimamp: datasheet

Offset-trimmed, fully differential bridge amplifier: a hard macro for
industrial and automotive pressure-sensor chips on IHP SG13G2 (sg13_hv MOS
only), 3.0 to 3.6 V, -40 to 125 C.

## 1 Description

trimamp amplifies the differential signal of a resistive Wheatstone bridge
(5 kOhm arms) with an input offset, after a one-time production trim at
27 C and 3.3 V, within 150 uV. It is a two-stage Miller amplifier with a
common-centroid PMOS input pair, a resistive-detector common-mode loop that
holds both outputs at half the supply, a constant-gm bias, and a 7-bit
offset-binary current trim DAC whose step is a ratio (a replica of the
input pair driven by a bandgap-referenced voltage from a Brokaw reference),
so that the step holds to 64 uV +- 1.5 % over process, supply and
temperature. In mode 0 the seven trim
bits are static levels that the chip holds after a tester's trim; in mode 1
an on-chip engine runs the same search itself, with a clocked comparator on
the outputs and switches that disconnect the bridge while it calibrates
(section 8). Five of its blocks (the core, the bias, the second stage,
the common-mode amplifier and the trim DAC) are drawn and simulated from
their extracted layouts; the reference and the self-trim mode's four
analog blocks are transistor netlists, and the engine is RTL.

Features, each with the section that gives its figure:
- input offset after trim at most 150 uV at 27 C, 3.3 V (5.1);
- DC gain above 89 dB and unity-gain frequency above 14 MHz at every corner
  (5.1), 5 pF on each output;
- input noise, the bridge included, under 15 nV/rtHz at 100 kHz at every
  corner (5.1);
- 0.65 mA from the supply at the typical corner (5.1);
- a trim range beyond +-4 mV in 127 steps of 64 uV at every corner's own
  supply and temperature (5.1), searched by a sign-only successive
  approximation (7);
- an error-and-noise model with parameters from block simulations (10);
- a self-trim mode: an on-chip engine runs the same search at the supply
  and temperature the part sees (8).

## 2 Block diagram

```
 t6..t0 ──► trimdac ──(2c-127)·Iu──► x1p, x1n
            Iu = gm_r·dV/128: replica of M1, dV from vref on na, nb
 vref: Brokaw (npn13G2), vbl ~ 1.02 V, dV = vbl·2/33.5 (rppd bars) ──► na, nb
                              │
 inp ─┐   core: M0 tail, M1/M2 PMOS pair (2x4 common centroid, dummies),
 inn ─┴─► M3a/M4a loads (nbias) ‖ M3b/M4b loads (vcmfb) ──► x1p, x1n
          detector Rcm (rhigh) ‖ Ccm (cmim) from outp, outn ──► vcms
                              │
 x1p, x1n ──► stage2: M5/M6 NMOS CS, M7/M8 PMOS loads,
              Cc (cmim) + Rz (rppd) from each output back to its x1 ──► outp, outn
 vcms ──► cmfb: error amp against vref = vdd/2 (rhigh divider) ──► vcmfb
 bias: beta multiplier, NMOS K-pair, Rb (rppd), start-up ──► pbias, nbias

 self-trim mode (mode 1):
 inp, inn pins ── calsw: sw_in ──► core inputs; sw_short to vdd/2; sw_x1, sw_out
 outp, outn ──► cmp: clocked latch, decision held, down-shifted ──► cmp_q
 ready: bias running, vdd above threshold, settled ──► ready (dvdd)
 clk, rst_n, mode, cal, t6..t0 ──► selftrim (RTL, dvdd) ──► code, switches,
     strobe ──► lshift x12 (dvdd to vdd) ──► trimdac, calsw, cmp; done, code_out
```

inp rising lowers M1's current, so x1p falls and outp rises. Code c puts c
DAC units into x1p and 127 - c into x1n: a larger code moves
v(outp) - v(outn) down, and the DAC's common-mode current does not change
with the code.

## 3 Pins

The macro's ports, in the order of `cells/trimamp.sp`:

| pin | direction | function |
|---|---|---|
| vdd | supply | 3.0 to 3.6 V |
| vss | ground | ground of both domains; the one substrate tie |
| dvdd | supply | 1.08 to 1.32 V: the engine and the low side of the level shifters |
| inp | input | non-inverting input (bridge output, common mode vdd/2), through sw_in |
| inn | input | inverting input, through sw_in |
| outp | output | non-inverting output, common mode vdd/2 |
| outn | output | inverting output |
| t0 .. t6 | input | trim code, offset binary, t6 the most significant bit; static CMOS levels of the dvdd domain, passed to the DAC in mode 0 |
| clk, rst_n, mode, cal | input | the self-trim mode's clock, reset, mode and start (section 8) |
| done, ready | output | the self-trim mode's end of search and the vdd domain's ready flag (section 8) |
| code_out0 .. code_out6 | output | the code the DAC takes |

The loads and ranges that a chip sees at these pins are given in the table
below. They come from the `pins`, `ac` and `cmloop` benches of `make
datasheet-benches` at the five corners (runs/datasheet-pins-ac-cmloop.md,
on 7048bda) and the design bench `dac_tpin` at tt, every one with the
five amplifier blocks extracted.

| pin | figure | value | run |
|---|---|---|---|
| inp, inn | input common-mode range: the offset within one trim step (64 uV) of its value at vdd/2 and the open-loop gain within 6 dB, 0.1 V steps | 0.5 to 2.1 V at every corner (0.35 to 2.55 V at tt; low end 0.3 to 0.5 V, high end 2.1 V at ss_cold to 3.0 V at ff_hot) | `pins` |
| inp | capacitance to ground at 100 kHz, inn held | 1.23 to 1.32 pF (1.27 pF at tt) | `pins` |
| outp, outn | largest load a side that keeps the differential phase margin at 55 deg and the CM loop's at 45 deg at every corner | 6 pF (55.9 and 66.6 deg at ff_cold; the differential margin is 53.7 deg there at 7 pF) | `ac`, `cmloop` at 6 pF; `ac` at 7 pF by hand at ff_cold, on 8424ed6 |
| t0 .. t6 | inside the macro, each level shifter's load: the DAC's bit inverter, one steering PMOS gate and the wire | 8.7 to 19.2 fF at tt | `dac_tpin`, tt |
| t0 .. t6 | at the pin: the engine's input, one standard-cell input and its wire once the engine is laid out | 2.3 fF for the library's sg13g2_buf_1 A pin | library |

At power-up the DAC takes code 0 while dvdd is absent (the level shifters
are held cleared), code 64 while rst_n holds the engine in reset, and
t6..t0 in mode 0 after reset.

## 4 Operating conditions

The conditions every figure of section 5 is taken under, unless its row
says otherwise:

| quantity | value |
|---|---|
| supply vdd | 3.0 to 3.6 V (corners: 3.0 V slow, 3.3 V typical, 3.6 V fast) |
| temperature | -40 to 125 C |
| process corners | tt with typical passives; ss with wcs passives; ff with bcs passives |
| source | 5 kOhm Wheatstone bridge on its own supply at vdd: 2.5 kOhm Thevenin a side, common mode vdd/2 |
| load | 5 pF on each output |
| trim | done at 27 C and 3.3 V; code held static afterwards |

## 5 Electrical characteristics

Source of every figure in this section, unless a row names another: the
CI run (`.ci/run` in a fresh clone with nothing beside it, empty HOME) on
commit f6301ef, 2026-12-27, whose `signoff run signoff/trimamp.toml` ended
SIGNOFF OPEN (every failing item in `signoff/pending`: the three rows of
the engine's flow, not built), at the five corners of section 4 (tt 3.3 V
27 C; ss_cold and ss_hot 3.0 V, -40 and 125 C; ff_cold and ff_hot 3.6 V,
-40 and 125 C).
"Extracted" means the core, the bias, stage 2, the CMFB amplifier and the
trim DAC simulated from their extracted layouts (capacitance only), with
the reference and the self-trim mode's four analog blocks as transistor
netlists with estimated wire loads; "model" means the error-and-noise model of section
10, with its parameters from that run's block simulations. Min and max are
over the corners (or the samples), typ is tt.

### 5.1 Specification rows

Each row of the specification, its limit, and what the run measured:

| parameter | condition | min | typ | max | limit | unit | source |
|---|---|---|---|---|---|---|---|
| DC differential gain | open loop, servo at DC | 89.6 (ff_hot) | 98.1 | 100.1 | >= 80 | dB | `ac`, extracted |
| unity-gain frequency | open loop | 13.53 (ss_hot) | 17.18 | 21.33 | >= 8 | MHz | `ac`, extracted |
| phase margin | open loop | 58.8 (ff_cold) | 68.7 | 76.7 | >= 55 | deg | `ac`, extracted |
| CMFB loop phase margin | double injection at vcmfb | 67.4 (ff_cold) | 70.8 | 73.9 | >= 45 | deg | `cmloop`, extracted |
| input noise at 100 kHz | code 127, bridge included | 10.53 | 12.52 | 15.25 (ss_hot) | <= 20 | nV/rtHz | `noise`, extracted |
| supply current | idle, tt | | 0.650 | | <= 1.2 | mA | `supply`, extracted |
| closed-loop gain error | gain -10 loop, +-5 mV bridge steps | 0.016 | 0.020 | 0.050 (ff_hot) | <= 0.5 | % | `main`, extracted |
| output common mode from vdd/2 | gain -10 loop | 0.44 | 1.59 | 3.79 (ff_hot) | <= 30 | mV | `main`, extracted |
| start-up | 1 us and 1 ms supply ramps, code 127, from the ramp's end | 22.1 | 29.5 | 41.5 (ss_cold) | <= 100 | us | `startup`, extracted |
| trim range, each direction | 27 C, 3.3 V, each corner's process | 4.038 (ff) | 4.051 | 4.074 | >= 4.0 | mV | `dac`, extracted, by superposition of 10 points (error at most 0.31 uV) |
| largest trim step | 27 C, 3.3 V, each corner's process | 63.60 | 63.82 | 64.17 (ss) | <= 65 | uV | `dac`, as above |
| trim range, each direction | each corner's own supply and temperature | 4.032 (ff_hot) | 4.051 | 4.099 | >= 4.0 | mV | `dac`, as above (error at most 0.51 uV) |
| largest trim step | each corner's own supply and temperature | 63.54 | 63.82 | 64.59 (ss_hot) | <= 65 | uV | `dac`, as above |
| input offset after trim | tt, 27 C, 3.3 V, 40 mismatch samples | 2.09 | 29.8 (mean) | 63.2 | <= 150 | uV | `trim`, extracted |
| untrimmed offset, sigma | tt, 40 samples | | 323.5 | | reported | uV | `trim`, extracted |
| model's untrimmed sigma | tt | | 338.8 | | within 30 % of 323.5: 4.7 % | uV | `model`, model |
| trimmed offset drift (stretch) | -40 to 125 C, trimmed at 27 C | 0.020 | 0.30 (mean) | 0.82 | <= 1 (stretch) | uV/C | `trim`, extracted |
| engine's self-checking bench, failed checks | 179 cases around the sign model | | 0 | | <= 0 | | `logic`, RTL |
| engine's reset test, unknown outputs | inputs x until reset | | 0 | | <= 0 | | `logic`, RTL |
| engine's OpenROAD flow: violations and slack | | | | | 0, >= 0 | | not built (pending) |

Every row is met but the three rows of the engine's flow, which is not
built; the stretch row of the drift is met by all 40 samples. "Extracted"
means the five amplifier blocks from their layouts; the reference and the
self-trim blocks are netlists. Each sample's step carries the reference's
own mismatch draws (the model's sigma of the step is 0.43 % at tt; the
reference's HBTs alone give 0.31 %).

### 5.2 Reported figures

The figures a designer looks for beside the rows, each from a bench of its
own; no row binds them. The noise figures, the trimmed offsets at -40 and
125 C and the codes found come from the CI run above. The trimmed offsets
at 3.0 and 3.6 V and each sample's step come from the CI run on 9347f91,
whose trim bench still read them (they are now trim_curves of `make
datasheet-benches`). CMRR, swing, slew and settling are not run in CI:
their figures come from `make datasheet-benches` on a288840
(runs/datasheet-benches.md), at the same five corners. Those runs are of
the circuits before the trim DAC was drawn and before the reference block
(dV a share of vdd): "extracted" there means the core, the bias, stage 2
and the CMFB amplifier, with the DAC as a netlist. The rows at 3.0 and
3.6 V show the cost of that old step and were not repeated with the
reference. PSRR comes from `signoff sim benches/datasheet.toml psrr` on
532b29f, with the reference.

| parameter | condition | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| input noise at 1 kHz | code 127, bridge included | 30.7 | 37.5 | 47.2 (ss_hot) | nV/rtHz | `noise`, extracted |
| input noise at 100 kHz, amplifier alone | bridge noiseless | 6.81 | 8.59 | 11.07 | nV/rtHz | `noise`, extracted |
| CMRR at DC (1 Hz) | code 64, no mismatch | 137.1 | 140.0 | 142.6 | dB | `make datasheet-benches`, extracted |
| CMRR at 10 kHz | code 64, no mismatch | 137.3 | 140.1 | 142.1 | dB | `make datasheet-benches`, extracted |
| CMRR at DC (1 Hz) | code 127, no mismatch | 95.0 | 97.9 | 100.4 | dB | `make datasheet-benches`, extracted |
| CMRR at 10 kHz | code 127, no mismatch | 94.4 | 96.5 | 98.4 | dB | `make datasheet-benches`, extracted |
| CMRR at DC, code 64 | tt, 20 mismatch samples | 118.7 | | 159.4 | dB | `make datasheet-benches`, extracted |
| CMRR at 10 kHz, code 64 | tt, 20 mismatch samples | 116.2 | | 147.2 | dB | `make datasheet-benches`, extracted |
| CMRR at DC, worse of codes 64 and 127 | tt, 20 mismatch samples | 97.4 | | 98.8 | dB | `make datasheet-benches`, extracted |
| PSRR at DC (1 Hz), referred to the input | code 64 | 144.3 | 170.0 | 170.0 | dB | `psrr` on 532b29f, extracted |
| PSRR at 10 kHz | code 64 | 110.5 | 112.8 | 115.3 | dB | `psrr` on 532b29f, extracted |
| PSRR at DC (1 Hz) | code 127 (full-scale correction) | 103.6 | 107.3 | 117.1 | dB | `psrr` on 532b29f, extracted |
| PSRR at 10 kHz | code 127 | 66.6 | 68.5 | 70.6 | dB | `psrr` on 532b29f, extracted |
| differential output swing | gain -10 loop, incremental gain within 1 % | 5.17 (ss_hot) | 6.01 | 6.70 | Vpp | `make datasheet-benches`, extracted |
| single-ended output at the swing's ends | gain -10 loop | 0.11 to 2.80 | 0.15 to 3.15 | 0.26 to 3.47 | V | `make datasheet-benches`, extracted |
| slew rate, largest dV/dt, slower edge | gain -10 loop, 4 V differential output step | 13.8 | 16.7 | 20.8 | V/us | `make datasheet-benches`, extracted |
| slew rate, 20 to 80 %, slower edge | as above | 10.5 | 13.9 | 18.2 | V/us | `make datasheet-benches`, extracted |
| 0.1 % settling, worse edge | gain -10 loop, 100 mV output step | 0.605 | 0.694 | 0.797 (ss_cold) | us | `make datasheet-benches`, extracted |
| trimmed offset at 3.0 V, magnitude, dV a share of vdd | trimmed at 3.3 V, 27 C, 40 samples | 1.7 | 35.5 (mean) | 120.5 | uV | `trim` on 9347f91, extracted |
| trimmed offset at 3.6 V, magnitude, dV a share of vdd | trimmed at 3.3 V, 27 C, 40 samples | 6.1 | 42.1 (mean) | 78.9 | uV | `trim` on 9347f91, extracted |
| trimmed offset at -40 C, signed | 3.3 V, 40 samples | -42.0 | | 91.0 | uV | `trim`, extracted |
| trimmed offset at 125 C, signed | 3.3 V, 40 samples | -70.4 | | 133.8 | uV | `trim`, extracted |
| trim step of a sample, dV a share of vdd | tt, 27 C, 3.3 V, 40 samples | 63.72 | 64.21 (mean) | 64.52 | uV | `trim` on 9347f91, extracted; sigma 0.32 % |
| largest single step of a sample, dV a share of vdd | as above, with the carry DNL | 64.7 | 67.7 (mean) | 76.6 | uV | `trim` on 9347f91, extracted |
| trim code found | tt, 27 C, 3.3 V, 40 samples | 54 | 62.8 (mean) | 75 | | `trim`, extracted |

CMRR at code 127 is set by the DAC itself: at full scale all 127 units feed
x1p, and the common-mode current then reaches the two sides unequally, so
about 97 dB holds even without mismatch; at code 64 mismatch sets it. PSRR
at code 127 follows the reference: at DC its dV moves by less than 0.02 %
from 3.0 to 3.6 V, while at 10 kHz the Brokaw loop, whose crossing lies
at 36 to 56 kHz, rejects ripple less, and a full-scale correction carries
it (68.5 dB at tt). The slew rate is the
gain -10 loop's for the 4 V step of the `slew` bench: within the output
swing the pair steers its whole tail only in part, so the figure is not
I_tail/Cc (17.5 V/us), and it grows with the step.

### 5.3 The model beside the transistors

The model's figures in the same run (`model` bench, every corner), beside
the benches' figures on the transistors:

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | unit |
|---|---|---|---|---|---|---|
| untrimmed offset sigma, model | 338.8 | 325.4 | 354.2 | 327.8 | 358.6 | uV |
| of which: pair VT | 251.6 | 251.6 | 251.6 | 251.6 | 251.6 | uV |
| pair beta (mobility, W, L) | 59.9 | 46.9 | 78.1 | 50.2 | 83.5 | uV |
| loads on nbias (M3a/M4a) | 78.6 | 73.3 | 80.5 | 74.5 | 81.1 | uV |
| loads on vcmfb (M3b/M4b) | 185.0 | 174.2 | 192.6 | 175.0 | 193.6 | uV |
| their degeneration resistors | 86.7 | 68.4 | 111.9 | 73.6 | 119.5 | uV |
| stage 2 | 1.4 | 1.1 | 1.9 | 1.2 | 3.3 | uV |
| thermal noise at 100 kHz, bridge included, model | 11.94 | 10.54 | 14.39 | 10.09 | 13.71 | nV/rtHz |
| the same, `noise` bench (thermal and flicker) | 12.52 | 11.06 | 15.24 | 10.54 | 14.42 | nV/rtHz |
| thermal noise, amplifier alone, model | 7.72 | 6.84 | 9.86 | 6.12 | 8.83 | nV/rtHz |
| the same, `noise` bench | 8.60 | 7.62 | 11.06 | 6.83 | 9.90 | nV/rtHz |
| gm1 Rb (DR5) | 7.47 | 7.89 | 6.99 | 8.11 | 7.16 | |
| gm6 Rb (DR5) | 17.32 | 17.32 | 16.49 | 17.99 | 16.96 | |
| replica compression x = dV/(2 Vov) (DR13, row <= 0.2) | 0.138 | 0.160 | 0.097 | 0.178 | 0.108 | |
| replica gm over gm1 | 0.0691 | 0.0690 | 0.0695 | 0.0686 | 0.0693 | |
| trim step at the corner's vdd and temp | 64.15 | 58.15 | 58.79 | 69.41 | 70.32 | uV |
| LSB spread from mismatch | 0.297 | 0.332 | 0.311 | 0.288 | 0.266 | % |
| unit source sigma(I)/I | 0.91 | 0.97 | 0.88 | 0.93 | 0.85 | % |
| mid-scale carry error, sigma | 0.102 | 0.110 | 0.099 | 0.104 | 0.096 | LSB |
| trimmed within 150 uV, 20000 samples, trimmed at the corner (row >= 99.9) | 100 | 100 | 100 | 100 | 100 | % |
| trimmed offset, 99.73 % point | 65.9 | 60.0 | 60.1 | 71.3 | 71.7 | uV |

The model's sigma lies 4.7 % above the 40 transistor samples' 323.5 uV
(the 40-sample sigma itself has a relative spread of about 11 %); its
per-sample LSB spread (0.30 %) matches the transistors' (0.31 %, `trim`).
Its thermal noise lies 10 to 12 % below the bench's amplifier-alone density,
which also holds the flicker noise (about 3 nV/rtHz at 100 kHz at tt),
the DAC reference's noise and sw_in's series resistance that the model
leaves out. gm1 Rb moves -6.4 to
+8.5 % from tt over the corners, outside DR5's +-5 % target (the UGF row
holds with 77 % margin at the worst corner); gm6 Rb moves -4.7 to +3.9 %.

The model's terms also set the degeneration resistors' size: with one bar
w=2u l=35u a side (70 um^2) their term was 182 uV at tt and the largest
part of the trimmed offset's drift (0.57 of 0.62 uV/C sigma in the model's
sweep), and 3 of the 40 transistor samples drifted above 1 uV/C (worst
1.36 uV/C, CI run on 389a184). Two bars w=4u l=35u in series (280 um^2, the
same resistance) halve the term; drawn as a cross-quad, the drift's worst
sample is now 0.75 uV/C (run of section 5).

## 6 Typical curves

Drawn by `make plots` (`python3 doc/plots.py SPEC CURVES`): SPEC the
sign-off folder of the CI run on f6301ef (section 12), with the five
amplifier blocks extracted and the reference and self-trim blocks as
netlists in mode 0,
as each picture's title says. The trimmed offset against supply comes
from CURVES, the folder of the trim_curves bench of `make
selftrim-samples` (section 8, the same 40 seeds at tt), and was drawn from
the run on a744971, before the DAC was drawn and before the reference
block (dV then a share of vdd); it was not redrawn. The
drawn blocks are pictured by `make layout-png` (layout/png.py).

Open-loop differential gain and phase at each corner (`ac`):

![open-loop response](img/ac.png)

Input noise density at tt and at the worst corner (ss_hot), with the
bridge and amplifier alone; the 20 nV/rtHz row at 100 kHz marked (`noise`):

![input noise](img/noise.png)

Trim transfer: input-referred offset against code at 27 C, 3.3 V on each
corner's process (`dac`):

![trim transfer](img/dac.png)

Untrimmed and trimmed offsets of the 40 mismatch samples at tt (`trim`):

![offset histograms](img/offset_hist.png)

Trimmed offset of each sample against temperature (3.3 V) and against
supply (27 C), trimmed once at 27 C and 3.3 V (`trim`):

![trimmed offset against temperature](img/offset_temp.png)

![trimmed offset against supply](img/offset_supply.png)

Start-up after the 1 us and the 1 ms supply ramps at tt, code 127, time
from the ramp's end (`startup`):

![start-up](img/startup.png)

The drawn blocks, each from its script in `layout/`, with their sizes
inside the boundary: the core (113 x 232 um), the bias (49 x 39 um),
stage 2 (171 x 128.5 um), the CMFB amplifier (51.5 x 207.5 um) and the
trim DAC (341 x 288 um):

![drawn core](img/core.png)
![drawn bias](img/bias.png)
![drawn stage 2](img/stage2.png)
![drawn CMFB amplifier](img/cmfb.png)
![drawn trim DAC](img/trimdac.png)

## 7 Trim procedure

Production trim is done once, at 27 C and 3.3 V, with the bridge balanced
(or a balanced source of the bridge's impedance) and the amplifier in the
application's loop. The procedure is the successive-approximation search
`sar_trim` of model/trim.py; the `trim` bench runs the same function on
the transistors and the model runs it on its samples. A tester runs:

| step | action |
|---|---|
| 1 | Power up; wait for start-up (section 5.1: at most 100 us after the supply ramp ends). |
| 2 | Balance the bridge (zero differential signal). Set the code to 0. |
| 3 | For bit k = 6 down to 0: set bit k, wait for the output to settle (0.1 % in under 0.8 us in the gain -10 loop, section 5.2), read the sign of v(outp) - v(outn); keep the bit if the sign is positive, clear it otherwise. |
| 4 | Store the code left (the last one with a positive output) in the chip's trim register, which drives t6..t0 as static levels from then on. |

The search reads only a sign: one comparator, no converter. It ends on the
last code with a positive output, so the residual lies in [0, 1 LSB) plus
the step error at that code: one-sided, not +-LSB/2 (design review DR4).
Code c steers c DAC units into x1p and 127 - c into x1n; a larger code moves
v(outp) - v(outn) down. An offset beyond the trim range (section 5.1) ends
at code 0 or 127 and is not corrected: such a part fails the test.

The trim step is the replica's gm times dV from the reference block, a
bandgap-referenced voltage that moves by less than 0.02 % from 3.0 to
3.6 V (`vref_line`, schematic). The step therefore holds at every corner's
own supply and temperature (63.5 to 64.6 uV, range at least 4.03 mV each
way, section 5.1), and a correction made at 27 C and 3.3 V is the same
correction at 3.0 and 3.6 V. What a part trimmed once still sees over
supply and temperature is its residual drift (sections 5.2 and 9), which
the self-trim mode (section 8) removes where it runs.

The range and the largest step at each corner's own supply and
temperature (`dac`, CI run on f6301ef, extracted, no mismatch):

| corner | vdd | temp | range each way | largest step |
|---|---|---|---|---|
| tt | 3.3 V | 27 C | 4.051 mV | 63.82 uV |
| ss_cold | 3.0 V | -40 C | 4.084 mV | 64.33 uV |
| ss_hot | 3.0 V | 125 C | 4.099 mV | 64.59 uV |
| ff_cold | 3.6 V | -40 C | 4.066 mV | 64.05 uV |
| ff_hot | 3.6 V | 125 C | 4.032 mV | 63.54 uV |

## 8 Self-trim mode

In mode 1 the macro trims itself. An on-chip engine (`rtl/selftrim.sv`,
synthesisable SystemVerilog at dvdd) runs the search of section 7 at the
supply and temperature the part sees, at power-up or whenever cal rises,
so that a part can be trimmed again in the field. The step it searches
with is the one of section 5.1 at that corner's own supply and
temperature (63.5 to 64.6 uV, range at least 4.03 mV each way). The engine disconnects
the bridge (sw_in open), ties both core inputs to an internal vdd/2
(sw_short), and for each bit from t6 down shorts the outputs and the first
stage's outputs (sw_out, sw_x1), releases them so that the open-loop
amplifier integrates the residual offset, and reads the sign with a
clocked comparator on outp and outn. The bit is kept while the comparator
reads v(outp) > v(outn), as in section 7. Mode 0, the default, passes
t6..t0 to the DAC as before.

The pins that the mode adds, all of the dvdd domain (1.08 to 1.32 V) but
vss:

| pin | direction | function |
|---|---|---|
| dvdd | supply | the engine and the low side of the level shifters |
| clk | input | 1 MHz nominal, 0.5 to 2 MHz |
| rst_n | input | asynchronous reset, low active: sw_in closed, the other switches open, the engine's code at 64; mode 0 needs rst_n high |
| mode | input | 0: the DAC takes t6..t0; 1: the engine's code |
| cal | input | a rising edge starts a calibration in mode 1 |
| t0 .. t6 | input | the tester's code (mode 0), now dvdd levels, shifted up inside the macro |
| done | output | high once a search has ended, until the next cal |
| ready | output | the vdd domain is up: bias running, vdd above its threshold, settled |
| code_out0 .. code_out6 | output | the code the DAC takes |

A calibration runs as the following sequence, counted in clocks of the
engine's clock from the clock edge on which it starts:

| step | clocks | switches | what settles or is read |
|---|---|---|---|
| wait | until ready | normal (sw_in closed) | cal is held; a fall of ready at any time returns the switches to normal and restarts the calibration once ready is high again |
| start | 24 | sw_in open, sw_short, sw_out, sw_x1 closed | the inputs move to vdd/2, the common mode settles |
| per bit (t6 to t0) | 8 | sw_out, sw_x1 closed | the trial code's DAC current, both Miller capacitors reset |
| | 8 | sw_out, sw_x1 open | the amplifier integrates the residual: 2 pi UGF T times it |
| | 1 | strobe high | the comparator decides on the rising edge; the engine reads it on the next |
| end | | normal, done high | the final code stays |

A search takes 24 + 7 x 17 = 143 clocks from its start, 143 us at 1 MHz,
and done rises 146 clocks after a cal that arrives with ready high (three
clocks of synchronisers). A second cal edge during a search, or a fall of
ready, starts it again from the beginning; leaving mode 1 aborts it.

The four analog blocks of the mode, each a cell of its own with a design
bench in `benches/blocks/` (schematic, the block alone or with the
amplifier's cells, no mismatch unless said; design-time figures, not
sign-off rows):

| block | what it does | figures |
|---|---|---|
| calsw | sw_in in series with each input, sw_short to an internal vdd/2 (rhigh divider), sw_x1 from x1p to x1n, sw_out from outp to outn; hv transmission gates | sw_in 103 Ohm at tt, 201 Ohm at ss_hot (at most 250); sw_x1 1.3 to 2.4 kOhm, sw_out 0.6 to 1.9 kOhm; 1.1 fF on each x1 node, equal on both; divider 1.7 to 5.1 uA |
| cmp | PMOS-input clocked latch (one 10 uA pbias unit, switched) on outp and outn, a set-reset latch that holds the decision, an hv inverter at dvdd; a wire-load estimate on every inner node | offset sigma 1.36 mV (20 mismatch samples, tt), 1.13 mV from the pair's area; decisions within 28 to 87 ns; 41 to 74 fF per input while idle, 56 to 151 fF while the strobe is high (the pair's channels, more on the side left conducting); no static current |
| lshift | dvdd to vdd, cross-coupled latch with clear and set inputs held by dvdd_low while dvdd is absent; twelve of them (seven code bits, four switches, the strobe) | 1.4 to 8.0 ns each edge from 1.08 V to 3.6 V and from 1.32 V to 3.0 V, every corner (with the inner nodes' wire-load estimates); at most 1.6 nA static |
| ready | vdd threshold (rhigh divider against a degenerated NMOS), bias-running check, a 1.84 pF timer from pbias, output at dvdd; dvdd_low from an NMOS at dvdd | rises at vdd 2.63 to 2.86 V at the five corners of section 4 (not at one crossing, section 11), 27 to 46 us later, falls within 1.3 us; low with a dead bias; dvdd_low falls at dvdd 0.73 to 0.92 V; 3.5 to 5.6 uA |

The integrate-and-compare step was checked alone (design review DR15,
`benches/blocks/cmp_step.sp`, schematic): after a +1 mV residual an
-LSB/4 one, and after -1 mV a +LSB/4 one, read right at all five corners,
and the gain from the residual to the differential output at the small
residual's strobe equals that at the 1 mV one within 0.03 %, so sw_x1 and
sw_out leave no history. The 8 us integration gives 528 V/V at the worst
corner (ss_hot) to 917 V/V (ff_cold), so an LSB/4 residual (14.6 uV at
ss_hot) reaches the comparator as 7.7 mV, 5.4 times its offset sigma at
tt.

The whole macro calibrating itself, in the gain -10 loop of section 9 with
the bridge balanced, from power-up on the 1 ms supply ramp (`selftrim`,
CI run on f6301ef, the five amplifier blocks extracted): dvdd first at
every corner without mismatch, the engine held in reset until the clock
starts as vdd passes 2.55 V, and vdd first (dvdd at 600 us) on two
fixed-seed mismatch samples at tt. The typical corner's dvdd-first run is
also the bench of the planted comparator fault. Each run ends 25 us after
done:

| run | corner | code found | trimmed offset | calibration, start to done | output common mode | least bias current |
|---|---|---|---|---|---|---|
| dvdd first, no mismatch | tt | 63 | 31.8 uV | 143 us | 1.59 mV | 10.24 uA |
| dvdd first, no mismatch | ss_cold | 63 | 32.1 uV | 143 us | 1.21 mV | 7.95 uA |
| dvdd first, no mismatch | ss_hot | 63 | 32.1 uV | 143 us | 3.31 mV | 11.50 uA |
| dvdd first, no mismatch | ff_cold | 63 | 32.0 uV | 143 us | 0.55 mV | 10.07 uA |
| dvdd first, no mismatch | ff_hot | 63 | 31.6 uV | 143 us | 3.61 mV | 14.72 uA |
| vdd first, mismatch sample 1 | tt | 58 | 17.6 uV | 143 us | 7.66 mV | 10.33 uA |
| vdd first, mismatch sample 2 | tt | 75 | 62.7 uV | 143 us | 4.02 mV | 10.21 uA |

Without mismatch the offset is the systematic one of the extracted blocks
plus the one-sided residual: the search ends on code 63, half a step
(31.6 to 32.1 uV, half of each corner's own step) above zero, as
`sar_trim` does for a zero offset. The rows of the project's own hold the
trimmed offset within 150 uV, the calibration within 500 us, done at 1,
the bias above 5 uA and the output common mode within 30 mV of vdd/2.

Trimmed where it works, a part keeps the residual of the search at that
supply and temperature: the model's yield row, which trims each of its
20000 samples at the corner itself, reads 100 % within 150 uV at all five
corners (`model`, CI run above), against 99.81 % at 125 C and 3.0 V for
the same parts trimmed once at 27 C and 3.3 V (tt, `make model-sweep` on
c527599, section 10).

On the transistors, `make selftrim-samples` (runs/selftrim-samples.md,
sims started on 20f0d60, record written on a744971 with only documents
changed; core, bias, stage2 and cmfb extracted, the trim DAC and the
self-trim blocks as netlists, before the DAC was drawn; not rerun since) ran the
selftrim deck, dvdd first with vdd rising in 50 us, on 40 fixed-seed
mismatch samples at tt and on 10 at each of -40 C, 125 C (3.3 V), 3.0 V
and 3.6 V (27 C), and the tester's search (`trim`) on the same seeds at
the same points. Every part trimmed itself within 150 uV:

| condition | samples | self-trim within 150 uV | worst self-trimmed offset | codes equal to the tester's search | trimmed once at 27 C, 3.3 V: worst offset there |
|---|---|---|---|---|---|
| tt, 27 C, 3.3 V | 40 | 40 | 60.3 uV | 39 | (the trim point) |
| -40 C, 3.3 V | 10 | 10 | 56.2 uV | 10 | 89.9 uV |
| 125 C, 3.3 V | 10 | 10 | 68.0 uV | 9 | 96.3 uV |
| 27 C, 3.0 V | 10 | 10 | 58.8 uV | 8 | 120.5 uV |
| 27 C, 3.6 V | 10 | 10 | 67.5 uV | 10 | 72.3 uV |

Where the codes differ (four of 80), the residual at the disputed code
was 1.4 to 4.8 uV from zero and the two searches read its sign
differently: at tt seed 7 the engine kept code 63 at +1.4 uV where the
tester's search ended on 62 at 63.1 uV; at 125 C seed 9 it ended on 60 at
68.0 uV where the tester kept 61 at +3.3 uV. The engine's comparator,
1.36 mV sigma behind a gain of 528 to 917 V/V, reads a residual to about
1.5 to 2.6 uV (one sigma), so its residual runs from a few uV below zero
to a few uV above one step, one-sided as `sar_trim`'s. The ten samples
of each end, trimmed once, also stay within 150 uV, so they do not show
the model's 2 % loss at 125 C and 3.0 V; what they show is the spread:
up to 120.5 uV trimmed once against at most 68.0 uV trimmed there.

Nine of the 80 selftrim runs stopped short at the 1 us step cap, and
their corner ran again at 0.2 us: tt seed 27 and -40 C seeds 1, 6 and 9
on a too-small time step (section 11), and at 3.0 V seeds 6, 7 and 8 and
at 3.6 V seeds 1 and 2 on `signoff sim`'s 30-minute limit, while a CI run
shared the machine at a higher priority (failure log, section 17). The
stopped samples take the 0.2 us figures; on the 58 samples that ran
through at both caps the codes and offsets are the same to 0.01 uV. At
0.2 us three other runs stopped (tt seeds 4 and 35, 3.0 V seed 3; all
three ran through at 1 us).

## 9 Application

The bridge connects straight to the inputs: they sit at the bridge's
common mode, vdd/2, and the internal CMFB holds the output common mode at
vdd/2. The figures of section 5 come from this loop of gain -10 (`main`,
`swing`, `slew`, `settle`), listed as connections:

| from | element | to |
|---|---|---|
| bridge output + (2.5 kOhm Thevenin) | R_in 22.5 kOhm | inn |
| bridge output - (2.5 kOhm Thevenin) | R_in 22.5 kOhm | inp |
| outp | R_f 250 kOhm | inn |
| outn | R_f 250 kOhm | inp |
| outp, outn | 5 pF each | vss |
| trim register | t6..t0 | t6..t0 |

Gain = -R_f / (R_in + 2.5 kOhm) = -10; the noise gain is 11, so a trim
correction C appears as 11 C at the outputs with the bridge balanced
(`main` reads it back as `trim_mv`). The bridge is part of the noise
figure: alone it gives 9.1 nV/rtHz at 27 C and 10.5 nV/rtHz at 125 C
(model, N4). Open loop (for a comparator-based trim), the DC gain of
section 5.1 rails the outputs unless a loop closes at DC; the benches'
servo is such a loop.

## 10 Error-and-noise model

`model/` is a Python package that reads like its equations, each named in
its module's docstring with its source:

| module | what it holds |
|---|---|
| model/kit.py | the kit's mismatch coefficients, one draw per instance (MOS VT, mobility, W, L; resistors' sheet, W, L; the HBT's emitter area) |
| model/offset.py | the Pelgrom sum (E1 to E4): pair, both load halves, the degeneration resistors, stage 2 referred to the input, each as its own draws |
| model/noise.py | the thermal input-noise expression (N1 to N4): pair, loads, degeneration, DAC units, bridge |
| model/dac.py | the DAC's bit weights from the block simulation, its group errors (D2) and LSB error (D3) with the reference's HBT area draws in it (D4), the replica's compression |
| model/trim.py | `sar_trim`, the same search the `trim` bench drives, and the model's trim of its samples |
| model/netlist.py, model/sim.py | the block simulation: the macro's operating points at code 0 and each single-bit code through signoff's header and netlist (the five amplifier blocks extracted); each device found by its gate and either end, and every macro node held within the rails |
| model/report.py, benches/model.py | the `model` command bench and its figures |
| model/sweep.py | `make model-sweep` |

It takes W and L from the netlist and gm, gmb, gds, I and the thermal
noise density of every device from the operating point at the corner; no
figure is typed in. `make model-sweep` runs it on 100,000 fixed-seed
samples at each process corner (tt; ss with wcs passives; ff with bcs
passives), trimmed once at 27 C and 3.3 V and read at 3.0, 3.3, 3.6 V and
-40, 27, 125 C; runs/model-sweep.md (run on c527599, the five amplifier
blocks extracted, the reference as a netlist) records it. Its main lines,
model figures:

| corner | within 150 uV at 27 C, 3.3 V | at 125 C, 3.3 V | at 125 C, 3.0 V | at -40 C, 3.6 V | drift, median | drift, 99 % | drift above 1 uV/C |
|---|---|---|---|---|---|---|---|
| tt | 100.000 % | 99.787 % | 99.812 % | 99.998 % | 0.246 uV/C | 0.942 uV/C | 0.63 % |
| ss, wcs passives | 100.000 % | 99.839 % | 99.855 % | 99.999 % | 0.237 uV/C | 0.907 uV/C | 0.46 % |
| ff, bcs passives | 100.000 % | 99.713 % | 99.738 % | 99.998 % | 0.257 uV/C | 0.982 uV/C | 0.86 % |

The 40 transistor samples of the CI run agree as far as 40 samples can:
none drifts above 1 uV/C (worst 0.82 uV/C) and none exceeds 150 uV at
any temperature or supply of the `trim` bench (section 5.2). That is a
40-sample figure, which cannot resolve rates of 0.5 to 2 %: at the
model's rates above, a few samples in a few hundred exceed 150 uV at
125 C or drift above 1 uV/C (case S4 of the review table). Off the trim point the offset grows mainly
at 125 C, where the degeneration and beta terms grow (section 5.3); the
supply does not move the correction, while the reference's own mismatch
spreads each part's step and so its drift.

## 11 Limits and what is not yet built

- The five amplifier blocks (core, bias, stage 2, the CMFB amplifier and
  the trim DAC) are drawn, each signed off alone (DRC, LVS, its LEF
  abstract, the rule, matching and abstract counts, rows on the block),
  and every macro bench simulates them extracted. The reference block
  (vref: 48 npn13G2 units, a PMOS mirror, rppd bars) and the self-trim
  blocks are transistor netlists with estimated wire loads, and the top is not
  assembled in layout, so the wires between the blocks are in no
  simulation yet and the macro has no GDS or LEF of its own. No pads or
  ESD are part of the macro.
- The offset limit of 150 uV is met at 27 C and 3.3 V, where the trim is
  made. Over temperature and supply the trimmed offset moves (sections 5.2
  and 10): the 40 transistor samples of the run stay within 150 uV (worst
  133.8 uV at 125 C), while the model puts 0.2 to 0.3 % of parts above
  150 uV at 125 C at any supply (`make model-sweep` on c527599).
- The blocks' pins leave open points for the assembly: the core's outp
  and outn (the CM detector's inputs) leave its right edge on Metal2 and
  Metal3, which no matching count covers; the x1 pins are 11.4 um apart
  on the core and 1.6 um on stage2, so equal x1 lengths need the two
  pairs' centres aligned.
- At the corner crossings outside the lock, the vdd-first self-trim run
  stopped on a too-small time step at three of seven, as dvdd rose or in
  the search (failure log, section 24; runs/crossings.md).
- At ss MOS with low-resistance passives, 3.0 V and 125 C (a crossing
  outside the lock), ready never rises, because the vdd threshold lies
  above 3.0 V there. The self-trim search never starts, and a chip that
  waits for ready before it uses the amplifier never sees it, in either
  mode. This case fails and stays listed. Run: `ready_ramp` of
  `benches/blocks/ready.toml` at that crossing (schematic of bias and
  ready, scratch configuration with that one corner, on commit e6562fb),
  where the bias starts 326 us into the 1 ms ramp and runs at 15.6 uA,
  and the threshold's output stays low through the ramp, the 1 us return
  from a dip to 2.4 V and the rest of the run.
- gm1 Rb moves -6.4 to +8.5 % over the corners (DR5's target +-5 %).
- The model's thermal noise leaves out flicker and the DAC reference; the
  40-sample transistor sigma has a relative spread near 11 %, so the
  model's agreement (4.7 % on this run) is partly chance.
- The slew rate is the gain -10 loop's with steps inside the swing, not
  the stage's full-steering limit.
- The self-trim engine is RTL simulated through d_cosim; it has not been
  through the stock OpenROAD flow (its rows flow_violations,
  flow_slack_slow and flow_slack_fast stand in `signoff/pending`), and its
  outputs are modelled as a 1 kOhm drive from the dvdd rail. The four
  analog blocks of the mode are not drawn.
- The selftrim runs use Gear integration. With the trapezoidal rule they
  stopped on a too-small time step at points that moved with any change
  to the macro (where dvdd_low releases the level shifters, or inside the
  search): a Newton step of the kit's models, which have no limiting, left
  a NaN (failure log, sections 14 and 16). Gear, with the step capped at
  1 us, ran all eight runs of the CI through but does not remove the
  cause, so a change to the macro must be rerun on all of them. On
  mismatch samples it still stops now and then (three of ten at -40 C);
  a 0.2 us cap runs those through but stops on others (failure log,
  section 17), so `make selftrim-samples` runs a corner with a stopped
  sample again at 0.2 us and records which samples took that run. With
  the DAC drawn, one vdd-first run stopped as dvdd rose, and ran through
  once the level shifters' inner nodes carried wire-load estimates
  (failure log, section 22); the sample runs were not repeated on it.
  Every bench raises dvdd in 1 to 2 us; a slow dvdd ramp under a live vdd
  is not simulated.
- Every macro deck puts 1 TOhm from each node to ground (rshunt): the
  comparator's idle tail node floats, and operating points failed without
  it. On the one point compared it moved an offset reading by 0.2 uV.
- The benches other than `selftrim` drive the engine's side of the level
  shifters as the engine does in mode 0 (the code and the idle switches),
  without the engine itself: d_cosim solves no operating point and one
  Icarus simulation serves one analysis only.

## 12 Sign-off record

What was run for this datasheet, on 2026-12-25 to 2026-12-27:

| run | commit | result |
|---|---|---|
| `CI=true bash .ci/run` in a fresh clone with nothing beside it, empty HOME | f6301ef | exit 0; 311 tests; bias, cmfb, core, stage2 and trimdac SIGNOFF PASS (trimdac now without its divider, na and nb pins); trimamp SIGNOFF OPEN with only the three flow rows failing, every bench on the five blocks extracted and the reference as a netlist; the corner rows of the DAC met (4.032 mV, 64.59 uV); 4 of 4 macro faults caught (vref_mid_count in place of the divider's); the goal met (0.047); 1984 s on 8 cores and 11393 CPU-s, over both budgets (`runs/ci.md`) |
| the same `.ci/run` | 8fb47e2 | exit 0; the same verdicts and the same values.csv as on f6301ef; 2204 s on 8 cores and 13081 CPU-s |
| `signoff sim benches/crossings.toml dac` and the reference's vref_op and vref_start at the seven crossings (scratch configuration on `benches/blocks/vref.toml` with the crossings' corners) | 7ce68c2 | every DAC row met at the seven crossings, at 27 C and 3.3 V and at each crossing's own supply and temperature: range 4.031 mV or more (ff_lv_hot), step 64.38 uV or less (ss_hv_cold); dV 58.38 to 59.98 mV, settled within 17.1 us after a 1 us ramp, no dead state |
| `signoff sim` while designing the reference: `benches/blocks/vref.toml` (vref_op, vref_loop, vref_line, vref_start, vref_noise at the five corners, vref_op on 20 samples at tt), the DAC's block decks at the five corners with a stand-in, the macro's dac, ac, cmloop, noise, main, startup, supply, model and selftrim at the five corners, trim and model on 2 samples at tt, the planted fault's dac at tt in a copy | 8fe5678 to 532b29f | the figures of design notes 4.1, failure log 25, and sections 5.1 and 7 before the CI run; the dac bench's iterations by `rusage` (section 12, CPU) |
| `CI=true bash .ci/run` in a fresh clone with nothing beside it, empty HOME, the machine otherwise idle | 287640f | exit 0; 304 tests; bias, cmfb, core, stage2 and trimdac SIGNOFF PASS (DRC, LVS, extraction, LEF, rule, matching and abstract counts at zero, the block rows; the faults core_load_via and cmfb_pair_swap caught); trimamp SIGNOFF OPEN with only the three flow rows failing, every bench on the five blocks extracted; 4 of 4 macro faults caught; the goal met (0.047); 1590 s on 8 cores, 8526 CPU-s, over the 7200 CPU-s budget (`runs/ci.md`) |
| the same | b15883b | exit 0; 304 tests; the same verdicts and the same values.csv as on 287640f; 1510 s on 8 cores, 8156 CPU-s |
| the same | ea3acfb | exit 0; the same verdicts and the same values.csv as on 287640f; 1427 s on 8 cores, 7901 CPU-s |
| the same | e8b3331 | exit 2: the planted fault trimdac_divider_slip errored, its layout build having lost a race on a file of the kit's PCell library (failure log, section 23), so the trimdac configuration did not run; every other verdict as above; 1425 s, 8477 CPU-s |
| `signoff run` on each block's configuration, one at a time, and in scratch copies: bias with XM1 swapped with a K unit, bias without its right dummy, stage2's LEF without x1p's USE, stage2 with M7/M8 at half width (netlist and layout), cmfb with its pair's inputs swapped | 1808eb8 to 31100a9 | each block SIGNOFF PASS; the scratch copies raised centroid_sets_off, end_dummies_missing and lef_pins_no_use to 1 each, failed stage2's supply row at every corner (201 to 202 uA) and x1 row at ff_hot (0.618 V), and failed cmfb's loop_sign (vcmfb rising 22.9 to 32.0 mV) |
| `signoff sim` at tt while designing: the dac bench with the DAC extracted and as a netlist, the trim bench on 2 and 8 samples, selftrim, model, startup, pins, ac and cmloop at 6 and 10 pF | 8424ed6 to 287640f | the figures quoted in sections 3 and 8 and in the failure log, sections 21 to 23 |
| `make model-sweep` | c527599 | runs/model-sweep.md, the five blocks extracted and the reference a netlist (section 10) |
| `make crossings` | f723167 (the record written with runs/model-sweep.md not yet committed) | runs/crossings.md, the five blocks extracted: every row of startup, ac, cmloop, dac, noise and main met at the seven crossings (trim step 64.08 to 64.32 uV, range 4.069 mV or more); the vdd-first self-trim run missed at four of them (failure log, section 24) |
| `CI=true bash .ci/run` in a fresh clone, the machine otherwise idle | 18bcdb7 | exit 0; 258 tests; the same verdicts and values.csv as on cc7f38b; 4 of 4 planted faults caught; 1173 s on 8 cores, 7268 CPU-s (over the 7200 CPU-s budget) |
| `.ci/run` in a fresh clone with nothing beside it, empty HOME, the machine otherwise idle | cc7f38b | exit 0; 258 tests; the same verdicts and the same values.csv as on a744971; 4 of 4 planted faults caught; 1117 s on 8 cores, 7110 CPU-s (the run on 3779f3c measured 10218 CPU-s for the same simulations) |
| `.ci/run` in a fresh clone with nothing beside it, empty HOME (pytest: 258 tests; `make layout`; `make rtl`; `signoff run` on every configuration in signoff/) | a744971 | the same verdicts as on 3779f3c, and a table of rows equal to its row for row (the circuits are the same; the selftrim deck's step cap became a parameter of the same value); 4 of 4 planted faults caught; run beside `make selftrim-samples`, so its times (2811 s on 8 cores, 13108 CPU-s) are not an idle machine's |
| `make selftrim-samples` (`python3 benches/selftrim_samples.py --tt 40 --ends 10 --jobs 3 --workers 3`) | 20f0d60 (record written on a744971, documents changed) | runs/selftrim-samples.md: 80 of 80 samples trimmed themselves within 150 uV (worst 68.0 uV), 76 on the tester's code (section 8); nine runs from the second pass at 0.2 us |
| `.ci/run` in a fresh clone with nothing beside it, empty HOME (pytest: 250 tests; `make layout`; `make rtl`; `signoff run` on every configuration in signoff/) | 3779f3c | the four drawn blocks SIGNOFF PASS; trimamp SIGNOFF OPEN, with only the engine's three flow rows (not built, in `signoff/pending`) failing; every self-trim row met, vdd first on both samples too; the goal met (0.047); 4 of 4 planted faults caught, each on a row of one corner; 1656 s on 8 cores, 10218 CPU-s (over the 7200 CPU-s budget) |
| `.ci/run` in a fresh clone with nothing beside it, empty HOME (pytest: 246 tests; `make layout`; `make rtl`; `signoff run` on every configuration in signoff/) | 9347f91 | the four drawn blocks SIGNOFF PASS; trimamp SIGNOFF OPEN, with only the engine's three flow rows (not built) and the five vdd-first self-trim rows (sample 1 stops on a too-small time step) failing, all in `signoff/pending`; the goal met (0.047); 4 of 4 planted faults caught (bias start-up, divider slip, the engine's kept-bit sign, the comparator's output node); 1927 s on 8 cores, 11266 CPU-s |
| `signoff run signoff/trimamp.toml` in a fresh clone with nothing beside it (after `make layout`), before the self-trim mode | af5077f | SIGNOFF OPEN: every row met but the five rows of the self-trim mode's logic (not built, in `signoff/pending`); the source of the curves of section 6; the goal met (model_sigma_error 0.047); 2 of 2 planted circuit faults caught; 27 min 12 s |
| `signoff run` on signoff/core.toml, bias.toml, stage2.toml, cmfb.toml | bf26189 to 138aaa2 | SIGNOFF PASS each (DRC, LVS, LEF, extraction, the block's row, own rule counts; the core's layout fault caught) |
| `make crossings` (the four blocks then drawn extracted) | e9297c7 | every row held at the seven crossings (gain 89.3 dB, UGF 15.8 MHz, PM 65.6 deg, CM PM 68.8 deg, noise 14.70 nV/rtHz, start-up 36.5 us, trim step 64.03 to 64.29 uV and range 4.065 mV or more at the worst crossing); the record was regenerated on f723167 |
| the divider against a width bias | 22b72f7 | runs/divider-width.md: the LSB unchanged by +-10 nm on every bar |
| `make model-sweep` | 1a81d75 | runs/model-sweep.md then (the circuits before the blocks were drawn; the record was regenerated on f723167) |
| `.ci/run` in a fresh clone with nothing beside it, empty HOME (pytest: 209 tests; `make layout`; `signoff run` on every configuration in signoff/) | d1e7dee | the four blocks SIGNOFF PASS; trimamp SIGNOFF OPEN as above, the same values.csv as the run on af5077f (the circuits, benches and layouts are the same); 32 min 4 s |

The CPU time of the CI run on f6301ef by configuration and bench, each
bench's runs summed from the first to the last file of each run folder
(one ngspice thread a run, eight runs at once); `.ci/run` measured 11391
CPU-s for `make test` in all, and the layouts, the engine's build and
pytest take the rest. The run on 287640f, before the reference block (dV
a share of vdd inside the DAC, the DAC's rows at 27 C and 3.3 V only), is
given beside it:

| configuration | bench | runs | CPU time (s), f6301ef | CPU time (s), 287640f |
|---|---|---|---|---|
| trimamp | trim | 40 | 4652 | 3079 |
| trimamp | selftrim | 7 | 3035 | 2708 |
| trimamp | startup | 5 | 664 | 567 |
| trimamp | model | 5 | 534 | 450 |
| trimamp | noise | 5 | 434 | 309 |
| trimamp | dac | 10 (5 before) | 722 | 220 |
| trimamp | cmloop | 5 | 190 | 166 |
| trimamp | main | 5 | 140 | 141 |
| trimamp | ac | 5 | 121 | 96 |
| trimamp | supply | 1 | 22 | 18 |
| trimamp | logic | 1 | 1 | 1 |
| trimamp, faults | cmp_output_node (selftrim_tt) | 1 | 422 | 362 |
| trimamp, faults | bias_startup_open (startup_tt) | 1 | 122 | 74 |
| trimamp, faults | vref_mid_count (trim_step_tt; trimdac_divider_slip before) | 1 | 94 | 45 |
| trimamp, faults | selftrim_keep_sign (logic) | 1 | 2 | 2 |
| trimdac | trimdac, rules | 5 each | 22 | 58 |
| bias, cmfb, core, stage2 | their benches, rules and faults | | 6 or less each | 7 or less each |

The reference made every operating point dearer: each is solved from
scratch through gmin stepping, and the dac bench at tt took 960 Newton
iterations a point against 520 before (`rusage`, 75 s against 43 s for
its ten points, at the same time per iteration). Neither a nodeset on the
reference's nodes nor another gmin factor (3 or 100) moved the count. The
dac bench also runs twice a corner now, at 27 C and 3.3 V for the locked
rows and at the corner's own supply and temperature for the corner rows.
The run is over both budgets (1984 s against 1800 s on 8 cores, 11393
against 7200 CPU-s).

The cuts made for the budget: KLU and `alter` without `reset` at every
operating point of trim and model (dac with KLU too), save lists and step
caps in startup, main and supply, the self-trim clock started as vdd
passes 2.55 V (about a fifth of the time points), and the comparator
fault aimed at the typical point of the self-trim row instead of a run of
its own. They were outweighed by the drawn DAC: its extraction returns
552 devices and 2094 capacitors, where its netlist had one reference
device of 128 fingers, and a self-trim run rose from about 270 to 390
CPU-s before the cuts. The locked 40-sample trim and the self-trim rows
now take 70 % of CI's CPU time, and the run stays over the budget by
10 to 18 %.

Also run on the self-trim blocks, while designing (schematic, one corner
at a time with `signoff sim`): the design benches of calsw, ready, lshift,
cmp and cmp_step in `benches/blocks/` at the five corners, the cmp offset
on 20 mismatch samples at tt, the logic bench with its planted fault in a
copy, and the trim bench on 8 samples at tt after each change of the
operating-point options. After the comparator's added wire-load estimates
(on the circuits of 3779f3c): cmp_decide, cmp_kick and cmp_idd at the five
corners, cmp_offset on 20 samples at tt, and cmp_step at the five corners
(section 8); the selftrim bench's eight runs with Gear integration before
the CI run.

`make datasheet-benches` on a288840 (the circuits of 9347f91): every bench
ran at the five corners, its guard rows met (runs/datasheet-benches.md).

Not run for this datasheet: `make crossings` and `make
datasheet-benches` on the self-trim blocks (the latter last ran on
a288840); a layout of
the trim DAC, of the self-trim blocks and of the assembled macro; the
engine's OpenROAD flow; silicon.
