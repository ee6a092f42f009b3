trimamp supply: current of the macro's vdd pin alone, idle, from a transient
* ============================================================================
* supply.sp - idle current of the macro's vdd pin, transient
* ============================================================================
.include cells/trimamp.sp
.include benches/lib/rig.sp

* ---- supplies, bridge ------------------------------------------------------
* The bridge and the trim code have their own sources, so that vdd carries
* the macro's current alone.
vdd   vdd  0   pwl(0 0 10u {vdd})
vbr   vbr  0   pwl(0 0 10u {vdd})
vdig  vdig 0   pwl(0 0 10u {vdd})
xbr   vbr  bp  bn bridge

* ---- gain -10 loop ---------------------------------------------------------
rin1  bp   inn 22.5k
rin2  bn   inp 22.5k
rf1   outp inn 250k
rf2   outn inp 250k

* ---- device, trim code, loads ----------------------------------------------
xdut  vdd  0   inp inn outp outn t0 t1 t2 t3 t4 t5 t6 trimamp
xcode vdig t0  t1 t2 t3 t4 t5 t6 tcode code=64
cl1   outp 0   5p
cl2   outn 0   5p

* ---- Rb at the corner ------------------------------------------------------
xrb   rb   rbmeter

.control
set wr_singlescale
set wr_vecnames
tran 0.1u 200u
let idd = -i(vdd)
let vod = v(outp)-v(outn)
let vocm = (v(outp)+v(outn))/2 - v(vdd)/2
let ib = v(xdut.xbias.nr)/v(rb)*1e-6
linearize idd vod vocm ib
wrdata supply_t.txt idd vod vocm ib
.endc
.end
