* ============================================================================
* rig.sp - bench rig: bridge, code, idle engine, servo, Rb meter
* ============================================================================
* Bench parts only, ideal where a bench part is; none sits inside the macro.

* ---- bridge ----------------------------------------------------------------
* The 5 kOhm Wheatstone bridge, balanced, from its own supply vbr: each
* output is 2.5 kOhm Thevenin at vbr/2. Its resistors make thermal noise.
.subckt bridge vbr bp bn
rb1 vbr bp 5k
rb2 bp  0  5k
rb3 vbr bn 5k
rb4 bn  0  5k
.ends bridge

* ---- bridge_quiet ----------------------------------------------------------
* The same bridge without noise, for the amplifier's own noise figure.
.subckt bridge_quiet vbr bp bn
rb1 vbr bp 5k noisy=0
rb2 bp  0  5k noisy=0
rb3 vbr bn 5k noisy=0
rb4 bn  0  5k noisy=0
.ends bridge_quiet

* ---- tcode -----------------------------------------------------------------
* Static trim code, offset binary, t6 the MSB: each bit a dvdd-domain CMOS
* level (0 or vdig, the bench's dvdd) through 1 kOhm, as a tester or the
* chip's trim register drives it.
.subckt tcode vdig t0 t1 t2 t3 t4 t5 t6 code=64
et0 t0s 0  vdig 0 {floor(code/1)-2*floor(code/2)}
et1 t1s 0  vdig 0 {floor(code/2)-2*floor(code/4)}
et2 t2s 0  vdig 0 {floor(code/4)-2*floor(code/8)}
et3 t3s 0  vdig 0 {floor(code/8)-2*floor(code/16)}
et4 t4s 0  vdig 0 {floor(code/16)-2*floor(code/32)}
et5 t5s 0  vdig 0 {floor(code/32)-2*floor(code/64)}
et6 t6s 0  vdig 0 {floor(code/64)-2*floor(code/128)}
rt0 t0s t0 1k
rt1 t1s t1 1k
rt2 t2s t2 1k
rt3 t3s t3 1k
rt4 t4s t4 1k
rt5 t5s t5 1k
rt6 t6s t6 1k
.ends tcode

* ---- engine_idle -----------------------------------------------------------
* The engine's switch and strobe outputs between calibrations, for benches
* that run without it: sw_in closed, the others open, each a dvdd-domain
* level through 1 kOhm. With mode 0 the engine passes t6..t0 to the level
* shifters, so such a bench drives the shifters' code inputs with tcode.
.subckt engine_idle dvdd sw_in sw_short sw_x1 sw_out strobe
rin dvdd sw_in    1k
rsh 0    sw_short 1k
rx1 0    sw_x1    1k
rou 0    sw_out   1k
rst 0    strobe   1k
.ends engine_idle

* ---- servo -----------------------------------------------------------------
* DC servo of the open-loop benches: the differential output, low-passed at
* 1.6e-10 Hz (1 GOhm, 1 F), is fed back with gain -ks as a differential
* voltage in series with the inputs (ip = bp - ks/2·lp, in = bn + ks/2·lp).
* At DC, with ks = 1, it is a unity-gain loop: v(outp) - v(outn) settles at
* the input offset (A/(1+A) of it) and the input then carries minus the
* offset, to 1/A. A gain of 1 rather than 1000 keeps the operating point
* solvable from scratch after each reset (at 1000 some codes fell back to a
* transient operating point). Above 1e-6 Hz its loop is open (crossover
* A·1.6e-10 Hz, about 1e-5 Hz), so AC and noise see the open-loop amplifier.
* It makes no noise.
.subckt servo outp outn bp bn ip in ks=1
elp lpi 0  outp outn 1
rlp lpi lp 1g noisy=0
clp lp  0  1
esp ip  bp lp 0 {-ks/2}
esn in  bn lp 0 {ks/2}
.ends servo

* ---- rbmeter ---------------------------------------------------------------
* Replica of the bias's Rb (11 rppd unit segments) fed 1 uA, so v(rb) in
* volts is Rb in MOhm at the corner's sheet and temperature. A bench reads
* the bias current in uA as v(nr)/v(rb), which follows Rb's corner shift;
* a typed-in typical Rb read it 10 % off at the wcs and bcs corners. In a
* mismatch sample the replica draws its own rppd mismatch, about 0.6 % on
* the reading.
.subckt rbmeter rb
irb 0  rb  1u
xr1  rb  r1  0 rppd w=1u l=3.5u b=0
xr2  r1  r2  0 rppd w=1u l=3.5u b=0
xr3  r2  r3  0 rppd w=1u l=3.5u b=0
xr4  r3  r4  0 rppd w=1u l=3.5u b=0
xr5  r4  r5  0 rppd w=1u l=3.5u b=0
xr6  r5  r6  0 rppd w=1u l=3.5u b=0
xr7  r6  r7  0 rppd w=1u l=3.5u b=0
xr8  r7  r8  0 rppd w=1u l=3.5u b=0
xr9  r8  r9  0 rppd w=1u l=3.5u b=0
xr10 r9  r10 0 rppd w=1u l=3.5u b=0
xr11 r10 0   0 rppd w=1u l=3.5u b=0
.ends rbmeter
