# trimamp

An offset-trimmed, fully differential bridge amplifier: a hard macro for
industrial and automotive pressure-sensor chips on IHP SG13G2, sg13_hv MOS
only, 3.0 to 3.6 V, -40 to 125 C. Its main figure is the input offset after
production trim, within 150 uV. A 5 kOhm Wheatstone bridge drives its inputs
at half the supply; each output carries 5 pF.

```
 t6..t0 ──► trimdac ──(2c-127)·Iu──► x1p, x1n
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
"trimamp: block interfaces and first-cut sizing" (`docs/design.md`).

## Results

Every figure below comes from the schematic: all five blocks simulated as
transistors from their SPICE netlists with the kit's models, no layout drawn
or extracted yet (the rows marked "extracted core" are judged on the
schematic until the core is drawn). Source: the run `signoff run
signoff/trimamp.toml` that `.ci/run` made on commit 79c3adc (a fresh clone,
2026-12-25, 5 min 50 s on 8 cores; repeated on 91c3006, 5 min 27 s, the
same table): corners tt, ss_cold, ss_hot, ff_cold,
ff_hot; the trim rows on 40 fixed-seed mismatch samples at tt. Its verdict
was SIGNOFF OPEN: the two trim-DAC rows below miss at the ss and ff
corners, and the model is not built; `signoff/pending` lists each with its
reason.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DC differential gain (extracted core) | at least 80 | 89.352 | dB | ff_hot | 89.352 | 100.16 | met on the schematic |
| Unity-gain frequency (extracted core) | at least 8 | 14.286 | MHz | ss_hot | 14.286 | 22.826 | met on the schematic |
| Differential phase margin | at least 55 | 62.247 | deg | ff_cold | 62.247 | 81.398 | met on the schematic |
| Common-mode feedback loop phase margin | at least 45 | 67.236 | deg | ff_cold | 67.236 | 74.074 | met on the schematic |
| Input noise density at 100 kHz, DAC at full scale | at most 20 | 14.944 | nV/rtHz | ss_hot | 10.397 | 14.944 | met on the schematic |
| Input noise density at 1 kHz (reported, binds nothing) | no limit | 38.085 | nV/rtHz | tt | 31.141 | 48.115 | measured on the schematic (stretch) |
| Supply current, idle, taken from a transient | at most 1.2 | 0.62645 | mA | tt | 0.62645 | 0.62645 | met on the schematic |
| Closed-loop gain error of the whole macro, typical corner | at most 0.5 | 0.019486 | % | tt | 0.019486 | 0.019486 | met on the schematic |
| Closed-loop gain error of the whole macro | at most 0.5 | 0.048044 | % | ff_hot | 0.015938 | 0.048044 | met on the schematic |
| Output common mode from half the supply | at most 30 | 12.564 | mV | ff_hot | 7.1441 | 12.564 | met on the schematic |
| Settling after the supply ramp, fast and slow ramps (bias start-up and CMFB) | at most 100 | 2.9064 | us | ss_hot | 1.5603 | 2.9064 | met on the schematic |
| Trim range referred to the input, each direction (at 27 C, 3.3 V) | at least 4 | 3.9596 | mV | ss_cold temp=27 vdd=3.3 | 3.9596 | 4.2003 | missed on the schematic |
| Largest trim step referred to the input (at 27 C, 3.3 V) | at most 65 | 66.16 | uV | ff_cold temp=27 vdd=3.3 | 62.37 | 66.16 | missed on the schematic |
| Input offset after trim, magnitude, every sample | at most 150 | 60.881 | uV | tt sample 11 | 0.73505 | 60.881 | met on the schematic |
| Untrimmed input offset, sigma of 40 samples (reported) | no limit | 365.51 | uV | tt, sigma of 40 samples | 365.51 | 365.51 | measured on the schematic (stretch) |
| Trimmed offset drift, -40 to 125 C, trimmed once at 27 C (stretch) | at most 1 | 1.7671 | uV/C | tt sample 4 | 0.045 | 1.7671 | missed on the schematic (stretch) |
| Untrimmed offset sigma from the model (reported; judged by the goal) | no limit |  | uV |  |  |  | not measured (stretch) |
| ac: differential output at the operating point, servo on | at most 20 | 0.04423 | mV | ff_hot | 0.024924 | 0.04423 | met on the schematic |
| ac: bias current at the operating point | at least 5 | 8.6548 | uA | ss_cold | 8.6548 | 13.886 | met on the schematic |
| cmloop: differential output at the operating point, servo on | at most 20 | 0.04423 | mV | ff_hot | 0.024924 | 0.04423 | met on the schematic |
| cmloop: bias current at the operating point | at least 5 | 8.6548 | uA | ss_cold | 8.6548 | 13.886 | met on the schematic |
| noise: differential output at the operating point, code 127, servo on | at most 20 | 5.6431 | mV | ff_hot | 3.1943 | 5.6431 | met on the schematic |
| noise: bias current at the operating point | at least 5 | 8.6548 | uA | ss_cold | 8.6548 | 13.886 | met on the schematic |
| dac: largest differential output over the 128 operating points, servo on | at most 20 | 4.2003 | mV | ff_cold temp=27 vdd=3.3 | 3.9596 | 4.2003 | met on the schematic |
| dac: least bias current over the 128 operating points | at least 5 | 10.119 | uA | ss_cold temp=27 vdd=3.3 | 10.119 | 10.779 | met on the schematic |
| supply: bias current while the current is measured | at least 5 | 10.426 | uA | tt | 10.426 | 10.426 | met on the schematic |
| main: bias current while the loop is measured | at least 5 | 8.6548 | uA | ss_cold | 8.6548 | 13.886 | met on the schematic |
| startup: the bias's end value at the full supply, against which both ramps are judged | at least 5 | 8.6548 | uA | ss_cold | 8.6548 | 13.886 | met on the schematic |
| trim: least bias current of every operating point the search and the measurements read | at least 5 | 8.5763 | uA | tt sample 13 | 8.5763 | 9.4908 | met on the schematic |

![open-loop response](docs/img/ac.png)
![trim DAC](docs/img/dac.png)

The two plots are drawn by `docs/plots.py` from the tables of the same run
(open-loop response at each corner; input-referred offset against the trim
code at 27 C and 3.3 V, no mismatch): schematic figures.

Figures the same run printed beside the rows (the benches' logs):
- amplifier alone at 100 kHz (bridge noiseless, `noise.en_100k_amp_nv`):
  8.3 nV/rtHz at tt, 10.6 at ss_hot (budget 14);
- trimmed offset with the trimmed code at 3.0 V and 3.6 V
  (`trim.offset_3v0_uv`, `trim.offset_3v6_uv`): at most 64.1 and 63.7 uV
  over the 40 samples; codes found 51..77;
- the trim step at 27 C, 3.3 V: 64.05 uV at tt, 62.37 at ss, 66.16 at ff
  (`dac.lsb_uv`).

Known limits of this first cut, from the blocks' design-time benches
(`benches/blocks/`, `signoff sim` on the block alone) and scratch runs of the
blocks made while designing them; these are not sign-off figures:
- the trim step follows the process (Iu is mirrored from the bias): the
  replica reference of the architecture is the fix (pending);
- the DAC's gate-line filter (54 MOhm, about 37 pF) has a 2.3 ms time
  constant at tt: after a supply ramp the DAC current was within 1% at
  13.5 ms in a scratch transient, so the trim correction is not settled
  within the start-up row's 100 us (the row judges the bias and the CMFB);
  its corner is 70 Hz at tt but 126 Hz at ff_hot, above the architecture's
  100 Hz;
- gm1 at ss_hot is 0.594 mS against the budget's 0.6 mS; the gain margin
  at unity feedback is about 9 to 10 dB;
- the output common mode is 12.6 mV from vdd/2 at ff_hot in `main`, inside
  the 30 mV row but above the 10 mV target.

## Commands

The project needs `signoff`, the project's tested sign-off command, on the
PATH, with ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last
line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failing item
stands in `signoff/pending`, which lists what is not met or not built yet.

- `make`: the sign-off of the macro (`signoff run signoff/trimamp.toml`),
  then its table of results.
- `make test`: the test command: pytest (the project's measurements and the
  trim search), then `signoff run` on each configuration in `signoff/`.
- `make pending`: the pending list.

`.ci/run` installs what these use and runs `make test`.

## Layout of the project

- `cells/`: the blocks and the top.
- `benches/`: the sign-off benches (plain ngspice decks), their rig
  (`benches/lib/rig.sp`: bridge, trim-code drivers, DC servo), `post.py`
  (figures from the decks' tables) and `trim.py` (the trim search on the
  transistors, one ngspice process a mismatch sample). `benches/blocks/`
  holds each block's design-time benches and their configurations, run with
  `signoff sim`; CI does not run them.
- `meas/`: the measurements the benches make; `model/`: the trim procedure
  (`model.trim.sar_trim`); the error-and-noise model is not built yet.
- `tests/`: pytest tests of `meas/` and `model/`; `tests/faults/`: planted
  faults (patches applied to a copy by signoff).
- `docs/review.md`: the review table; `doc/design_review.rst`: cases of the
  second review; `notes/failures.md`: design failures, cause and fix.
