trimamp settle: 0.1 % settling of the gain -10 loop, 100 mV output steps
* ============================================================================
* settle.sp - 0.1 % settling of the gain -10 loop
* ============================================================================
.include cells/trimamp_analog.sp
.include benches/lib/rig.sp

* ---- solver ----------------------------------------------------------------
* 1 TOhm from every node to ground: the comparator's idle tail node floats,
* and operating points of the macro failed without it.
.options rshunt=1e12

* ---- accuracy --------------------------------------------------------------
* Tolerances are tight and steps at most 2 ns (tran's tmax) because 0.1 % of
* the step is 100 uV.
.options reltol=1e-5 vntol=1e-7 abstol=1e-12

* ---- sources ---------------------------------------------------------------
* vin steps from +vs to -vs at 1 us and back at 4 us, a 100 mV output step
.param vs=5m
vdd   vdd  0    {vdd}
vbr   vbr  0    {vdd}
vdvdd dvdd 0    {dvdd}
xbr   vbr  bp   bn bridge
vsp   bps  bp   pwl(0 {vs/2} 1u {vs/2} 1.005u {-vs/2} 4u {-vs/2} 4.005u {vs/2})
esn   bns  bn   bps bp -1

* ---- the loop --------------------------------------------------------------
rin1  bps  inn  22.5k
rin2  bns  inp  22.5k
rf1   outp inn  250k
rf2   outn inp  250k
xdut  vdd 0 dvdd inp inn outp outn t0 t1 t2 t3 t4 t5 t6 swin swsh swx1 swout stb cmpq rdy trimamp_analog
xidle dvdd swin swsh swx1 swout stb engine_idle
xcode dvdd t0   t1 t2 t3 t4 t5 t6 tcode code=64
cl1   outp 0    5p
cl2   outn 0    5p

* ---- Rb at the corner ------------------------------------------------------
xrb   rb   rbmeter

* ---- analyses --------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames
tran 2n 7u 0 2n
let vin = (v(bps)-v(bp))-(v(bns)-v(bn))
let vod = v(outp)-v(outn)
let ib = v(xdut.xbias.nr)/v(rb)*1e-6
linearize vin vod ib
wrdata settle_t.txt vin vod ib
.endc
.end
