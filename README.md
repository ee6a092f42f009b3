# trimamp

An offset-trimmed, fully differential bridge amplifier: a hard macro for
industrial and automotive pressure-sensor chips on IHP SG13G2, sg13_hv MOS
only, 3.0 to 3.6 V, -40 to 125 C. Its main figure is the input offset after
production trim, within 150 uV. A 5 kOhm Wheatstone bridge drives its inputs
at half the supply; each output carries 5 pF. Its datasheet is
`doc/datasheet.md`.

```
 t6..t0 ──► trimdac ──(2c-127)·Iu──► x1p, x1n
            Iu = gm_r·dV/128: replica of M1, dV = vdd/55.6 (rppd)
                              │
 inp ─┐   core: M0 tail, M1/M2 PMOS pair (2x4 common centroid, dummies),
 inn ─┴─► M3a/M4a loads (nbias) ‖ M3b/M4b loads (vcmfb) ──► x1p, x1n
          detector Rcm (rhigh) ‖ Ccm (cmim) from outp, outn ──► vcms
                              │
 x1p, x1n ──► stage2: M5/M6 NMOS CS, M7/M8 PMOS loads,
              Cc (cmim) + Rz (rppd) from each output back to its x1 ──► outp, outn
 vcms ──► cmfb: error amp against vref = vdd/2 (rhigh divider) ──► vcmfb
 bias: beta multiplier, NMOS K-pair, Rb (rppd), start-up ──► pbias, nbias
```

## Results

Source: the run `signoff run signoff/trimamp.toml` that `.ci/run` made on
commit 4843fed (a fresh clone with the shared folder beside it and an empty
HOME, 2026-12-25; the whole CI took 18 min 27 s on 8 cores), corners tt,
ss_cold, ss_hot, ff_cold, ff_hot; the trim rows on 40 fixed-seed mismatch
samples at tt, the CMRR's sampled rows on 20. Every bench simulates the
core from its extracted layout (`layout/core.py`, Magic, capacitance only)
and the other four blocks (bias, stage2, cmfb, trimdac) as transistors from
their SPICE netlists; the table's words "on the schematic" are the
command's, which says so while any block is undrawn. The `model` rows are
the error-and-noise model's (`model/`), with parameters from that run's
block simulations. Verdict: SIGNOFF PASS (every row met, the stretch row
of the trimmed drift too; the goal model_sigma_error = 0.0007 within 0.3;
both planted circuit faults caught). The core alone (`signoff run
signoff/core.toml`: the kit's DRC, LVS, extraction, the first stage's gain
with a CM servo, the project's own LU.b and wide-line counts, the planted
layout fault) ended SIGNOFF PASS in the same CI run. Later commits change
documents, records and comments only; CI runs on 410852f (15 min 7 s)
and on c68b26c (13 min 47 s, a clone with nothing beside it, the bench
drivers' shared Sample class) wrote the same values, both verdicts SIGNOFF
PASS.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DC differential gain (extracted core) | at least 80 | 89.46 | dB | ff_hot | 89.46 | 100.15 | met on the schematic |
| Unity-gain frequency (extracted core) | at least 8 | 14.23 | MHz | ss_hot | 14.23 | 22.735 | met on the schematic |
| Differential phase margin | at least 55 | 61.701 | deg | ff_cold | 61.701 | 80.722 | met on the schematic |
| Common-mode feedback loop phase margin | at least 45 | 66.119 | deg | ff_cold | 66.119 | 73.055 | met on the schematic |
| Input noise density at 100 kHz, DAC at full scale | at most 20 | 14.938 | nV/rtHz | ss_hot | 10.456 | 14.938 | met on the schematic |
| Input noise density at 1 kHz (reported, binds nothing) | no limit | 37.355 | nV/rtHz | tt | 30.607 | 47.056 | measured on the schematic (stretch) |
| Supply current, idle, taken from a transient | at most 1.2 | 0.6411 | mA | tt | 0.6411 | 0.6411 | met on the schematic |
| Closed-loop gain error of the whole macro, typical corner | at most 0.5 | 0.019839 | % | tt | 0.019839 | 0.019839 | met on the schematic |
| Closed-loop gain error of the whole macro | at most 0.5 | 0.050834 | % | ff_hot | 0.016135 | 0.050834 | met on the schematic |
| Output common mode from half the supply | at most 30 | 3.6993 | mV | ss_hot | 0.75616 | 3.6993 | met on the schematic |
| Settling after the supply ramp, fast and slow ramps (bias start-up and CMFB) | at most 100 | 36.599 | us | ss_cold | 19.239 | 36.599 | met on the schematic |
| Trim range referred to the input, each direction (at 27 C, 3.3 V) | at least 4 | 4.0684 | mV | ss_cold temp=27 vdd=3.3 | 4.0684 | 4.0737 | met on the schematic |
| Largest trim step referred to the input (at 27 C, 3.3 V) | at most 65 | 64.17 | uV | ff_cold temp=27 vdd=3.3 | 64.08 | 64.17 | met on the schematic |
| Input offset after trim, magnitude, every sample | at most 150 | 63.824 | uV | tt sample 1 | 1.0508 | 63.824 | met on the schematic |
| Untrimmed input offset, sigma of 40 samples (reported) | no limit | 338.9 | uV | tt, sigma of 40 samples | 338.9 | 338.9 | measured on the schematic (stretch) |
| Trimmed offset drift, -40 to 125 C, trimmed once at 27 C (stretch) | at most 1 | 0.92469 | uV/C | tt sample 40 | 0.046507 | 0.92469 | met on the schematic (stretch) |
| Untrimmed offset sigma from the model (reported; judged by the goal) | no limit | 338.67 | uV | tt | 338.67 | 338.67 | measured on the schematic (stretch) |
| ac: differential output at the operating point, servo on | at most 20 | 0.034974 | mV | ff_hot | 0.028975 | 0.034974 | met on the schematic |
| ac: bias current at the operating point | at least 5 | 8.6548 | uA | ss_cold | 8.6548 | 13.886 | met on the schematic |
| cmloop: differential output at the operating point, servo on | at most 20 | 0.034974 | mV | ff_hot | 0.028975 | 0.034974 | met on the schematic |
| cmloop: bias current at the operating point | at least 5 | 8.6548 | uA | ss_cold | 8.6548 | 13.886 | met on the schematic |
| noise: differential output at the operating point, code 127, servo on | at most 20 | 4.4622 | mV | ff_hot | 3.6901 | 4.4622 | met on the schematic |
| noise: bias current at the operating point | at least 5 | 8.6548 | uA | ss_cold | 8.6548 | 13.886 | met on the schematic |
| dac: largest differential output over the 128 operating points, servo on | at most 20 | 4.0737 | mV | ff_cold temp=27 vdd=3.3 | 4.0684 | 4.0737 | met on the schematic |
| dac: least bias current over the 128 operating points | at least 5 | 10.119 | uA | ss_cold temp=27 vdd=3.3 | 10.119 | 10.779 | met on the schematic |
| psrr: differential output at the operating point, codes 64 and 127, servo on | at most 20 | 4.4622 | mV | ff_hot | 3.6901 | 4.4622 | met on the schematic |
| psrr: bias current at the operating point | at least 5 | 8.6548 | uA | ss_cold | 8.6548 | 13.886 | met on the schematic |
| supply: bias current while the current is measured | at least 5 | 10.426 | uA | tt | 10.426 | 10.426 | met on the schematic |
| main: bias current while the loop is measured | at least 5 | 8.6548 | uA | ss_cold | 8.6548 | 13.886 | met on the schematic |
| main: trim correction at code 127 seen at zero input, referred to the input | at least 3 | 3.6895 | mV | ss_cold | 3.6895 | 4.4602 | met on the schematic |
| startup: the bias's end value at the full supply, against which both ramps are judged | at least 5 | 8.6548 | uA | ss_cold | 8.6548 | 13.886 | met on the schematic |
| trim: least bias current of every operating point the search and the measurements read | at least 5 | 8.5763 | uA | tt sample 13 | 8.5763 | 9.4908 | met on the schematic |
| model: share of 20000 fixed-seed model samples trimmed within 150 uV | at least 99.9 | 100 | % | tt | 100 | 100 | met on the schematic |
| model: the replica's compression x = dV/(2 Vov) (DR13) | at most 0.2 | 0.17771 |  | ff_cold | 0.096306 | 0.17771 | met on the schematic |
| model: least bias current of the block simulation's operating points | at least 5 | 8.6548 | uA | ss_cold | 8.6548 | 13.886 | met on the schematic |
| model: thermal input noise at 100 kHz with the bridge (beside noise_100k) | no limit | 11.929 | nV/rtHz | tt | 10.082 | 14.382 | measured on the schematic (stretch) |
| model: thermal input noise at 100 kHz, amplifier alone (beside noise_amp) | no limit | 7.7083 | nV/rtHz | tt | 6.1044 | 9.8444 | measured on the schematic (stretch) |
| noise: input noise at 100 kHz, amplifier alone (bridge noiseless) | no limit | 8.3837 | nV/rtHz | tt | 6.7045 | 10.639 | measured on the schematic (stretch) |
| model: gm1 Rb, the pair's gm per side times Rb at the corner (DR5) | no limit | 7.4949 |  | tt | 7.0101 | 8.1444 | measured on the schematic (stretch) |
| model: gm6 Rb, the second stage's gm times Rb at the corner (DR5) | no limit | 17.372 |  | tt | 16.53 | 18.073 | measured on the schematic (stretch) |
| model: the trim step its block simulation reads at the corner | no limit | 64.112 | uV | tt | 58.114 | 70.273 | measured on the schematic (stretch) |
| CMRR at DC (1 Hz), code 64, no mismatch (reported) | no limit | 140.04 | dB | tt | 137.15 | 142.57 | measured on the schematic (stretch) |
| CMRR at 10 kHz, code 64, no mismatch (reported) | no limit | 140.24 | dB | tt | 137.41 | 142.41 | measured on the schematic (stretch) |
| CMRR at DC (1 Hz), code 127, no mismatch (reported) | no limit | 97.935 | dB | tt | 95.045 | 100.45 | measured on the schematic (stretch) |
| CMRR at 10 kHz, code 127, no mismatch (reported) | no limit | 96.54 | dB | tt | 94.419 | 98.428 | measured on the schematic (stretch) |
| CMRR at DC (1 Hz), worse of codes 64 and 127, 20 mismatch samples (reported; the figure is the least sample) | no limit | 97.885 | dB | tt sample 1 | 97.442 | 98.966 | measured on the schematic (stretch) |
| CMRR at 10 kHz, worse of codes 64 and 127, 20 mismatch samples (reported; the figure is the least sample) | no limit | 96.366 | dB | tt sample 1 | 95.847 | 97.566 | measured on the schematic (stretch) |
| CMRR at DC (1 Hz), code 64, 20 mismatch samples (reported; the figure is the least sample) | no limit | 132.62 | dB | tt sample 1 | 118.13 | 153.29 | measured on the schematic (stretch) |
| CMRR at 10 kHz, code 64, 20 mismatch samples (reported; the figure is the least sample) | no limit | 131.65 | dB | tt sample 1 | 117.16 | 143.62 | measured on the schematic (stretch) |
| Differential output swing, peak to peak, gain -10 loop, incremental gain within 1 % (reported) | no limit | 6.0114 | V | tt | 5.1726 | 6.6996 | measured on the schematic (stretch) |
| Highest single-ended output at the ends of the swing (reported) | no limit | 3.154 | V | tt | 2.7968 | 3.4734 | measured on the schematic (stretch) |
| Lowest single-ended output at the ends of the swing (reported) | no limit | 0.14833 | V | tt | 0.111 | 0.2616 | measured on the schematic (stretch) |
| Slew rate, differential, gain -10 loop, 4 V step, largest dV/dt of the slower edge (reported) | no limit | 17.217 | V/us | tt | 14.526 | 21.203 | measured on the schematic (stretch) |
| Mean slope from 20 % to 80 % of the 4 V step, slower edge (reported) | no limit | 13.816 | V/us | tt | 10.439 | 18.205 | measured on the schematic (stretch) |
| Settling to 0.1 %, gain -10 loop, 100 mV differential output step, slower edge (reported) | no limit | 0.66908 | us | tt | 0.56598 | 0.78826 | measured on the schematic (stretch) |
| cmrr: differential output at the operating point, codes 64 and 127, servo on | at most 20 | 4.4622 | mV | ff_hot | 3.6901 | 4.4622 | met on the schematic |
| cmrr: bias current at the operating point | at least 5 | 8.6548 | uA | ss_cold | 8.6548 | 13.886 | met on the schematic |
| cmrr: differential output at the operating point of every mismatch sample, servo on | at most 20 | 4.8438 | mV | tt sample 11 | 3.3531 | 4.8438 | met on the schematic |
| cmrr: bias current at the operating point of every mismatch sample | at least 5 | 9.9543 | uA | tt sample 13 | 9.9543 | 10.28 | met on the schematic |
| swing: least bias current over the sweep | at least 5 | 8.6548 | uA | ss_cold | 8.6548 | 13.886 | met on the schematic |
| slew: least bias current over the transient | at least 5 | 8.6463 | uA | ss_cold | 8.6463 | 13.875 | met on the schematic |
| settle: least bias current over the transient | at least 5 | 8.6548 | uA | ss_cold | 8.6548 | 13.886 | met on the schematic |
| PSRR referred to the input at DC (1 Hz), code 64 (reported) | no limit | 100.56 | dB | tt | 100.39 | 100.72 | measured on the schematic (stretch) |
| PSRR referred to the input at 10 kHz, code 64 (reported) | no limit | 100.82 | dB | tt | 100.54 | 101.11 | measured on the schematic (stretch) |
| PSRR referred to the input at DC (1 Hz), code 127 (reported) | no limit | 58.483 | dB | tt | 58.33 | 58.637 | measured on the schematic (stretch) |
| PSRR referred to the input at 10 kHz, code 127 (reported) | no limit | 58.712 | dB | tt | 58.45 | 59.011 | measured on the schematic (stretch) |

The datasheet, `doc/datasheet.md`, gives these figures with min, typical
and max over the corners, the figures reported beside them (CMRR, PSRR,
output swing, slew rate, settling), the model beside the transistors, the
typical curves, the trim procedure and the application.

![open-loop response](doc/img/ac.png)
![trimmed offset against temperature](doc/img/offset_temp.png)

Drawn by `make plots` (`doc/plots.py`) from the tables of the same run,
extracted core: the open-loop response at each corner, and the trimmed
offset of each of the 40 samples against temperature (trimmed once at
27 C, 3.3 V).

## Commands

The project needs `signoff`, the project's tested sign-off command, on the
PATH, with ngspice 45, KLayout, Magic and Netgen and the IHP SG13G2 kit
under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means every failing item stands in `signoff/pending`, which
lists what is not met or not built yet.

- `make`: draws the core, then the sign-off of the macro (`signoff run
  signoff/trimamp.toml`), then its table of results.
- `make test`: the test command: pytest (the project's measurements, the
  model, the trim search, the plots' readers and the rule script), `make
  layout` (the core's GDS in `build/gds/`), then `signoff run` on each
  configuration in `signoff/` (`trimamp.toml`, the macro; `core.toml`, the
  drawn core alone).

Outside CI: `make model-sweep` (the model over 100,000 samples a corner,
3.0 to 3.6 V, -40 to 125 C: `runs/model-sweep.md`), `make crossings` (the
benches at the corner crossings: `runs/crossings.md`), `make plots` (the
datasheet's curves from a run's folder, `SPEC=...`), `make layout-png` (the
drawn core's picture), `make pending`. `.ci/run` installs what these use
and runs `make test`.

## Layout of the project

- `cells/`: the blocks and the top. Blocks, one hand-written subcircuit a
  file in `cells/`: `bias`, `core`, `stage2`, `cmfb`, `trimdac` (typed out
  by `cells/gen_trimdac.py`, which holds the reasons for its sizes);
  `cells/trimamp.sp` is the top, which only instantiates them. Ports:
  `trimamp vdd vss inp inn outp outn t0 … t6`; t6..t0 are static offset-
  binary CMOS levels held by the chip after trim (code c puts c DAC units
  into x1p and 127 - c into x1n). Shared interface numbers are in "trimamp:
  block interfaces and first-cut sizing" (`doc/design.md`).
- `layout/`: `core.py` draws the core from the kit's PCells; `rules.py`
  counts LU.b and wide-line spacing faults on a GDS (the project's own
  measurement of two of the kit's rules); `png.py` draws its picture.
- `benches/`: the sign-off benches (plain ngspice decks), their rig
  (`benches/lib/rig.sp`: bridge, trim-code drivers, DC servo), `post.py`
  (figures from the decks' tables), `trim.py` (the trim search on the
  transistors, one ngspice process a mismatch sample) and `model.py` (the
  model's command bench). `benches/blocks/` holds each block's design-time
  benches and their configurations, run with `signoff sim`; CI does not run
  them. `benches/core.sp` is the core's own bench; `benches/crossings.toml`
  and `crossings.py` run the crossings.
- `meas/`: the measurements the benches make. `model/`: the error-and-noise
  model (Pelgrom sum, thermal noise, DAC weights and errors), the trim
  procedure `sar_trim`, the block simulation it reads, and the sweep.
- `tests/`: pytest tests of `meas/`, `model/`, the ngspice driver, the
  plots' readers and `layout/rules.py`; `tests/faults/`: planted faults
  (patches applied to a copy by signoff): `bias_startup_open` (the bias's
  start-up injector cut, caught by `startup`), `trimdac_divider_slip` (the
  DAC divider's middle bars typed 10 times short, caught by the model's
  yield row) and `core_load_via` (a via left out of the core's load strap,
  caught by LVS).
- `doc/`: `datasheet.md`; `design_review.rst`, the review table (every
  finding, its fix, the run that shows it, its status); `design.md`, the
  blocks' shared interface numbers; `plots.py` and `img/`.
  `notes/failures.md`: design failures, cause and fix. `runs/`: records of
  runs too long for CI.
