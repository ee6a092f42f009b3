trimamp swing: differential output swing of the gain -10 loop, DC sweep
* ============================================================================
* swing.sp - output swing of the gain -10 loop, code 64
* ============================================================================
.include cells/trimamp_analog.sp
.include benches/lib/rig.sp

* ---- solver ----------------------------------------------------------------
* 1 TOhm from every node to ground: the comparator's idle tail node floats,
* and operating points of the macro failed without it.
.options rshunt=1e12

* ---- sources ---------------------------------------------------------------
vdd   vdd  0    {vdd}
vbr   vbr  0    {vdd}
vdvdd dvdd 0    {dvdd}
xbr   vbr  bp   bn bridge
vsp   bps  bp   dc 0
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
* vin is twice vsp, so the sweep covers +-400 mV in 0.5 mV steps
dc vsp -0.2 0.2 0.25m
* the sensor signal: the open-circuit difference the two series sources add
let vin = (v(bps)-v(bp))-(v(bns)-v(bn))
let vod = v(outp)-v(outn)
let vop = v(outp)
let von = v(outn)
let ib = v(xdut.xbias.nr)/v(rb)*1e-6
wrdata swing_dc.txt vin vod vop von ib
.endc
.end
