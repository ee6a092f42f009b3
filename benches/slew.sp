trimamp slew: slew rate of the gain -10 loop, 4 V differential output steps
* ============================================================================
* slew.sp - slew rate of the gain -10 loop, code 64
* ============================================================================
* Hand-written bench. The loop of main (22.5 kOhm in behind the bridge's
* 2.5 kOhm, 250 kOhm back, 5 pF on each output), trim code 64, from its
* operating point. The bridge's differential signal vin, +vin/2 and -vin/2
* in series with its two outputs, steps from +vs to -vs at 1 us and back at
* 4 us (5 ns edges, through the bridge's own source resistance): the
* differential output steps by 20·vs = 4 V (-2 V to +2 V), rising then
* falling. The post prints the largest dV/dt of the differential output on
* each edge (over 10 ns) in V/us and the smaller of the two, and the mean
* slope between 20 % and 80 % of each step, the smaller of the two.
* The step. At the first instant the pair sees 250/275 of the input step;
* it steers the whole tail only above about 0.29 V (sqrt(2)·Vov1, Vov1 about
* 0.2 V), that is an output step above 6.4 V, beyond the output swing: a
* step inside the swing slews in part. The largest dV/dt grows with the step
* (about 10, 17 and 20 V/us for 2, 4 and 5 V steps, tt, extracted core);
* 4 V keeps each output about 0.3 V inside the ends of the swing bench's
* 1 % range at ss_hot (3.0 V, extracted core).
.include cells/trimamp.sp
.include benches/lib/rig.sp
* bias current = v(nr)/Rb, Rb = 11 rppd segments at their typical 10.66 kOhm
* ---- accuracy --------------------------------------------------------------
* steps of at most 2 ns (the slope is taken over 10 ns), reltol 1e-4
.options reltol=1e-4
* ---- sources ---------------------------------------------------------------
.param vs=0.2
vdd  vdd  0 {vdd}
vbr  vbr  0 {vdd}
vdig vdig 0 {vdd}
xbr  vbr bp bn bridge
vsp  bps bp  pwl(0 {vs/2} 1u {vs/2} 1.005u {-vs/2} 4u {-vs/2} 4.005u {vs/2})
esn  bns bn  bps bp -1
* ---- the loop --------------------------------------------------------------
rin1 bps  inn 22.5k
rin2 bns  inp 22.5k
rf1  outp inn 250k
rf2  outn inp 250k
xdut vdd 0 inp inn outp outn t0 t1 t2 t3 t4 t5 t6 trimamp
xcode vdig t0 t1 t2 t3 t4 t5 t6 tcode code=64
cl1  outp 0 5p
cl2  outn 0 5p
* ---- analyses --------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames
tran 2n 7u 0 2n
let vin = (v(bps)-v(bp))-(v(bns)-v(bn))
let vod = v(outp)-v(outn)
let ib = v(xdut.xbias.nr)/10.66e3
linearize vin vod ib
wrdata slew_t.txt vin vod ib
.endc
.end
