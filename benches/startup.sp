trimamp startup: settling after 1 us and 1 ms supply ramps, in the main loop
* ============================================================================
* startup.sp - settling after 1 us and 1 ms supply ramps
* ============================================================================
.include cells/trimamp_analog.sp
.include benches/lib/rig.sp

* ---- solver ----------------------------------------------------------------
* 1 TOhm from every node to ground: the comparator's idle tail node floats,
* and operating points and transients of the macro failed without it. dvdd
* rises in 1 us: a slow dvdd ramp under a rising vdd stopped transients on a
* too-small time step near dvdd = 0.7 V.
.options rshunt=1e12
.param tramp=1u

* ---- options ---------------------------------------------------------------
* Gear integration and reltol 1e-4 are used because with the defaults the
* 1 ms ramp stalled (timestep too small) at ff_cold near vdd = 1.2 V, where
* the outputs snap to the rail while the CMFB has no headroom.
.options method=gear reltol=1e-4
* Straight to gmin stepping: with the reference block added, plain Newton
* and then source stepping landed on the dead bias at ss_cold (a nodeset on
* the reference's nodes did not help), and gmin stepping solves it.
.options noopiter
* The reference operating point at the full supply gets the bias's nodes
* as a starting guess: with the extracted bias at ss_cold every stepping
* method failed and ngspice fell back to a transient operating point at
* zero current, although both ramps start the bias.
.nodeset v(xdut.nbias)=0.9 v(xdut.pbias)={vdd-1.1} v(xdut.xbias.nr)=0.1 v(xdut.xbias.ns)=0.01

* ---- supplies, bridge ------------------------------------------------------
* The DC values put the operating point at the full supply, the reference
* for both ramps, while each transient starts from the ramp's 0 V.
vdd   vdd  0   dc {vdd} pwl(0 0 {tramp} {vdd})
vbr   vbr  0   dc {vdd} pwl(0 0 {tramp} {vdd})
vdvdd dvdd 0   dc {dvdd} pwl(0 0 1u {dvdd})
xbr   vbr  bp  bn bridge

* ---- gain -10 loop ---------------------------------------------------------
rin1  bp   inn 22.5k
rin2  bn   inp 22.5k
rf1   outp inn 250k
rf2   outn inp 250k

* ---- device, trim code, loads ----------------------------------------------
xdut  vdd 0 dvdd inp inn outp outn t0 t1 t2 t3 t4 t5 t6 swin swsh swx1 swout stb cmpq rdy trimamp_analog
xidle dvdd swin swsh swx1 swout stb engine_idle
xcode dvdd t0  t1 t2 t3 t4 t5 t6 tcode code=127
cl1   outp 0   5p
cl2   outn 0   5p

* ---- Rb at the corner ------------------------------------------------------
xrb   rb   rbmeter

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(vdd) v(xdut.xbias.nr) v(rb)
* ---- operating point at the full supply ------------------------------------
op
let ibop = v(xdut.xbias.nr)/v(rb)*1e-6
let vodop = v(outp)-v(outn)
let ib_ua = ibop*1e6
echo "ib_ua = $&ib_ua"
wrdata startup_op.txt ibop vodop
* ---- 1 us ramp -------------------------------------------------------------
* Step cap 0.2 us: left unset, ngspice caps the step at tstep (20 ns) for the
* whole 200 us. The settle time moves by under one step (at tt, 30.086 us
* with a 0.1 us cap, 30.108 us with 0.2 us).
tran 20n 200u 0 0.2u
let vocm = (v(outp)+v(outn))/2 - v(vdd)/2
let ib = v(xdut.xbias.nr)/v(rb)*1e-6
let vsup = v(vdd)
let vod = v(outp)-v(outn)
wrdata startup_1us.txt vocm ib vsup vod
* ---- 1 ms ramp -------------------------------------------------------------
alterparam tramp=1m
reset
* step 2 us: the bias and the CMFB follow the slow ramp, and the settle
* time after it is read to a step. Steps capped at 1 us: with the
* reference's HBTs and gmin-stepped start, ff_cold stopped at 436 us on a
* too-small time step in an HBT at 2 us steps.
tran 2u 1.2m 0 1u
let vocm = (v(outp)+v(outn))/2 - v(vdd)/2
let ib = v(xdut.xbias.nr)/v(rb)*1e-6
let vsup = v(vdd)
let vod = v(outp)-v(outn)
wrdata startup_1ms.txt vocm ib vsup vod
.endc
.end
