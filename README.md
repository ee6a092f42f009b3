# trimamp

An offset-trimmed, fully differential bridge amplifier: a hard macro for
industrial and automotive pressure-sensor chips on IHP SG13G2, sg13_hv MOS
only, 3.0 to 3.6 V, -40 to 125 C. Its main figure is the input offset after
production trim, within 150 uV. A 5 kOhm Wheatstone bridge drives its inputs
at half the supply; each output carries 5 pF. Its datasheet is
`doc/datasheet.md`.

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

 self-trim mode (mode 1), blocks of the vdd domain and the engine at dvdd:
 inp, inn pins ── calsw: sw_in ──► core inputs; sw_short to vdd/2; sw_x1, sw_out
 outp, outn ──► cmp: clocked latch, decision held, down-shifted ──► cmp_q
 ready: bias running, vdd above threshold, settled ──► ready (dvdd)
 clk, rst_n, mode, cal, t6..t0 ──► selftrim (rtl/selftrim.sv) ──► code, switches,
     strobe ──► lshift x12 (dvdd to vdd) ──► trimdac, calsw, cmp; done, code_out
```

## Getting started

The project needs these tools on the PATH, with the IHP SG13G2 PDK under
`$PDK_ROOT`:

| tool | version used here |
|---|---|
| IHP SG13G2 PDK (`$PDK_ROOT/ihp-sg13g2`) | 0.3.0 |
| ngspice | 45 |
| KLayout (with the PDK's PCells) | 0.30.8 |
| Magic | 8.3.629 |
| Netgen | 1.5.321 |
| signoff, the project's tested sign-off command | 1.6c |
| Icarus Verilog (iverilog, vvp; ngspice's d_cosim runs its libvvp) | 13.0 (`.ci/run` installs Debian's iverilog if it is missing) |
| Python | 3.11 with numpy, pytest, matplotlib and klayout (`.ci/run` installs them with pip) |

`PYTHON_EXE` names a Python that can import `klayout.db` and the PDK's
PCell library; the layout scripts run under it (default `python3`).
`signoff` is needed for every simulation: the decks in `benches/` name the
cells but not the models, and `signoff` supplies the models, the corner,
the temperature, the mismatch seed and the extracted netlists. Only a last
line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failing
item stands in `signoff/pending`, which lists what is not met or not built
yet.

The two commands:

- `make test`: the test command, as CI runs it. pytest, `make layout` (the
  drawn blocks' GDS in `build/gds/` and their LEF in `build/lef/`), `make
  rtl` (the engine compiled by Icarus for ngspice's d_cosim, in
  `build/rtl/`), then `signoff run` on each configuration in `signoff/`.
  About 25 minutes on 8 cores and 130 to 140 CPU-minutes (`runs/ci.md`).
- `make`: the layouts, then `signoff run signoff/trimamp.toml` and its
  table of results.

The macro's benches simulate the drawn blocks from their layouts, so in a
fresh clone run `make layout` (and `make rtl` for the self-trim run) before
the first bench; `--schematic` runs a bench on the netlists instead. One
bench at one corner, while designing: `signoff sim signoff/trimamp.toml ac
--corner tt` (a few seconds; `trim` with `--samples 2` takes about a
minute, `selftrim` four to six). It writes to
`build/signoff/trimamp.sim.ac/` unless `--out DIR` is given. A drawn block
alone: `make layout-bias` and `signoff run signoff/bias.toml` (under a
minute). Results of `signoff run` land in `build/signoff/NAME/`:
`spec/table.md` and `spec/values.csv` for the rows, `report.json` for every
check, and each run's deck and log beside them.

## Results

Source: `CI=true bash .ci/run` in a fresh clone with nothing beside it
and an empty HOME, on commit f6301ef, 2026-12-27 (record:
`runs/ci.md`): exit 0; 311 pytest tests passing; `make layout`; `make
rtl`; `signoff run` on each configuration in `signoff/`. The five drawn
blocks alone (`signoff/core.toml`, `bias.toml`, `stage2.toml`,
`cmfb.toml`, `trimdac.toml`) end SIGNOFF PASS, with their rule, matching
and abstract counts at zero and the faults of core and cmfb caught.
`signoff/trimamp.toml`, every bench simulating the five blocks extracted
and the reference and self-trim blocks as netlists, ends SIGNOFF OPEN:
the only failing items are the three rows of the engine's OpenROAD flow
(not built), which stand in `signoff/pending` with the reference's
layout (not drawn). Every other row is met, the DAC's range and step at
each corner's own supply and temperature too (4.032 mV and 64.59 uV at
worst), and the self-trim rows with vdd first on two mismatch samples;
the goal model_sigma_error is 0.047 (within 0.3); all four planted faults
of the macro are caught.

CI's time is not inside its budget: the run took 1984 s on 8 cores (over
1800 s) and 11393 CPU-s (over 7200). Each operating point of the macro is
solved from scratch through gmin stepping, and the reference's Brokaw
loop nearly doubles its Newton iterations (failure log, section 25); the
trim search (4652 CPU-s) and the dac bench, run at 27 C and 3.3 V and at
each corner's own supply and temperature (722 CPU-s), take the most after
the self-trim rows. `runs/ci.md` gives the time of every bench, and the
datasheet (section 12) what was cut before. The run was repeated the same
way on 8fb47e2 (documents and records changed since, and gen_vref's deck
writer shared with the DAC's generator, the netlist the same but for one
comment): exit 0, the same verdicts and the same values.csv, 2204 s and
13081 CPU-s, so the machine's own speed moves the time by about a tenth.

Outside CI, `make selftrim-samples` (sims started on 20f0d60, before the
reference block and the drawn DAC; schematic, the other drawn blocks
extracted): 80 of 80 mismatch samples trimmed themselves within 150 uV
(40 at tt, 10 at each of -40 C, 125 C, 3.0 V and 3.6 V; worst 68.0 uV at
125 C), 76 on the code that the tester's search finds for the same seed
(`runs/selftrim-samples.md`, datasheet section 8).

The table holds the specification's rows and the self-trim rows of the
project's own. Each row gives its limit, the worst value over the corners
(or the mismatch samples) and where it fell, the least and greatest
values, and the verdict. "On the schematic" is the command's wording for a
row of a configuration of kind models; the five amplifier blocks are
simulated from their extracted layouts, the reference and the self-trim
blocks from their netlists. The table is `spec/table.md` of that run, kept in `runs/ci.md`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DC differential gain (extracted core) | at least 80 | 89.63 | dB | ff_hot | 89.63 | 100.14 | met on the schematic |
| Unity-gain frequency (extracted core) | at least 8 | 13.527 | MHz | ss_hot | 13.527 | 21.325 | met on the schematic |
| Differential phase margin | at least 55 | 58.844 | deg | ff_cold | 58.844 | 76.655 | met on the schematic |
| Common-mode feedback loop phase margin | at least 45 | 67.394 | deg | ff_cold | 67.394 | 73.917 | met on the schematic |
| Input noise density at 100 kHz, DAC at full scale | at most 20 | 15.245 | nV/rtHz | ss_hot | 10.525 | 15.245 | met on the schematic |
| Input noise density at 1 kHz (reported, binds nothing) | no limit | 37.454 | nV/rtHz | tt | 30.667 | 47.223 | measured on the schematic (stretch) |
| Supply current, idle, taken from a transient | at most 1.2 | 0.65014 | mA | tt | 0.65014 | 0.65014 | met on the schematic |
| Closed-loop gain error of the whole macro, typical corner | at most 0.5 | 0.019828 | % | tt | 0.019828 | 0.019828 | met on the schematic |
| Closed-loop gain error of the whole macro | at most 0.5 | 0.049887 | % | ff_hot | 0.016183 | 0.049887 | met on the schematic |
| Output common mode from half the supply | at most 30 | 3.7915 | mV | ff_hot | 0.43586 | 3.7915 | met on the schematic |
| Settling after the supply ramp, fast and slow ramps (bias start-up and CMFB) | at most 100 | 41.486 | us | ss_cold | 22.117 | 41.486 | met on the schematic |
| Trim range referred to the input, each direction (at 27 C, 3.3 V) | at least 4 | 4.0379 | mV | ff_cold temp=27 vdd=3.3 | 4.0379 | 4.074 | met on the schematic |
| Largest trim step referred to the input (at 27 C, 3.3 V) | at most 65 | 64.17 | uV | ss_cold temp=27 vdd=3.3 | 63.6 | 64.17 | met on the schematic |
| Input offset after trim, magnitude, every sample | at most 150 | 63.193 | uV | tt sample 7 | 2.094 | 63.193 | met on the schematic |
| Untrimmed input offset, sigma of 40 samples (reported) | no limit | 323.49 | uV | tt, sigma of 40 samples | 323.49 | 323.49 | measured on the schematic (stretch) |
| Trimmed offset drift, -40 to 125 C, trimmed once at 27 C (stretch) | at most 1 | 0.81749 | uV/C | tt sample 30 | 0.020433 | 0.81749 | met on the schematic (stretch) |
| Untrimmed offset sigma from the model (reported; judged by the goal) | no limit | 338.82 | uV | tt | 338.82 | 338.82 | measured on the schematic (stretch) |
| Self-checking bench of the trim-search engine around the model: failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Reset test in Icarus: outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Stock OpenROAD flow of the engine: routing and DRC violations | at most 0 |  |  |  |  |  | not measured |
| Worst setup and hold slack at the slow corner, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Worst setup and hold slack at the fast corner, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| ac: differential output at the operating point, servo on | at most 20 | 0.032129 | mV | ss_hot | 0.031626 | 0.032129 | met on the schematic |
| ac: bias current at the operating point | at least 5 | 7.9576 | uA | ss_cold | 7.9576 | 15.132 | met on the schematic |
| cmloop: differential output at the operating point, servo on | at most 20 | 0.032129 | mV | ss_hot | 0.031626 | 0.032129 | met on the schematic |
| cmloop: bias current at the operating point | at least 5 | 7.9576 | uA | ss_cold | 7.9576 | 15.132 | met on the schematic |
| noise: differential output at the operating point, code 127, servo on | at most 20 | 4.103 | mV | ss_hot | 4.0362 | 4.103 | met on the schematic |
| noise: bias current at the operating point | at least 5 | 7.9576 | uA | ss_cold | 7.9576 | 15.132 | met on the schematic |
| dac: largest differential output over its ten operating points, servo on | at most 20 | 4.0779 | mV | ss_cold temp=27 vdd=3.3 | 4.0418 | 4.0779 | met on the schematic |
| dac: least bias current over its ten operating points | at least 5 | 9.2593 | uA | ss_cold temp=27 vdd=3.3 | 9.2593 | 11.88 | met on the schematic |
| dac: step and range are judged on the sum of the single-bit points; its error at codes 63 and 127 | at most 8 | 0.3107 | uV | ss_cold temp=27 vdd=3.3 | 0.2769 | 0.3107 | met on the schematic |
| Trim range referred to the input, each direction, at the corner's own supply and temperature | at least 4 | 4.0323 | mV | ff_hot | 4.0323 | 4.099 | met on the schematic |
| Largest trim step referred to the input, at the corner's own supply and temperature | at most 65 | 64.59 | uV | ss_hot | 63.54 | 64.59 | met on the schematic |
| supply: bias current while the current is measured | at least 5 | 10.426 | uA | tt | 10.426 | 10.426 | met on the schematic |
| main: bias current while the loop is measured | at least 5 | 7.9575 | uA | ss_cold | 7.9575 | 15.132 | met on the schematic |
| main: trim correction at code 127 seen at zero input, referred to the input | at least 3 | 4.0304 | mV | ff_hot | 4.0304 | 4.0977 | met on the schematic |
| startup: the bias's end value at the full supply, against which both ramps are judged | at least 5 | 7.9576 | uA | ss_cold | 7.9576 | 15.132 | met on the schematic |
| trim: least bias current of every operating point the search and the measurements read | at least 5 | 8.3794 | uA | tt sample 35 | 8.3794 | 9.5235 | met on the schematic |
| model: share of 20000 fixed-seed model samples trimmed within 150 uV | at least 99.9 | 100 | % | tt | 100 | 100 | met on the schematic |
| model: the replica's compression x = dV/(2 Vov) (DR13) | at most 0.2 | 0.17675 |  | ss_cold | 0.097527 | 0.17675 | met on the schematic |
| model: least bias current of the block simulation's operating points | at least 5 | 7.9576 | uA | ss_cold | 7.9576 | 15.132 | met on the schematic |
| model: thermal input noise at 100 kHz with the bridge (beside noise_100k) | no limit | 11.938 | nV/rtHz | tt | 10.09 | 14.392 | measured on the schematic (stretch) |
| model: thermal input noise at 100 kHz, amplifier alone (beside noise_amp) | no limit | 7.7226 | nV/rtHz | tt | 6.1182 | 9.8587 | measured on the schematic (stretch) |
| noise: input noise at 100 kHz, amplifier alone (bridge noiseless) | no limit | 8.5899 | nV/rtHz | tt | 6.8109 | 11.066 | measured on the schematic (stretch) |
| model: gm1 Rb, the pair's gm per side times Rb at the corner (DR5) | no limit | 7.4705 |  | tt | 6.9947 | 8.1086 | measured on the schematic (stretch) |
| model: gm6 Rb, the second stage's gm times Rb at the corner (DR5) | no limit | 17.316 |  | tt | 16.494 | 17.991 | measured on the schematic (stretch) |
| model: the trim step its block simulation reads at the corner | no limit | 63.799 | uV | tt | 63.501 | 64.551 | measured on the schematic (stretch) |
| startup, typical corner: settling after the supply ramp, fast and slow ramps | at most 100 | 29.454 | us | tt | 29.454 | 29.454 | met on the schematic |
| trim DAC, typical corner: largest trim step referred to the input (at 27 C, 3.3 V) | at most 65 | 63.82 | uV | tt temp=27 vdd=3.3 | 63.82 | 63.82 | met on the schematic |
| self-trim, dvdd first: trimmed offset, magnitude, vod/11 after done | at most 150 | 32.087 | uV | ss_hot order=0 tramp=0.001 | 31.647 | 32.087 | met on the schematic |
| self-trim, dvdd first: calibration time, its start to done, 1 MHz clock | at most 500 | 143 | us | tt order=0 tramp=0.001 | 143 | 143 | met on the schematic |
| self-trim, dvdd first: done raised and held (1) | at least 1 | 1 |  | tt order=0 tramp=0.001 | 1 | 1 | met on the schematic |
| self-trim, dvdd first: least bias current from the calibration's start to the reading | at least 5 | 7.9521 | uA | ss_cold order=0 tramp=0.001 | 7.9521 | 14.72 | met on the schematic |
| self-trim, dvdd first: output common mode from half the supply while the offset is read | at most 30 | 3.6129 | mV | ff_hot order=0 tramp=0.001 | 0.5468 | 3.6129 | met on the schematic |
| self-trim, vdd first, 2 mismatch samples: trimmed offset, magnitude, vod/11 after done | at most 150 | 62.745 | uV | tt order=1 tramp=0.001 sample 2 | 17.55 | 62.745 | met on the schematic |
| self-trim, vdd first, 2 mismatch samples: calibration time, its start to done, 1 MHz clock | at most 500 | 143 | us | tt order=1 tramp=0.001 sample 1 | 143 | 143 | met on the schematic |
| self-trim, vdd first, 2 mismatch samples: done raised and held (1) | at least 1 | 1 |  | tt order=1 tramp=0.001 sample 1 | 1 | 1 | met on the schematic |
| self-trim, vdd first, 2 mismatch samples: least bias current from the calibration's start to the reading | at least 5 | 10.206 | uA | tt order=1 tramp=0.001 sample 2 | 10.206 | 10.325 | met on the schematic |
| self-trim, vdd first, 2 mismatch samples: output common mode from half the supply while the offset is read | at most 30 | 7.6562 | mV | tt order=1 tramp=0.001 sample 1 | 4.0197 | 7.6562 | met on the schematic |
| self-trim, dvdd first, typical corner: trimmed offset, magnitude, vod/11 after done | at most 150 | 31.818 | uV | tt order=0 tramp=0.001 | 31.818 | 31.818 | met on the schematic |

![open-loop response](doc/img/ac.png)
![trimmed offset against temperature](doc/img/offset_temp.png)

Drawn by `make plots` (`doc/plots.py`) from the tables of the CI run on
287640f above: the open-loop response at each corner, and the trimmed
offset of each of the 40 samples against temperature (trimmed once at
27 C, 3.3 V), the five amplifier blocks extracted.

## Integration

Views that exist today: the transistor netlist of every block and of the
top (`cells/`), the engine's RTL (`rtl/`), and for each of the five
amplifier blocks (core, bias, stage2, cmfb, trimdac) a GDS written by
`make layout` (`build/gds/NAME.gds`) and its LEF abstract
(`build/lef/NAME.lef`), each block signed off alone. Views that do not
exist yet: the macro's own GDS and LEF (the top is not assembled), layouts
of the reference (vref) and of the self-trim blocks (calsw, cmp, lshift,
ready) and of the engine (its
stock OpenROAD flow is not run), and any Liberty view (an analog macro is
judged by its rows).

The macro's pins, in the order of `cells/trimamp.sp`:

| pin | direction | domain | levels | load or source |
|---|---|---|---|---|
| vdd | supply | vdd | 3.0 to 3.6 V | 0.650 mA at tt, idle |
| vss | ground | both | 0 V | the macro's only substrate tie; the engine's ground too |
| dvdd | supply | dvdd | 1.08 to 1.32 V | the engine and the low side of the level shifters; leakage only from the analog cells |
| inp, inn | analog input | vdd | common mode 0.5 to 2.1 V at every corner, 0.35 to 2.55 V at tt (offset within one trim step of its value at vdd/2, gain within 6 dB) | a 5 kOhm bridge, 2.5 kOhm Thevenin a side; 1.23 to 1.32 pF from inp to ground at 100 kHz, inn held; each input reaches the gate of a 320u/2u PMOS pair side through sw_in (about 100 Ohm at tt, 201 Ohm at ss_hot) |
| outp, outn | analog output | vdd | common mode vdd/2 (within 30 mV); 6.0 V peak to peak differential at tt | 5 pF each, as in the benches; at most 6 pF each keeps the differential phase margin at 55 deg and the CM loop's at 45 deg at every corner (55.9 and 66.6 deg at ff_cold); the detector's 570 kOhm to vcms and the comparator's gates inside |
| t0 .. t6 | digital input | dvdd | static CMOS levels, 0 or dvdd; offset binary, t6 the most significant bit | the engine's inputs, one standard-cell input each (2.3 fF for sg13g2_buf_1's A in the library) and its wire, once the engine is laid out. Inside, each bit's level shifter drives the DAC's inverter, one steering PMOS gate and the wire: 8.7 to 19.2 fF at tt (`dac_tpin`, extracted DAC) |
| clk | digital input | dvdd | 1 MHz nominal, 0.5 to 2 MHz | the engine's clock |
| rst_n | digital input | dvdd | low active, asynchronous | holds the engine in reset: sw_in closed, the other switches open, code 64; release it for mode 0 too |
| mode | digital input | dvdd | 0: the DAC takes t6..t0; 1: the engine's code | |
| cal | digital input | dvdd | a rising edge starts a calibration in mode 1 | waits for ready |
| done | digital output | dvdd | high once a search has ended, until the next cal | 1 kOhm drive in the engine's simulation view |
| ready | digital output | dvdd | the vdd domain is up: bias running, vdd above 2.63 to 2.86 V (at the five corners), settled 27 to 46 us | two hv inverters at dvdd |
| code_out0 .. code_out6 | digital output | dvdd | the code the DAC takes | |

At power-up the DAC's code follows the supplies: while dvdd is absent the
level shifters are held cleared, so the DAC takes code 0 (the correction's
negative end); once dvdd is up and rst_n is low, the engine gives code 64
(mid-scale); in mode 0 after reset the DAC takes t6..t0. A chip that trims
by the pins must therefore release rst_n with t6..t0 set and mode low.

The five amplifier blocks are each drawn by a short KLayout script from the
PDK's PCells and signed off alone (DRC, LVS, extraction, the LEF abstract,
the project's rule, matching and abstract counts, and rows on the block).
The table gives the rows that each configuration holds.

| configuration | block | rows on the block alone | size |
|---|---|---|---|
| `signoff/core.toml` | core | first-stage gain at least 46 dB (CM loop closed by a bench servo), tail current at least 70 uA, differential x1 at most 20 mV; planted layout fault `core_load_via` | 113 x 232 um |
| `signoff/bias.toml` | bias | bias current 5 to 20 uA after a supply ramp, with the macro's mirror loads on pbias and nbias | 49 x 39 um |
| `signoff/stage2.toml` | stage2 | gain at least 40 dB with 5 pF and the detector, differential output at most 20 mV, output common mode within 30 mV, supply current 360 to 480 uA, x1's servoed level 0.62 to 1.5 V | 171 x 128.5 um |
| `signoff/cmfb.toml` | cmfb | vref within 10 mV of vdd/2, diode current 7.5 to 30 uA, vcmfb falling by at least 10 mV for 20 mV of vcms; planted fault `cmfb_pair_swap` (the pair's inputs swapped) | 51.5 x 207.5 um |
| `signoff/trimdac.toml` | trimdac | unit current within 2 % of the reference current over 128, the reference current 1.4 to 5.6 uA, supply current at most 20 uA | 341 x 288 um |

Every bench of the macro simulates these five blocks from their extracted
netlists (capacitance only). The reference block (vref) and the blocks of
the self-trim mode are transistor netlists with estimated wire loads; the engine is RTL,
simulated through d_cosim, and not yet run through the stock OpenROAD flow
(its three flow rows stand in `signoff/pending`). The top is not assembled
in layout, so the wires between the blocks are not yet in any simulation.
The blocks' pins and abstracts are described in "trimamp: block interfaces
and first-cut sizing" (`doc/design.md`, sections 8 to 10).

## Commands

Outside CI: `make model-sweep` (the model over 100,000 samples a corner,
3.0 to 3.6 V, -40 to 125 C: `runs/model-sweep.md`), `make crossings` (the
benches at the corner crossings: `runs/crossings.md`), `make
datasheet-benches` (the reported-only benches cmrr, psrr, swing, slew,
settle, the 128-code sweep `dac_sweep`, `pins` (input capacitance and
common-mode range), ac and cmloop with 6 pF a side, at every corner, and
trim_curves, the trim bench with each sample's DAC and its trimmed code at
3.0 and 3.6 V on the 40 samples at tt: `runs/datasheet-benches.md`, whose
whole run was last made on a288840, before the DAC was drawn), `make
selftrim-samples` (the self-trim run against the tester's trim on the same
seeds, 40 samples at tt and 10 at each end of temperature and supply, a
corner with a run stopped by the simulator run again with the step capped
at 0.2 us: `runs/selftrim-samples.md`), `make ci-record` (`runs/ci.md`, the
verdicts, checks, rows and time by bench of the last `make test` or
`.ci/run` in this folder; `python3 benches/datasheet_runs.py pins ac
cmloop` runs some of the datasheet benches alone, into their own record),
`make plots` (the datasheet's curves from a
sign-off run's folder, `SPEC=...`, and trim_curves' folder, `CURVES=...`),
`make layout-png` (the drawn blocks' pictures), `make pending`. `.ci/run`
installs what these use and runs `make test`.

## Layout of the project

- `cells/`: the blocks and the levels above them. Blocks, one hand-written
  subcircuit a file: `bias`, `core`, `stage2`, `cmfb`, `trimdac` (typed out
  by `cells/gen_trimdac.py`, which holds the reasons for its sizes),
  `vref` (the Brokaw reference that sets the trim step, typed out by
  `cells/gen_vref.py`), and the self-trim mode's `calsw`, `cmp`, `lshift`
  and `ready`.
  `cells/trimamp_analog.sp` is the vdd domain (every analog block and the
  twelve level shifters, the engine's side open); `cells/selftrim.sp` is
  the engine's simulation view (d_cosim running `build/rtl/selftrim_cosim`,
  its outputs to the dvdd rail through 1 kOhm); `cells/trimamp.sp` is the
  top, which joins the two (section "Integration"). Shared interface
  numbers are in "trimamp: block interfaces and first-cut sizing"
  (`doc/design.md`).
- `rtl/`: the trim-search engine `selftrim.sv`, its d_cosim wrapper
  `selftrim_cosim.sv` (one input and one output vector), and in `rtl/tb/`
  its self-checking bench and its reset test, run by `benches/logic.py`.
- `layout/`: one script a drawn block (`core.py`, `bias.py`, `stage2.py`,
  `cmfb.py`, `trimdac.py`) draws it from the PDK's PCells with the helpers
  of `draw.py`; `lef.py` writes its LEF abstract from the drawing (pins with
  direction and use, a cover over the whole cell); `rules.py` counts LU.b
  and wide-line spacing faults on a GDS (the project's own measurement of
  two of the kit's rules), and the matching, pair-capacitance and abstract
  faults of a block from its GDS, extracted netlist and LEF; `png.py` draws
  a block's picture.
- `benches/`: the sign-off benches (plain ngspice decks), their rig
  (`benches/lib/rig.sp`: bridge, trim-code drivers, DC servo, Rb meter), `post.py`
  (figures from the decks' tables), `trim.py` (the trim search on the
  transistors, one ngspice process a mismatch sample) and `model.py` (the
  model's command bench). `benches/blocks/` holds each block's design-time
  benches and their configurations, run with `signoff sim`; CI does not run
  them. `benches/core.sp`, `bias.sp`, `stage2.sp` and `cmfb.sp` are the
  drawn blocks' own benches; `benches/crossings.toml`
  and `crossings.py` run the crossings. `selftrim.sp` is the whole macro
  calibrating itself (the engine in d_cosim); `logic.py` the engine's
  Icarus benches; `datasheet.toml` and `datasheet_runs.py`, and
  `selftrim_samples.toml` and `selftrim_samples.py`, the two make targets
  above. Every macro bench but `selftrim` instantiates
  `trimamp_analog` and drives the engine's side as the engine does in mode
  0 between calibrations (`benches/lib/rig.sp`: tcode for the code,
  engine_idle for the switches and the strobe), since d_cosim runs no
  operating point and one Icarus simulation serves one analysis only.
- `meas/`: the measurements the benches make. `model/`: the error-and-noise
  model (Pelgrom sum, thermal noise, DAC weights and errors), the trim
  procedure `sar_trim`, the block simulation it reads, and the sweep.
- `tests/`: pytest tests of `meas/`, `model/`, the ngspice driver and its
  operating-point checks, the plots' readers, `layout/rules.py` and its
  matching and abstract counts, the record of a CI run, the DAC's and the
  reference's netlist generators, the logic bench's reader and the engine's vectors
  (`tests/cases/selftrim_vectors.txt`, written by
  `tests/cases/selftrim_vectors.py` from `sar_trim`); `tests/faults/`:
  planted faults (patches applied to a copy by signoff): `core_load_via`
  (the Via2 left out between the core's load buses and the x1 trunks,
  caught by LVS), `cmfb_pair_swap` (the CMFB pair's inputs swapped in the
  netlist and the layout, caught by cmfb's `loop_sign`),
  `selftrim_keep_sign` (the engine keeps a trial bit on the wrong sign,
  caught by `logic`), and three aimed at a row of one corner:
  `bias_startup_open` (the bias's start-up injector cut, caught by
  `startup_tt`), `vref_mid_count` (R_mid of the reference counted 6 bars
  for 2, which triples dV and the step, caught by `trim_step_tt`) and
  `cmp_output_node` (the comparator's output taken from the latch's other
  node, caught by `selftrim_tt`, the typical corner's point of the
  self-trim run).
- `doc/`: `datasheet.md`; `design_review.rst`, the review table (every
  finding, its fix, the run that shows it, its status); `design.md`, the
  blocks' shared interface numbers, polarity and design-time figures;
  `plots.py` and `img/`.
  `notes/failures.md`: design failures, cause and fix. `runs/`: records of
  runs too long for CI (`model-sweep.md`, `crossings.md`,
  `divider-width.md`, `datasheet-benches.md` and
  `datasheet-pins-ac-cmloop.md`, `selftrim-samples.md`) and of the CI run
  the README quotes (`ci.md`).
