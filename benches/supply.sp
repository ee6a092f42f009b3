trimamp supply: current of the macro's vdd pin alone, idle, from a transient
* ============================================================================
* supply.sp - idle current of the macro's vdd pin, transient
* ============================================================================
.include cells/trimamp_analog.sp
.include benches/lib/rig.sp

* ---- solver ----------------------------------------------------------------
* 1 TOhm from every node to ground: the comparator's idle tail node floats,
* and operating points and transients of the macro failed without it. dvdd
* rises in 1 us: a slow dvdd ramp under a rising vdd stopped transients on a
* too-small time step near dvdd = 0.7 V.
.options rshunt=1e12

* ---- supplies, bridge ------------------------------------------------------
* The bridge and the trim code have their own sources, so that vdd carries
* the macro's current alone.
vdd   vdd  0   pwl(0 0 10u {vdd})
vbr   vbr  0   pwl(0 0 10u {vdd})
vdvdd dvdd 0   pwl(0 0 1u {dvdd})
xbr   vbr  bp  bn bridge

* ---- gain -10 loop ---------------------------------------------------------
rin1  bp   inn 22.5k
rin2  bn   inp 22.5k
rf1   outp inn 250k
rf2   outn inp 250k

* ---- device, trim code, loads ----------------------------------------------
xdut  vdd 0 dvdd inp inn outp outn t0 t1 t2 t3 t4 t5 t6 swin swsh swx1 swout stb cmpq rdy trimamp_analog
xidle dvdd swin swsh swx1 swout stb engine_idle
xcode dvdd t0  t1 t2 t3 t4 t5 t6 tcode code=64
cl1   outp 0   5p
cl2   outn 0   5p

* ---- Rb at the corner ------------------------------------------------------
xrb   rb   rbmeter

.control
set wr_singlescale
set wr_vecnames
save i(vdd) v(outp) v(outn) v(vdd) v(xdut.xbias.nr) v(rb)
* Step cap 0.5 us, where tstep alone would cap it at 0.1 us: the figures are
* taken over the settled last 50 us.
tran 0.1u 200u 0 0.5u
let idd = -i(vdd)
let vod = v(outp)-v(outn)
let vocm = (v(outp)+v(outn))/2 - v(vdd)/2
let ib = v(xdut.xbias.nr)/v(rb)*1e-6
linearize idd vod vocm ib
wrdata supply_t.txt idd vod vocm ib
.endc
.end
