trimamp startup: settling after 1 us and 1 ms supply ramps, in the main loop
* ============================================================================
* startup.sp - settling after 1 us and 1 ms supply ramps
* ============================================================================
* Hand-written bench, trim code 127 (full scale), in the main bench's gain
* -10 loop.
* Operating point: at the full supply, it gives the bias's end value and the
* differential output (the trim correction through the loop) at this
* corner; the bias must itself be at least half the design value (ib_ua).
* Transients from 0 V:
*   1 us ramp    run to 200 us
*   1 ms ramp    run to 1.2 ms
* The clock starts when vdd reaches its final value. Judged, each to hold
* to the end of the run:
*   vocm         against the instantaneous vdd/2
*   bias         within 2% of the operating point's value
*   vod          within 0.5 LSB referred to the input (32 uV x the noise
*                gain 11 = 352 uV) of the operating point's
* A ramp that ends unsettled prints its whole window after the ramp (199 or
* 200 us, a lower bound beyond the 100 us row) and settled_1us or
* settled_1ms = 0.
* Bias current: v(nr)/Rb, Rb = 11 rppd segments at their typical 10.66 kOhm.
.include cells/trimamp.sp
.include benches/lib/rig.sp
.param tramp=1u

* ---- options ---------------------------------------------------------------
* gear integration and reltol 1e-4: with the defaults the 1 ms ramp stalled
* (timestep too small) at ff_cold near vdd = 1.2 V, where the outputs snap
* from the common mode to the rail as the CMFB loses its headroom; they come
* back by vdd = 1.8 V, long before the ramp ends
.options method=gear reltol=1e-4

* ---- supplies, bridge ------------------------------------------------------
vdd   vdd  0   dc {vdd} pwl(0 0 {tramp} {vdd})
vbr   vbr  0   dc {vdd} pwl(0 0 {tramp} {vdd})
vdig  vdig 0   dc {vdd} pwl(0 0 {tramp} {vdd})
xbr   vbr  bp  bn bridge

* ---- gain -10 loop ---------------------------------------------------------
rin1  bp   inn 22.5k
rin2  bn   inp 22.5k
rf1   outp inn 250k
rf2   outn inp 250k

* ---- device, trim code, loads ----------------------------------------------
xdut  vdd  0   inp inn outp outn t0 t1 t2 t3 t4 t5 t6 trimamp
xcode vdig t0  t1 t2 t3 t4 t5 t6 tcode code=127
cl1   outp 0   5p
cl2   outn 0   5p

.control
set wr_singlescale
set wr_vecnames
* ---- operating point at the full supply ------------------------------------
op
let ibop = v(xdut.xbias.nr)/10.66e3
let vodop = v(outp)-v(outn)
let ib_ua = ibop*1e6
echo "ib_ua = $&ib_ua"
wrdata startup_op.txt ibop vodop
* ---- 1 us ramp -------------------------------------------------------------
tran 20n 200u
let vocm = (v(outp)+v(outn))/2 - v(vdd)/2
let ib = v(xdut.xbias.nr)/10.66e3
let vsup = v(vdd)
let vod = v(outp)-v(outn)
wrdata startup_1us.txt vocm ib vsup vod
* ---- 1 ms ramp -------------------------------------------------------------
alterparam tramp=1m
reset
tran 1u 1.2m
let vocm = (v(outp)+v(outn))/2 - v(vdd)/2
let ib = v(xdut.xbias.nr)/10.66e3
let vsup = v(vdd)
let vod = v(outp)-v(outn)
wrdata startup_1ms.txt vocm ib vsup vod
.endc
.end
