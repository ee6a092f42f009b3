trimamp settle: 0.1 % settling of the gain -10 loop, 100 mV output steps
* ============================================================================
* settle.sp - 0.1 % settling of the gain -10 loop, code 64
* ============================================================================
* Hand-written bench. The loop of main (22.5 kOhm in behind the bridge's
* 2.5 kOhm, 250 kOhm back, 5 pF on each output), trim code 64, from its
* operating point. The bridge's differential signal vin, +vin/2 and -vin/2
* in series with its two outputs, steps from +vs to -vs at 1 us and back at
* 4 us (5 ns edges, through the bridge's own source resistance): the
* differential output steps by 20·vs = 100 mV, rising then falling. The post
* prints, for each edge, the time from the step until the differential
* output stays within 0.1 % of its step (100 uV) of its final value (the
* mean of the window's last 1 us, which must itself lie in the band), and
* the longer of the two.
.include cells/trimamp.sp
.include benches/lib/rig.sp
* bias current = v(nr)/Rb, Rb = 11 rppd segments at their typical 10.66 kOhm
* ---- accuracy --------------------------------------------------------------
* 0.1 % of the step is 100 uV: reltol 1e-5 (16 uV at the outputs' 1.65 V),
* vntol 0.1 uV, steps of at most 2 ns (tran's tmax; 0.3 % of the ~0.67 us
* settling at tt). Against reltol 1e-6 with 1 ns steps, and against reltol
* 1e-4 or 5 ns steps, both edges' times agreed within 0.03 ns (tt, extracted
* core).
.options reltol=1e-5 vntol=1e-7 abstol=1e-12
* ---- sources ---------------------------------------------------------------
.param vs=5m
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
wrdata settle_t.txt vin vod ib
.endc
.end
