trimamp startup: settling after 1 us and 1 ms supply ramps, in the main loop
* =============================================================================
* startup.sp - settling after 1 us and 1 ms supply ramps
* =============================================================================
* Hand-written bench, trim code 127 (full scale). First an operating point
* at the full supply gives the bias's end value and the differential output
* (the trim correction through the loop) at this corner; the bias must
* itself be at least half the design value (ib_ua). Then two transients from
* 0 V: a 1 us ramp (run to 200 us) and a 1 ms ramp (run to 1.2 ms). The
* clock starts when vdd reaches its final value; vocm is judged against the
* instantaneous vdd/2, the bias within 2% of the operating point's value,
* and the differential output within 0.5 LSB referred to the input (32 uV x
* the noise gain 11 = 352 uV) of the operating point's; all three must hold
* to the end of the run. A ramp that ends unsettled prints its whole window
* after the ramp (199 or 200 us, a lower bound beyond the 100 us row) and
* settled_1us or settled_1ms = 0.
.include cells/trimamp.sp
.include benches/lib/rig.sp
* bias current = v(nr)/Rb, Rb = 11 rppd segments at their typical 10.66 kOhm
.param tramp=1u
* gear integration and reltol 1e-4: with the defaults the 1 ms ramp stalled
* (timestep too small) at ff_cold near vdd = 1.2 V, where the outputs snap
* from the common mode to the rail as the CMFB loses its headroom; they come
* back by vdd = 1.8 V, long before the ramp ends
.options method=gear reltol=1e-4
vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vbr vbr 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vdig vdig 0 dc {vdd} pwl(0 0 {tramp} {vdd})
xbr vbr bp bn bridge
rin1 bp inn 22.5k
rin2 bn inp 22.5k
rf1 outp inn 250k
rf2 outn inp 250k
xdut vdd 0 inp inn outp outn t0 t1 t2 t3 t4 t5 t6 trimamp
xcode vdig t0 t1 t2 t3 t4 t5 t6 tcode code=127
cl1 outp 0 5p
cl2 outn 0 5p
.control
set wr_singlescale
set wr_vecnames
op
let ibop = v(xdut.xbias.nr)/10.66e3
let vodop = v(outp)-v(outn)
let ib_ua = ibop*1e6
echo "ib_ua = $&ib_ua"
wrdata startup_op.txt ibop vodop
tran 20n 200u
let vocm = (v(outp)+v(outn))/2 - v(vdd)/2
let ib = v(xdut.xbias.nr)/10.66e3
let vsup = v(vdd)
let vod = v(outp)-v(outn)
wrdata startup_1us.txt vocm ib vsup vod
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
