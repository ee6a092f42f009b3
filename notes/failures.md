# trimamp: design failures, cause and fix

Each entry: what failed, in which run; the cause; the fix.

## bias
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

## core, stage2, cmfb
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

## benches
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
