trimamp selftrim: the self-trim mode from power-up, engine in d_cosim
* ============================================================================
* selftrim.sp - self-trim from power-up inside the gain -10 loop
* ============================================================================
.include cells/trimamp_analog.sp
.include cells/selftrim.sp
.include cells/trimamp.sp
.include benches/lib/rig.sp

* ---- supply order and ramp -------------------------------------------------
* Both come from the row (no default here, so a row cannot leave them out).
* order 0: dvdd first, vdd ramps over tramp from 10 us
* order 1: vdd first, dvdd arrives at 600 us, vdd at 2.0 V or so on the
* 1 ms ramp
* The run ends 25 us after done, past the reading 10 to 20 us after it, or
* 230 us after the ramp if done never rises: ready's delay (46 us at most),
* the search (146 clocks) and the reading.
.param tdv = {600u*order}
.param tvd = 10u
.param tck = {max(tdv+10u, tvd+tramp*2.55/vdd)}
.param tstop = {tvd+tramp+230u}
.csparam tstop = {tstop}
.param tmax = 1u
.csparam tmax = {tmax}
.csparam dhalf = {dvdd/2}

* ---- options ---------------------------------------------------------------
* 1 TOhm from every node to ground, as in the trim bench: the comparator's
* idle tail node floats. Gear integration: with the trapezoidal rule, three
* of eight runs stopped on a too-small time step, at the dvdd_low release
* or inside the search, each on a NaN that an unbounded Newton step of the
* kit's models left behind, and any change to the macro moved the stops
* (failures, sections 14 and 16). dvdd rises in 2 us.
* Step cap tmax, 1 us unless set: with 1 us, three of ten mismatch samples
* at -40 C stopped (at 17 us on the vdd ramp, and inside the search) and
* ran through at 0.2 us, where a sample at tt that had run at 1 us stopped
* instead (failures, section 17); `make selftrim-samples` runs a stopped
* sample's corner again at 0.2 us.
.options rshunt=1e12
.options method=gear

* ---- supplies --------------------------------------------------------------
vdd   vdd  0   pwl(0 0 {tvd} 0 {tvd+tramp} {vdd})
vbr   vbr  0   pwl(0 0 {tvd} 0 {tvd+tramp} {vdd})
vdvdd dvdd 0   pwl(0 0 {tdv+0.1u} 0 {tdv+2.1u} {dvdd})

* ---- dvdd-domain inputs, each through 1 kOhm -------------------------------
* The clock starts at tck, as vdd passes 2.55 V on its ramp (under ready's
* lowest threshold of 2.63 V, and ready rises 27 us or more after it), or
* 10 us after dvdd if that is later: until then rst_n holds the engine in
* reset with dvdd present, and the run pays for no clock edges. rst_n and mode
* rise 5 us after the clock starts and cal 10 us after, long before ready,
* each 0.3 us off a clock edge: an input that moves on the edge reaches the
* engine as x and its edge is lost.
vrst  rsts 0   pwl(0 0 {tck+5.3u} 0 {tck+5.31u} {dvdd})
vmode mods 0   pwl(0 0 {tck+5.3u} 0 {tck+5.31u} {dvdd})
vcal  cals 0   pwl(0 0 {tck+10.3u} 0 {tck+10.31u} {dvdd})
vclk  clks 0   pulse(0 {dvdd} {tck} 20n 20n 480n 1u)
rrst  rsts rst_n 1k
rmode mods mode  1k
rcal  cals cal   1k
rclk  clks clk   1k
xcode dvdd t0  t1 t2 t3 t4 t5 t6 tcode code=0

* ---- bridge, balanced, gain -10 loop ---------------------------------------
xbr   vbr  bp  bn bridge
rin1  bp   inn 22.5k
rin2  bn   inp 22.5k
rf1   outp inn 250k
rf2   outn inp 250k

* ---- device, loads ---------------------------------------------------------
xdut  vdd  0   dvdd inp inn outp outn t0 t1 t2 t3 t4 t5 t6 clk rst_n mode cal
+     done ready co0 co1 co2 co3 co4 co5 co6 trimamp
cl1   outp 0   5p
cl2   outn 0   5p
cdn   done 0   50f
crd   ready 0  50f

* ---- Rb at the corner ------------------------------------------------------
xrb   rb   rbmeter

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(done) v(ready) v(xdut.sw_short) v(xdut.sw_in) v(vdd) v(dvdd)
+ v(xdut.xana.xbias.nr) v(rb) v(co0) v(co1) v(co2) v(co3) v(co4) v(co5) v(co6)
stop when v(done) > $&dhalf
tran 0.1u $&tstop 0 $&tmax
let last = length(time) - 1
if time[last] < $&tstop - 1u
  let tend = time[last] + 25u
  delete all
  stop when time > $&tend
  resume
end
let vod = v(outp)-v(outn)
let vocm = (v(outp)+v(outn))/2 - v(vdd)/2
let ib = v(xdut.xana.xbias.nr)/v(rb)*1e-6
let sw_short = v(xdut.sw_short)
let dvdd = v(dvdd)
let cal_done = v(done)
wrdata selftrim_t.txt vod vocm ib cal_done sw_short dvdd co0 co1 co2 co3 co4 co5 co6
.endc
.end
