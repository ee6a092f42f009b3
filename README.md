# trimamp

An offset-trimmed, fully differential bridge amplifier: a hard macro for
industrial and automotive pressure-sensor chips on IHP SG13G2, sg13_hv MOS
only, 3.0 to 3.6 V, -40 to 125 C. Its main figure is the input offset after
production trim, within 150 uV. A 5 kOhm Wheatstone bridge drives its inputs
at half the supply; each output carries 5 pF.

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

Blocks, one hand-written subcircuit a file in `cells/`: `bias`, `core`,
`stage2`, `cmfb`, `trimdac` (typed out by `cells/gen_trimdac.py`, which holds
the reasons for its sizes); `cells/trimamp.sp` is the top, which only
instantiates them. Ports: `trimamp vdd vss inp inn outp outn t0 … t6`; t6..t0
are static offset-binary CMOS levels held by the chip after trim (code c puts
c DAC units into x1p and 127 - c into x1n). Shared interface numbers are in
"trimamp: block interfaces and first-cut sizing" (`doc/design.md`).

## Results

Source: the run `signoff run signoff/trimamp.toml` that `.ci/run` made on
commit 12b5ba2 (a fresh clone with the shared folder beside it and an empty
HOME, 2026-12-25; the whole CI took 14 min 22 s on 8 cores), corners tt,
ss_cold, ss_hot, ff_cold, ff_hot; the trim rows on 40 fixed-seed mismatch
samples at tt. A run on 8d9b59b, with the same circuits, printed the same
table. Every bench simulates the core from its extracted layout (`layout/core.py`, Magic,
capacitance only) and the other four blocks (bias, stage2, cmfb, trimdac)
as transistors from their SPICE netlists; the table's words "on the
schematic" are the command's, which says so while any block is undrawn.
Every locked row is met; its verdict was SIGNOFF OPEN, the model and its
goal being unbuilt (`signoff/pending` lists each with its reason); the
stretch row of the trimmed drift is missed by 3 of the 40 samples. The core
alone (`signoff run signoff/core.toml`: the kit's DRC, LVS, extraction, the
first stage's gain with a CM servo, the project's own LU.b and wide-line
counts, the planted layout fault) ended SIGNOFF PASS in the same CI run.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DC differential gain (extracted core) | at least 80 | 89.512 | dB | ff_hot | 89.512 | 100.14 | met on the schematic |
| Unity-gain frequency (extracted core) | at least 8 | 14.23 | MHz | ss_hot | 14.23 | 22.735 | met on the schematic |
| Differential phase margin | at least 55 | 61.701 | deg | ff_cold | 61.701 | 80.722 | met on the schematic |
| Common-mode feedback loop phase margin | at least 45 | 66.047 | deg | ff_cold | 66.047 | 73.001 | met on the schematic |
| Input noise density at 100 kHz, DAC at full scale | at most 20 | 14.947 | nV/rtHz | ss_hot | 10.462 | 14.947 | met on the schematic |
| Input noise density at 1 kHz (reported, binds nothing) | no limit | 37.551 | nV/rtHz | tt | 30.777 | 47.313 | measured on the schematic (stretch) |
| Supply current, idle, taken from a transient | at most 1.2 | 0.6411 | mA | tt | 0.6411 | 0.6411 | met on the schematic |
| Closed-loop gain error of the whole macro, typical corner | at most 0.5 | 0.019843 | % | tt | 0.019843 | 0.019843 | met on the schematic |
| Closed-loop gain error of the whole macro | at most 0.5 | 0.05053 | % | ff_hot | 0.016147 | 0.05053 | met on the schematic |
| Output common mode from half the supply | at most 30 | 4.6832 | mV | ss_hot | 0.15443 | 4.6832 | met on the schematic |
| Settling after the supply ramp, fast and slow ramps (bias start-up and CMFB) | at most 100 | 36.6 | us | ss_cold | 19.25 | 36.6 | met on the schematic |
| Trim range referred to the input, each direction (at 27 C, 3.3 V) | at least 4 | 4.0684 | mV | ss_cold temp=27 vdd=3.3 | 4.0684 | 4.0737 | met on the schematic |
| Largest trim step referred to the input (at 27 C, 3.3 V) | at most 65 | 64.17 | uV | ff_cold temp=27 vdd=3.3 | 64.08 | 64.17 | met on the schematic |
| Input offset after trim, magnitude, every sample | at most 150 | 63.886 | uV | tt sample 21 | 0.26287 | 63.886 | met on the schematic |
| Untrimmed input offset, sigma of 40 samples (reported) | no limit | 333.16 | uV | tt, sigma of 40 samples | 333.16 | 333.16 | measured on the schematic (stretch) |
| Trimmed offset drift, -40 to 125 C, trimmed once at 27 C (stretch) | at most 1 | 1.3609 | uV/C | tt sample 7 | 0.036748 | 1.3609 | missed on the schematic (stretch) |
| Untrimmed offset sigma from the model (reported; judged by the goal) | no limit |  | uV |  |  |  | not measured (stretch) |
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

Figures the run on 8d9b59b printed beside the rows (the benches' logs;
extracted core):
- amplifier alone at 100 kHz (bridge noiseless, `noise.en_100k_amp_nv`):
  10.65 nV/rtHz at ss_hot (budget 14);
- start-up with the trim at code 127 (`startup.trim_settle_1us_us`): the
  correction within half a step of its operating point 19 to 37 us after a
  1 us ramp; the worst of all three conditions is the row's 36.6 us;
- the trim step at 27 C, 3.3 V (`dac.lsb_uv`): 64.07 uV at ss, 64.11 at
  tt, 64.15 at ff;
- each sample's own step (`trim.lsb_uv`, over codes 0 to 127): 63.74 to
  64.74 uV over the 40 samples, sigma 0.18 uV (0.29 %); its range each
  direction (`trim.range_mv`) 4.048 to 4.111 mV; its largest single step
  (`trim.step_uv`) 64.5 to 76.2 uV: that one includes the unit sources'
  mismatch at the binary carries (DNL), which the locked step row, judged
  on the DAC without mismatch, does not see;
- the trimmed offset with the code found at 3.3 V, read at 3.0 and 3.6 V
  (`trim.offset_3v0_uv`, `trim.offset_3v6_uv`): at most 158.1 and 82.4 uV
  over the 40 samples (design review DR6: the step is a fraction of vdd, so
  a correction C moves by C/3.3 V per volt; the specification judges the
  trimmed offset at 3.3 V); codes found 54 to 81.

Figures of the first stage alone (`signoff/core.toml`, extracted core):
DC gain 49.7 dB worst (ff_hot) against the 46 dB budget line; core area
23,454 um² (109.1 x 215.1 um); wiring 1.54 pF in all.

Corner crossings (ss at 3.6 V -40 C, ff at 3.0 V 125 C, ss with bcs and ff
with wcs passives, sf at 3.0 V -40 C, fs at 3.0 V 125 C and 3.6 V -40 C):
`make crossings` runs each block's shortest bench there once, outside CI,
and `runs/crossings.md` holds every run's lines, misses too. On commit
1d24b5c (extracted core) every row held at all seven: gain 89.3 dB worst,
UGF 15.9 MHz, phase margin 66.4 deg, CM phase margin 67.6 deg, noise
14.70 nV/rtHz at 100 kHz, gain error 0.051 %, vocm 5.1 mV, start-up
36.5 us, trim step 63.97 to 64.26 uV (27 C, 3.3 V), main.trim_mv 3.69 mV
or more.

![open-loop response](doc/img/ac.png)
![trim DAC](doc/img/dac.png)
![drawn core](doc/img/core.png)

The first two plots are drawn by `doc/plots.py` from the tables of the same
run (open-loop response at each corner; input-referred offset against the
trim code at 27 C and 3.3 V, no mismatch), extracted core; the third is the
drawn core, by `make layout-png` (`layout/png.py`).

## Commands

The project needs `signoff`, the project's tested sign-off command, on the
PATH, with ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last
line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failing item
stands in `signoff/pending`, which lists what is not met or not built yet.

- `make`: draws the core, then the sign-off of the macro (`signoff run
  signoff/trimamp.toml`), then its table of results.
- `make test`: the test command: pytest (the project's measurements, the
  trim search and the rule script), `make layout` (the core's GDS in
  `build/gds/`), then `signoff run` on each configuration in `signoff/`
  (`trimamp.toml`, the macro; `core.toml`, the drawn core alone).
- `make crossings`: the benches at the corner crossings (outside CI),
  written to `runs/crossings.md`.
- `make layout-png`: the picture of the drawn core.
- `make pending`: the pending list.

`.ci/run` installs what these use and runs `make test`.

## Layout of the project

- `cells/`: the blocks and the top.
- `layout/`: `core.py` draws the core from the kit's PCells; `rules.py`
  counts LU.b and wide-line spacing faults on a GDS (the project's own
  measurement of two of the kit's rules); `png.py` draws its picture.
- `benches/`: the sign-off benches (plain ngspice decks), their rig
  (`benches/lib/rig.sp`: bridge, trim-code drivers, DC servo), `post.py`
  (figures from the decks' tables) and `trim.py` (the trim search on the
  transistors, one ngspice process a mismatch sample). `benches/blocks/`
  holds each block's design-time benches and their configurations, run with
  `signoff sim`; CI does not run them. `benches/core.sp` is the core's own
  bench; `benches/crossings.toml` and `crossings.py` run the crossings.
- `meas/`: the measurements the benches make; `model/`: the trim procedure
  (`model.trim.sar_trim`); the error-and-noise model is not built yet.
- `tests/`: pytest tests of `meas/`, `model/`, the trim bench's driver and
  `layout/rules.py`; `tests/faults/`: planted faults (patches applied to a
  copy by signoff): `bias_startup_open` (the bias's start-up injector cut,
  caught by `startup`) and `core_load_via` (a via left out of the core's
  load strap, caught by LVS).
- `doc/`: `design_review.rst`, the review table (every finding, its fix,
  the run that shows it, its status); `design.md`, the blocks' shared
  interface numbers; `plots.py` and `img/`. `notes/failures.md`: design
  failures, cause and fix. `runs/`: records of runs too long for CI.
