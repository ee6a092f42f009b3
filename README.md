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

RESULTS_TABLE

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
