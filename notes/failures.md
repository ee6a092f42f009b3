# trimamp: design failures, cause and fix

Each entry: what failed, in which run; the cause; the fix.

## 1 bias
- Wire-load marker broke the netlist: `C1 nr vss 20f * wire-load estimate`
  made ngspice read `*` as a parameter and drop the cell. Fix: the marker
  goes after `;`.
- The block's start-up bench failed running samples: it compared the ramped
  copy with a separate full-supply reference copy, and under mismatch the two
  copies draw different values. Fix: the ramp sources carry a DC value of
  {vdd}, so the operating point of the same copy is the reference.
- The small-signal gm probe read -81 uS: its AC source was wired with the
  wrong polarity. Fix: swapped its nodes.
- Rb of 12 unit segments gave 9.18 uA, 8% low: body effect on the K device
  and moderate inversion need Rb about 10.7 kOhm. Fix: 11 segments, 10.49 uA.

## 2 core, stage2, cmfb
- CMFB phase margin was 53 deg at tt: the vcmfb pole sat too low (a 10 uA
  diode with a 6:1 mirror into wide M3b). Fix: 4:1 mirror, 15 uA diode, 30 uA
  tail: 67-70 deg.
- vocm was -6 mV: M3a's share plus four times the diode current did not add
  up to the 71.4 uA each side needs, as M3b runs at a lower VDS than its
  diode. Fix: M3a resized to 34u/8u: -0.8..+3.7 mV in the block bench.
- Flicker was 5.1 nV/rtHz at 100 kHz with a 160 um^2 pair: the kit's hv
  flicker is higher than the budget assumed. Fix: 640 um^2 per side, M3a
  L=8u, M3b 48u wide with source degeneration: 2.86 nV/rtHz.
- The larger pair cost 12 deg of phase margin through its input pole with
  the 2.5 kOhm source. Fix: Rz of two unit segments (an LHP zero near
  15 MHz): 73.6 deg at tt; one segment gave 56 deg.
- With the real bias at ff_hot M3b went into triode and the gain fell to
  75.7 dB: 6.5 kOhm of degeneration dropped too much once the bias rose 50%.
  Fix: 4.58 kOhm: 89.6 dB, 0.10 V from triode.

## 3 benches
- The ac bench read a gain of phase -173 deg: the signal source was written
  `vsp bp bps` (bps = bp - signal), inverting the drive. Fix: `vsp bps bp`.
- main read an 11% gain error: the input was taken at the bridge's loaded
  node, not as the sensor's open-circuit signal. Fix: vin is the sum of the
  two series sources.
- dac: at codes 3 and 68 (tt) the operating point failed every stepping
  method and fell back to a transient one, printing a zero offset: the DC
  servo's gain of 1000 made a loop gain of 1e8 to solve from scratch after
  each reset. Fix: a unity-gain servo (loop gain A) and reltol 1e-5, vntol
  1 nV; codes 0..7 then solve directly.
- startup, ff_cold: the 1 ms ramp stopped with "timestep too small" at
  337 us (vdd 1.2 V). The outputs snap to the rail there, as the CMFB has no
  headroom yet, and return to vdd/2 by vdd = 1.8 V; the trapezoidal rule
  could not follow the snap. Fix: gear integration with reltol 1e-4 in the
  startup bench. The low-supply excursion itself is left as it is: it ends
  long before the ramp does, and the row clocks from the ramp's end.
- crossings: main's vocm row was "not measured" at ff_wcs, sf_cold and
  fs_cold: the CMFB held vocm at 0.24 to 0.78 mV there, and the sign-off
  takes a figure that far under its limit for one printed without its
  unit's prefix. Fix: main lists vocm_err_mv in as_printed (it is printed
  in mV).
- rules: signoff refused the rule counts as a command bench, since a
  command must read $SIGNOFF_NETLIST (see the own rule script below).

## 4 trimdac
- 140 series rhigh bars with no DC current made the operating point nearly
  singular: gmin stepping at every op, 9 s an op, one ss_cold sample over
  20 min. Fix: 14 meanders of 10 bars (b=9): 0.14 s an op.
- With the default reltol of 1e-3 the 54 MOhm gate line let the DAC current
  settle up to 0.09% off in some ff_hot samples, showing as false jumps of
  the common-mode current and a wrong DNL. Fix: reltol 1e-5 in the benches
  that need DAC precision.
- WREF = 4.59u from the 10 uA per 16 um ratio gave Iu = 22.95 nA (+2.5%): the
  mirrors' outputs sit at a higher VDS than their diodes. Fix: 4.48u, 22.41 nA.
- In the whole macro 4.48u gave a trim step of 66.5 uV at tt (68.7 ff), over
  the 65 uV row: gm1 is below the 0.7 mS the DAC was sized for. Fix: 4.31u,
  64.05 uV at tt. The spread over process (mirrored Iu, LSB proportional to
  Vov1) is not fixed by this: it needs the replica reference.
- startup: the planted fault bias_startup_open was not counted as caught:
  the bench gave no figure for a bias that never started (its post exited
  with an error), and a run with no value is an error, not a failed row.
  Fix: an unsettled ramp prints its whole window after the ramp (a lower
  bound beyond the 100 us row) and a settled flag of 0.

## 5 core layout (layout/core.py)
- DRC V1.b1 to V4.b1: the 1.7 um vcms via stack held a 4 x 4 cut array at
  0.22 um spacing; arrays above 3 x 3 need 0.29 um. Fix: the cut helper
  spaces cuts 0.29 um when both counts exceed 3.
- DRC NW.e1: n-taps inside ThickGateOx need 0.62 um of NWell around them;
  0.60 um was drawn. Fix: 0.8 um.
- DRC TM1.b and an open Ccm top plate: the TopMetal1 bar joining the two
  plates stopped 0.03 um short of one. Fix: the bar overlaps both plates.
- LVS, RS4 shorted: its connector via to the s4 bus took the trunk's 1.0 um
  width, and its Metal2 pad touched M4A's source strip at vss. Fix: a width
  argument on the bus via, 0.4 um there.
- Unequal x1 coupling: the first bus order put x1p beside tail and x1n
  beside vdd, and the B units' gate strips were longer than the A units';
  extracted tail-x1p 27.7 fF against tail-x1n 20.5 fF, inn-x1p 6.4 fF
  against inp-x1n 3.6 fF. Fix: the mirrored band order vdd x1p inp tail inn
  x1n vdd and full-height gate strips: 17.4 against 16.3 fF, 5.53 against
  5.52 fF.
- Area: Rcm laid horizontally across the top gave 217 x 177 um. Fix: the
  four rhigh units stand on the right side: 109 x 215 um.

## 6 own rule script (layout/rules.py)
- The shielded check between a wide part and its own layer found nothing:
  the wide part's edges lie on the layer's own edges and shield each other.
  Fix: the layer's own space check, keeping the pairs whose wide-edge run is
  long enough.
- The first LU.b test cases placed shapes by their near edge, 2 um off: the
  rule binds the farthest part of an N+ area. Fix: distances to the
  farthest part.
- A run limit written with >= instead of > passed every test: no case had a
  wide part running exactly 1.0 um. Fix: that case was added.
- signoff refused the rule counts as a command bench: a command must read
  $SIGNOFF_NETLIST. Fix: rules.py takes --netlist and requires a subcircuit
  of the measured cell's name in it.

## 7 trimdac, ratio step (second cut)
- dac bench, ss, schematic core: code 5 read 81.6 mV (a step of 78 mV).
  Plain Newton from the previous code's solution settled on a false point of
  the whole macro (x1p at 56 V, the core's tail at 27 V); the DAC's own
  nodes were right, and the other codes went through gmin stepping. Fix:
  `.options noopiter` in the dac bench and the trim bench's deck; the row
  dac_vod (at most 20 mV) holds such a point out.
- The dac bench ran twice as slow per code with 128 separate reference
  diode instances. Fix: one diode of 128 unit fingers (one mismatch draw,
  sigma about 0.07 %), the same Iu to five digits.
- After the 1 us ramp the correction settled at 45.3 us at ss_cold, near
  the 50 us target: the replica's gate capacitance (about 13 pF a side)
  pulls the divider taps towards vdd during the ramp, so the replica starts
  late, and the gate line's time constant is 6.8 us with rhigh high at
  ss_cold. Fix: filter bars of 60 um instead of 80 um: 36.6 us; the DAC's
  noise at 100 kHz rises from 1.12 to 1.27 nV/rtHz at the input.
- dac_lsb read gm1 at half its value: M1's current step alone is half the
  pair's transconductance. Fix: gm1 = 2·dI1/dv.

## 8 model (model/) and the datasheet's benches
- The model's first noise figure added flicker from each device's flicker
  density at 1 Hz scaled as 1/f: 5.3 nV/rtHz at 100 kHz at tt, where the
  noise bench's own spectrum puts the flicker near 3 nV (its density at
  10 kHz, 13.0 nV, less the 7.8 nV white floor, scaled to 100 kHz): the
  kit's flicker slope is not 1/f. Fix: the model's figure is the thermal
  expression alone, and the datasheet sets it beside the bench's.
- The model's first reading of the extracted core looked for the core's
  devices by name: extraction splits each unit into single fingers and
  renames them, some with drain and source swapped. Fix: model/netlist.py
  finds each role by what the device connects (gate net, x1 node, its
  degeneration chain), on the schematic and the extracted netlist alike.
- slew: a 2 V differential output step did not slew (10 V/us at tt,
  peaking and decaying): the pair sees 250/275 of the input and steers its
  whole tail only above about 0.29 V. Fix: a 4 V step, inside the swing at
  ss_hot; the deck says the slope still grows with the step, and the 20 to
  80 % slope is printed beside the largest.
- settle printed its time in seconds (the scale to us was missing); the
  first tt run showed it. Fix: scaled, with a test of the unit.
- `signoff sim --corner ss_hot` also ran cmrr's 20 mismatch samples at
  ss_hot (`--corner` replaces each row's corners). Fix: the sampled rows
  carry `corners = ["tt"]`; design-time runs use `--samples 0`.
- The first histogram of the trimmed offsets had fixed bins up to 160 uV,
  so a sample beyond would have dropped off the plot. Fix: bins that cover
  every sample, with a test.
- The stretch row of the trimmed drift (at most 1 uV/C) was missed by 3 of
  the 40 samples (worst 1.36 uV/C, CI run on 389a184). Cause, read from
  the model's terms over temperature (make model-sweep on d098857, tt): the
  degeneration resistors Rs of M3b/M4b (one rppd bar w=2u l=35u a side,
  sigma(R) 0.20 %) gave 0.57 of the 0.62 uV/C sigma of the untrimmed
  offset's drift, as their error reaches the input as
  I (gs Rs/(1 + gs Rs)) dR/R / gm1, which grows with temperature. Fix: two
  bars w=4u l=35u in series a side (the same 17.5 squares, 280 um^2,
  sigma(R) 0.095 %), core redrawn: worst drift 0.92 uV/C over the 40
  samples, untrimmed sigma 338.9 uV (CI run on 812d969).
- `make model-sweep` and `make crossings` started together both ran `make
  layout`: the kit's PCell library writes and removes one fixed temporary
  file (/tmp/via_stack_code_pre.py), and the second script died on it.
  Fix: one layout at a time; the sweep was started again once the other
  had drawn the core.

## 9 drawn blocks (bias, stage2, cmfb) and the redrawn core
- bias: DRC pSD.b (pSD space 0.31 um) in the PMOS row. Separate PMOS PCells
  at a 3.2 um pitch left 0.16 um gaps between their pSD. Fix: one pSD
  rectangle over the whole row.
- stage2: the two x1 nets were loaded unequally (extracted x1p 56.6 fF
  against x1n 61.9 fF to vss) while x1p's bus lay above x1n's across the
  whole row, so x1n's gate strips were longer and its bus nearer the tie
  strip. Fix: every gate strip reaches the lower bus and the two buses
  swap places at the axis: 59.8 against 59.9 fF.
- stage2: after that swap the x1n pin stayed on the right-hand lower bus,
  which had become x1p's (LVS mismatch, DRC Pin.f_M3). Fix: both x1 pins on
  the upper bus at their own edge.
- stage2: x1p shorted to x1n. The left end of x1n's lower bus was typed
  with the wrong sign and ran over x1p's lower bus. Fix: x1n's span is the
  mirror of x1p's.
- core (redrawn): the nbias and vcmfb pins stayed at their old heights when
  the load row's buses moved, so the nbias pin sat between two buses (LEF
  pin off its net, DRC Pin.f_M3, LVS net without its gates). Fix: the pins
  follow the bus table.
- core (redrawn): TGO.e (space 0.86 um) between the load row's own
  thick-oxide rectangle and the PCells' at the top of the 17 um fingers.
  Fix: the row's rectangle reaches past them.
- startup at ss_cold, bias drawn and extracted: the reference operating
  point at the full supply failed every stepping method and ngspice fell
  back to a transient operating point at zero current (the post refused
  it), although both ramps start the bias and settle at 7.96 uA. Fix: a
  .nodeset of the bias's four nodes (nbias, pbias, nr, ns) in the bench;
  the planted start-up fault is still caught at four corners.
- The start-up fault patched the bias netlist only: once the bias is drawn,
  every macro bench simulates its extracted layout and a netlist-only slip
  no longer reaches the simulation. Fix: the patch carries the slip in the
  netlist and in layout/bias.py alike and is rebuilt by make layout-bias.

## 10 self-trim leaf cells (lshift, cmp)
- cmp: -0.2 mV read as 1 right after a 1 at ss_cold (cmp_decide). dp and
  dn drove the NOR set-reset latch directly, whose drains sat at the last
  decision's levels, so the Miller charge loaded the two latch nodes
  unequally and favoured a repeat. Fix: one inverter on each of dp and dn,
  both starting from the same state at every strobe, and a NAND latch
  behind them: +-0.2 mV read right at every corner.
- cmp: a tail switch alone ran the PMOS pair at about 1 V of overdrive, so
  the first phase's gain gm1*|VTp|/Id1 was near 1 and the latch pairs'
  offsets reached the input almost undivided. Fix: a current tail from
  pbias (one 10 uA unit), switched at its drain, for a low overdrive.

## 11 trim engine (rtl/selftrim.sv) and its benches
- selftrim_tb: "code moved during the integration" in a mode_toggle case.
  code chose t from the raw mode input while the sequence still ran on the
  synchronised one, so the DAC took t up to two clocks before the abort and
  a strobe could fall in that window. Fix: t passes only while the
  synchronised mode is 0 and the sequence is idle.
- selftrim_tb: every output read unknown through the whole run. rst_n was
  declared with the value 0, which makes no edge, so the asynchronous reset
  never ran. Fix: rst_n starts unknown and the bench drives it to 0.
- selftrim_tb: Icarus's $isunknown returned 1 for a concatenation of known
  bits, and a case statement on a string stopped vvp with operand-width
  errors. Fix: the unknown check is a reduction XOR against 1'bx, and the
  event kinds are compared with if and ==.

## 12 self-trim leaf cells (calsw, ready)
- ready: with the divider tapped at 5 of 15 units the vdd threshold spread
  2.54 to 2.76 V over the corners, 45 mV above the 2.5 V floor at ff_cold.
  The spread is the process's (ss high, ff low), not the temperature's.
  Fix: tap at 10 of 31 units, 2.63 to 2.86 V.
- ready: the settling delay ran 16 to 27 us with a 1.1 pF timer capacitor,
  below the 20 us floor at ff_hot, where Iref is 15 uA. Fix: 1.84 pF,
  27 to 46 us.
- ready_ramp: the threshold read at ss_cold was that of a glitch before the
  bias started: with the bias dead, vlow sits low and vok reads high. Fix:
  the bench reads vok only while the bias current is above 5 uA.
- ready_dvdd: `meas ... when v(lo1)=half` against a vector found nothing.
  Fix: meas on the difference vector against 0.
- calsw: one cmfb vref unit a half would draw 10 uA at ff_hot (rhigh 176
  kOhm a unit there), over the 6 uA budget. Fix: two units a half, 5.1 uA.

## 13 integrate-and-compare bench (cmp_step)
- cmp_step_dc: an `op` per code after `alter` started each solution from
  scratch; in two runs at tt a different code failed its source stepping
  each time and kept a wrong figure (code 48 read 902 uV, then code 63
  read 29 uV against 32 uV). Fix: a nested dc sweep of the code and the
  injection, each point starting from the last.
- cmp_step: with gear integration and reltol=1e-4 the ff_cold run stopped
  at the second strobe (timestep too small at bp); 10 pF on the bridge
  nodes moved the stop to the tt ramp. Fix: the default trapezoidal
  integration, as the macro benches use; ff_cold ran in 54 s.

## 14 the macro with the self-trim blocks
- selftrim: the engine never started its search although cal and ready
  were both high. cal rose on a clock edge, so the engine's synchroniser
  sampled it as x through d_cosim, and the edge detector never saw a clean
  rise. Fix: the bench moves every dvdd-domain input 0.3 us off the clock
  edges (a real flop resolves to 0 or 1; Icarus keeps x).
- trim: the operating point with the servo at unity gain fell back to a
  transient one at tt (samples 1, 3, 4 and 7 of the first 14) once the
  comparator, the ready flag and the twelve level shifters joined the
  macro. In a static bench the comparator's set-reset latch and the ready
  timer hold either state, and the pair's sources t float between the off
  tail switch and the off pair; gmin stepping did not settle there.
  Nodesets inside cmp (rl high, t at 2.3 V) and ready (timer settled)
  mended single points but failed others, and in CI they broke the
  transient benches at tt (main and startup stopped on too-small time
  steps, ac and noise fell back to transient operating points), so they
  were taken out. Fix: 1 TOhm from every node to ground (rshunt) and vntol
  10 nV in the trim, model and dac decks; 8 of 8 trim samples then solve
  every point. A reset device holding t at vss solved the operating point but broke
  the comparator: a +LSB/4 decision read 0 at ff_hot (cmp_step) and the
  ss_cold transient stopped on a too-small time step at the strobe; taken
  out.
- KLU solved the macro's operating points about 40 % faster, but gmin
  stepping failed with it at tt sample 1, code 56, and a transient with it
  ran three times slower. Not used: every deck keeps the default solver.
- selftrim run time: a 5 ns clock edge forces about 36 time points a clock
  period; a 0.25 ms window cost 136 s at tt, 72 s with 20 ns edges and a
  1 us step limit (10 ns: slower again, 50 ns: 171 s, gear: 197 s). The
  deck uses 20 ns edges through 1 kOhm.
- CI cost: the self-trim blocks add 286 MOS to the 408 of the amplifier,
  and every operating point of the macro takes about twice as long. The
  dac bench reads 10 points instead of 128 (step and range by
  superposition, with a row on its error at codes 63 and 127), and the
  reported-only benches (cmrr, psrr, swing, slew, settle) moved to `make
  datasheet-benches`.
- selftrim in CI: two of the seven runs stopped on a too-small time step:
  tt dvdd first at 934 us, inside the search, and tt vdd first (sample 2)
  at 606 us, with dvdd at 0.7 V on its 10 us ramp. The first ran through
  with 1 TOhm from every node to ground (rshunt, as in the trim bench) or
  with gear integration; the second with neither, but it ran through with
  an ideal dvdd_low in place of the ready cell's, and with dvdd rising in
  1 or 2 us (5 us failed too). The same stop hit main (dvdd on a 10 us
  ramp) and startup (dvdd on the 1 ms ramp) at tt, each near dvdd = 0.7 V.
  Fix, as far as found: rshunt in every macro deck, dvdd rising in 1 us in
  the benches (2 us in selftrim, vdd first). Not understood: the stop comes
  and goes with any one of the four cells' wire-load estimates taken out,
  and goes with all of them out or with an ideal dvdd_low, so it is a
  near-singular point of the solver rather than one element; a Schmitt
  feedback on the dvdd_low detector did not help. A chip whose dvdd ramps
  slowly under a live vdd is not simulated.
- selftrim, vdd first, sample 1 at tt: the stop at dvdd = 0.7 V is a NaN.
  With ngspice's debug output every retry read "node bp is nan", and the
  node named is only the first one in the matrix (with xdut placed first in
  the deck it read nbias). The kit's MOS and resistors run through OSDI,
  which evaluates from the last Newton iterate, and PSP103 has no $limit, so
  one wild iterate in a rejected step leaves a NaN that every retry inherits
  down to 1e-18 s. This is why the stop comes and goes with any change: 1 fF
  on every node (cshunt) moved it to 474 us (the amplifier leaving the rail
  at vdd = 1.55 V), a 50 ns step limit to 601.36 us. Not mended.
- selftrim, vdd first: from the same state at 599 us, 16 dvdd ramps (start
  moved by 0 to 0.13 us, 1, 2, 5 and 10 us long) stopped in 9 runs, all at
  dvdd = 0.62 to 0.74 V. Every 1 us ramp ran through and every 10 us ramp
  stopped; without mismatch 6 of 8 slow ramps stopped, with dvdd held at 0
  none. With the shifters' input inverters, the comparator's output stage,
  the ready cell's dvdd side and the engine's outputs all fed from a fixed
  1.2 V, 8 of 8 slow ramps ran through. Put back alone, the shifters' inputs
  (4 of 8), the ready cell (6 of 8) and the engine's outputs (6 of 8) each
  brought the stop back, the comparator did not. The last points before a
  stop show either a shifter latch pushed slowly through its trip by an
  input whose gate follows dvdd (xlsin's x at 1.94 V with sw_in at 0.54 V)
  or the detector node dlo falling fast just before the release. Not
  mended.
- selftrim, vdd first, tried and not kept: t6's shifter on set, so that
  every default equals the engine's reset outputs (code 64, sw_in closed)
  and no latch flips at the release, left 3 of 12 ramps stopping against 8
  of 12, and sample 1 then ran past 601 us but stopped at 987 us inside the
  search (cause unrecorded). The series switch placed below the input device
  in lshift stopped every run at 176 us, where dvdd_low rises at vdd = 0.55
  V and clears twelve latches sitting near vdd/2. With that default and an
  ideal dvdd_low at 0.7 V, 7 of 12 ramps stopped, each at the release.

## 15 CI cost of the macro benches
- CI on 7ae2949 spent 10130 CPU-s against 7200. The trim bench took 26
  operating points a sample, 14 of them for figures that no row reads
  (each sample's DAC by superposition, the trimmed code at 3.0 and 3.6 V,
  27 C twice). Fix: CI's trim reads the search, the trimmed code, codes 63
  and 64 and the code at -40 and 125 C (12 points, 66 CPU-s a sample at
  tt); the rest moved to trim_curves in `make datasheet-benches`.
- selftrim: about 26 time points a microsecond over the whole run, set by
  the clock pulse's four corners a period (each a breakpoint that restarts
  the step small). A sharpened sine clock (no breakpoints, step held to
  100 ns) cut a 290 us run from 187 to 126 CPU-s, but the engine then
  counted wrong: done came 127 us after the start instead of 143 (the
  clock seen twice on some edges); with a 200 ns step the run stopped on a
  too-small time step inside the search. Not used. Fix: the pulse clock
  stays, and starts halfway up the vdd ramp in the dvdd-first runs, with
  rst_n holding the engine in reset until then (19263 time points at tt
  instead of 33882, 340 CPU-s; the same code, offset and 143 us).
- The planted faults reran whole rows at every corner: startup (5 runs,
  733 CPU-s), model_yield (5 runs) and the 1.3 ms selftrim run. Fix: each
  fault aims at a row of one corner (startup_tt, trim_step_tt, and
  selftrim_tt on a 50 us vdd ramp, 177 CPU-s).

## 16 the comparator's unloaded inner nodes
- selftrim, mismatch sample 1 at tt: vdd first, the run stopped on a
  too-small time step at 601 us (dvdd at 0.7 V, "trouble with node bp");
  dvdd first on a 50 us ramp, at 151.068 us, 58 ns after a strobe, while
  the set-reset latch turned over ("cause unrecorded"). The comparator had
  wire-load estimates on xp, xn, dp, dn and q only; t, tc, dpb, dnb, rh,
  rl, rh1 and rl1 carried the devices' own capacitance alone. Fix: an
  estimate on each (1 to 2 fF); both runs then ran through (code 58,
  16.5 uV, the trim bench's code for that seed). This mends the two runs,
  not the cause: the stop is a NaN from an unbounded Newton step (section
  14), and any change to the macro can move it to another run.
- cmp_step at ff_cold then stopped on a too-small time step at 5.5 us: the
  bench had no rshunt, which every macro deck has for the comparator's
  floating idle tail. Fix: rshunt in cmp_step.
- With the clock starting halfway up the ramp and those estimates, three of
  the eight selftrim runs stopped instead (ss_cold in the search at
  1.05 ms, ff_cold at 447 us on the ramp, vdd-first sample 2 at 601 us).
  Gear integration with reltol 1e-4 (the known remedy for the kit's MOS)
  ran four times slower; gear alone ran all eight through at about 1.1
  times the trapezoidal rule's cost (407 against 423 s at tt). With the
  clock starting at 65 % of the ramp instead of half, gear stopped once
  more (tt, 933 us, cause unrecorded). Fix: the selftrim deck uses gear,
  with the clock from half the ramp. Gear does not remove the cause
  (section 14), so a change to the macro or the deck must be rerun on all
  eight runs.
- Ending the run 25 us after done (ngspice's stop and resume) left
  linearize padding the data to the nominal end with zeros, so done read
  as falling again. Fix: the deck writes the simulator's own time points
  and the post resamples them to a 0.1 us grid.

## 17 self-trim samples at -40 C
- `make selftrim-samples` with gear and a 1 us step cap: three of ten
  mismatch samples at tt_m40 (seeds 1, 6 and 9) stopped on a too-small
  time step ("cause unrecorded"), seeds 6 and 9 at 17.2 to 17.9 us with
  vdd near 0.5 V on its 50 us ramp, seed 1 at 135 us inside the search;
  the other seven and the first runs at tt and 125 C ran through. On seed
  6 cut at 25 us, gmin 1e-11 stopped at the same point; the trapezoidal
  rule and a 0.2 us step cap both ran past it. With the cap at 0.2 us,
  seeds 1, 6 and 9 ran through to done (codes 58, 68 and 62, 16.9 to
  25.2 uV) and seed 2, which had run at 1 us, gave the same code (75) and
  offset (23.89 uV), at about 1.1 times the cost; but in the next sample
  run at that cap, seed 4 at tt, which had run through at 1 us, stopped at
  150.04 us ("trouble with node bp"), and in the whole second run at
  0.2 us seed 35 at tt and seed 3 at 3.0 V stopped too (both had run
  through at 1 us). The cap moves the Newton steps away
  from one NaN and onto another; it does not remove the cause (sections
  14 and 16). Fix, for the records only: the deck keeps 1 us unless its
  parameter tmax is set (the CI rows do not set it), and `make
  selftrim-samples` runs a corner with a stopped sample again at 0.2 us,
  takes the second run's figures for the stopped samples and records how
  far the two runs agree on the others. The cause stays open.
- A clue, read from every node of seed 6's run cut at 25 us (all 7140
  vectors saved): over the last two accepted steps before the stop, the
  largest moves were the setb and clrb nodes of all twelve level shifters
  (0.15 to 0.26 V a step, rising with vdd near 0.5 V) and the output of
  the sw_x1 shifter's latch turning over. lshift's inner nodes (x, y,
  inb, n1, n2, setb, clrb) carry no wire-load estimate, as the
  comparator's had none before section 16. Not yet tried: estimates on
  them (a change to every macro run, so with a rerun of all of them).
- Six selftrim runs of that sample run (tt_3v0 seeds 6, 7 and 8; tt_3v6
  the run without mismatch and seeds 1 and 2) were cut by `signoff sim`'s
  30-minute limit a run: `.ci/run` had been started beside the sample run
  with the sample run's processes lowered in priority (nice 10), and a
  run that needs about 5 CPU-minutes got too little of the machine while
  the CI's eight processes ran. Not a fault of the circuit or the
  simulator. Fix: none in the project; the sample run took those corners
  again in its second run (at 0.2 us), and a sample run is not to share
  the machine with CI at a lower priority.

## 18 the drawn trim DAC

- The first cut of `layout/trimdac.py` ran the t_k and t_kb lines in
  Metal1 across the switch well's n-tap column, and the left dummy bars
  of the divider reached the ring in Metal1 straight through the switch
  slices: LVS found vdd shorted to vss and to every t pin. Fix: t_k in
  Metal2 and t_kb in Metal3 over the tap, and the left dummies tied to
  the ring by their own Metal1 line left of the divider.
- Units of 45 um in a row with n-taps only between the rows left the
  middle of every unit 23.8 um from a well tie (LU.a, 265 markers), and
  the units' own pSD left 0.2 um gaps (pSD.b). Fix: three n-tap columns a
  side in point-symmetric pairs of widened gaps, and one pSD shape over
  each run of units between them.
- The tap of nb was taken from the wrong head of the last R_mid bar, so
  R_mid and R_bot were one resistor and XRB2's gate floated (LVS: rppd 2
  against 3). Fix: the tap sits on the join between R_mid's last bar and
  R_bot's first.

## 19 block rows that could not fail (stage2, cmfb)
- stage2's gain, vod and vocm rows held with M7/M8 at half width (gain
  45.08 to 44.67 dB), because the bench's DC servo sets x1 to balance M5
  against M7 whatever their sizes. Fix: rows on the block's supply current
  (360 to 480 uA) and on x1's servoed level (0.62 to 1.5 V). In a copy with
  M7/M8 at half width in the netlist and the layout (DRC and LVS clean),
  idd read 201 to 202 uA at the five corners and x1 0.618 V at ff_hot, so
  both rows failed.
- cmfb's bench held vcms at vref, where the pair is balanced whatever its
  polarity, so a swapped pair passed every row. Fix: a second operating
  point at vcms = vdd/2 + 20 mV and the row loop_sign (vcmfb falls by at
  least 10 mV: 23.2 to 32.5 mV over the corners). With the pair swapped in
  the netlist and the layout (LVS clean) vcmfb rises by 22.9 to 32.0 mV,
  and the swap is the block's planted fault.

## 20 CI's CPU figure
- `.ci/run` read the shell's children's CPU time after `make test` with
  nothing subtracted, so apt-get and pip, run before it, were counted too,
  and it divided by 100 whatever the clock tick. Fix: a reading before
  `make test` is subtracted, the tick comes from `getconf CLK_TCK`, and user
  and system time are printed apart. Against `/usr/bin/time -v` and a
  subreaper that collects orphaned processes, a `signoff run` of cmfb and
  stage2 under make gave the same total (46.8 s) and left no orphan.

## 21 CI over its CPU budget again
- CI on 18bcdb7 spent 7268 CPU-s against 7200, before the trim DAC is
  drawn. The startup, main and supply transients saved every node and left
  the step cap at tstep (20 ns over the 1 us ramp's 200 us, 0.1 us in main
  and supply). The trim and dac benches paid a `reset`, which rebuilds the
  circuit, at every operating point (about 1.2 of 4.5 CPU-s a point), and
  solved with the default sparse solver. Fix: save lists, step caps of 0.1
  us (1 us ramp) and 0.5 us (main, supply), KLU in trim and dac, and
  codes, servo gain and supply set by `alter` at 27 C. At tt, per run:
  startup 159 to 72, main 59 to 25, supply 39 to 19, dac 53 to 41 with KLU
  and 43 to 36 with alter, trim 84 to 55 CPU-s a sample (two samples side
  by side). The figures moved by less than one step in time or 2 nV in
  offset, and the dac's superposition error, a sum of offsets printed to
  10 nV, by up to 0.05 uV (0.3057 to 0.3546 uV at ss_cold, against 8 uV).
  KLU was tried in main's transient and stopped on a too-small time step
  at 15 us, so the transients keep the default solver.
- With the trim DAC drawn, CI rose again: 8477 CPU-s on e8b3331. Further
  cuts (the self-trim clock started as vdd passes 2.55 V, `alter` and
  `option temp` for every trim and model point, KLU in the model, the
  comparator fault on the typical self-trim run instead of a run of its
  own, 2 us steps on startup's slow ramp) brought it to 7901 CPU-s on
  ea3acfb, and the next run, on 287640f with one more cut, read 8526: the
  machine's speed moves the figure by about 8 %. Not fixed: the locked
  40-sample trim (about 71 CPU-s a sample, twelve operating points of
  about 950 Newton iterations each) and the self-trim rows (about 350
  CPU-s a run, some 28 time points a clock cycle) take 70 % of it.
  Tried and dropped: a smooth clock without breakpoints (the solver
  stepped over its edges and the engine never ran), other gmin-stepping
  factors and tolerances (the same iteration counts), KLU in selftrim.

## 22 the self-trim run with the DAC drawn
- With the extracted DAC in the macro, the vdd-first self-trim run of
  mismatch sample 2 at tt stopped on a too-small time step at 600.5 us,
  as dvdd came up and the twelve level shifters turned over (the other
  three tt runs went through). The clue of section 17 pointed at the
  shifters' inner nodes, which carried no wire load. Fix: wire-load
  estimates on every inner node of `cells/lshift.sp` (x and y 3 fF, inb,
  setb and clrb 2 fF, the series nodes 1 fF); sample 2 then ran through
  (code 58 to 76 over the two samples, 9.4 to 12.8 uV). One run, so the
  cause is not shown to be gone: the sample runs of section 17 were not
  repeated. Runs outside CI's rows since then show it is not: vdd first
  on sample 2 at ff_cold (default solver) and at ss_cold (with KLU, an
  experiment) stopped at 600.5 us, as dvdd rose ("trouble with node bp").
  CI runs vdd first at tt only, where both samples run through.
- KLU in the selftrim transient ran the dvdd-first run at ss_cold to the
  same code and offset in three quarters of the time, but stopped on the
  vdd-first sample above: the transients keep the default solver.

## 23 a fault build that lost a race
- In the CI run on e8b3331 the planted fault `trimdac_divider_slip` was
  not caught but errored: its build (`make layout-trimdac` in signoff's
  copy) stopped while the kit's PCell library loaded, on
  `/tmp/bondpad_code_pre.py` missing. The library writes a preprocessed
  copy of a module under that fixed name in the temp folder and deletes
  it after loading, and the bias fault's build loaded it at the same
  moment. Fix: `layout/draw.py` points Python's temp folder at a folder
  of its own while the library loads; three rounds of three layout
  scripts started together then all wrote their GDS.

## 24 the self-trim run at the crossings
- `make crossings` on f723167 ran the selftrim deck (vdd first, no
  mismatch) at the seven crossings: three stopped on a too-small time step
  as dvdd rose at 600 us (ss_hv_cold, ff_wcs: the stop of sections 17 and
  22), one at 991 us inside the search (fs_hot), and at ss_bcs (ss MOS,
  3.0 V, 125 C, low-resistance passives) the run reached its end with
  done low and sw_short never closed: the search did not start. ready is
  not saved in the deck. `ready_ramp` alone at ss_bcs (scratch
  configuration, e6562fb) shows why: the bias runs (15.6 uA from 326 us)
  but the threshold's output never rises, on the 1 ms ramp or on the
  1 us return from a dip, so the threshold lies above 3.0 V there and
  ready stays low in either mode. Open: the crossings are outside the
  lock's corners, and the rows of CI pass; the record keeps the four
  misses, and the datasheet (section 11) lists the ready case as failing.

## 25 the trim step at 3.0 and 3.6 V
- The DAC's range and step, taken at each corner's own supply and
  temperature (rows trim_range_corner and trim_step_corner, `dac` on
  e6562fb), missed: 3.70 mV at ss_cold and 3.74 mV at ss_hot (3.0 V), 69.47
  and 70.39 uV at ff_cold and ff_hot (3.6 V). Cause: dV was 4/222 of vdd
  from an rppd divider, so the step followed the supply, and no step
  proportional to vdd meets both limits (the range needs 63.0 uV at 3.0 V,
  which is 75.6 uV at 3.6 V). The locked rows judge 27 C and 3.3 V only, so
  no bench had run the DAC at 3.0 or 3.6 V. Fix: the divider left the DAC
  and a Brokaw reference (`vref`) drives na and nb, dV = vbl x 2/33.5 bars.
- First cut of the reference: one Q2 unit against eight Q1 units. The kit
  draws each npn13G2 instance's emitter area with a 10 % sigma whatever its
  size (2.6 mV of VBE), and the PTAT gain of 6.4 carried it to dV: sigma
  1.92 % over 20 samples, against 0.5 % for the whole step. Fix: 24 units
  a side with an 8:1 PMOS mirror and Nx=8 on Q1 (density ratio 64, PTAT gain
  3.5): 0.24 % over 20 samples, 0.34 % over 100.
- Collectors at vdd - VSG put 1.6 V across the collector-base junction at
  3.6 V, where the HBT model's weak avalanche sent 2 to 3 % of Ic into the
  base line and dV fell 2.2 % at ff_hot. Fix: NMOS collector cascodes. With
  their gates on na the avalanche closed a positive local loop at 125 C
  (return ratio -97 at DC, ss_hot); with the gates on a PMOS follower of
  vbl biased from c1, the 8:1 cut did the same through c1 (-720). Fix: the
  follower's bias from c2, and a weak pull-up on the cascode gate node,
  without which a 1 us ramp at ss_cold locked into a second state with
  both HBT sides saturated and dV at 122 mV.
- A 1.35 pF Miller capacitor and a strong start-up injector made a 1 us
  ramp fall into a 16 us relaxation cycle (vbl kicked to 2 V, then the core
  nearly off, then the start-up again). Fix: a weak injector and a larger
  capacitor (0.86 pF in the 8:1 cut, whose Q1 side runs at a quarter of
  the current).
- With the reference in the macro, the startup bench's reference operating
  point at ss_cold went through Newton and source stepping to the dead
  bias (a nodeset on the reference's nodes did not help). Fix: straight to
  gmin stepping (noopiter) for that deck.
- CI's time with the reference (run on f6301ef): 1984 s on 8 cores and
  11393 CPU-s, against 1510 s and 8156 CPU-s before, so over both budgets.
  Cause: every operating point of the macro is solved from scratch through
  gmin stepping, and with the Brokaw loop a point takes about 960 Newton
  iterations against 520 (`rusage` in the dac bench at tt), at the same
  time per iteration; twelve HBT units in place of 48 cost nearly the
  same, and a nodeset on the reference's nodes or gmin factors of 3 and
  100 moved nothing. Open: the trim search (4652 CPU-s) and the dac bench,
  now run at two conditions a corner (722 CPU-s), grew most.
