trimamp slew: slew rate of the gain -10 loop, 4 V differential output steps
* ============================================================================
* slew.sp - slew rate of the gain -10 loop, code 64
* ============================================================================
.include cells/trimamp_analog.sp
.include benches/lib/rig.sp

* ---- solver ----------------------------------------------------------------
* 1 TOhm from every node to ground: the comparator's idle tail node floats,
* and operating points of the macro failed without it.
.options rshunt=1e12

* ---- accuracy --------------------------------------------------------------
* steps of at most 2 ns against the 10 ns slope window
.options reltol=1e-4

* ---- sources ---------------------------------------------------------------
* vs sets a 4 V output step, which must stay inside the output swing. The
* pair steers its whole tail only for output steps above about 6.4 V, so
* this step slews in part and its peak dV/dt grows with the step size.
.param vs=0.2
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
wrdata slew_t.txt vin vod ib
.endc
.end
