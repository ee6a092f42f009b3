trimamp main: the whole macro in a closed loop of gain -10 around the bridge
* ============================================================================
* main.sp - whole macro in a gain -10 loop, code 127
* ============================================================================
.include cells/trimamp_analog.sp
.include benches/lib/rig.sp

* ---- solver ----------------------------------------------------------------
* 1 TOhm from every node to ground: the comparator's idle tail node floats,
* and operating points and transients of the macro failed without it. dvdd
* rises in 1 us: a slow dvdd ramp under a rising vdd stopped transients on a
* too-small time step near dvdd = 0.7 V.
.options rshunt=1e12

* ---- supplies, bridge, sensor signal ---------------------------------------
vdd   vdd  0   pwl(0 0 10u {vdd})
vbr   vbr  0   pwl(0 0 10u {vdd})
vdvdd dvdd 0   pwl(0 0 1u {dvdd})
xbr   vbr  bp  bn bridge
vsp   bps  bp  pwl(0 0 150u 0 151u 2.5m 250u 2.5m 251u -2.5m)
vsn   bns  bn  pwl(0 0 150u 0 151u -2.5m 250u -2.5m 251u 2.5m)

* ---- gain -10 loop ---------------------------------------------------------
* 22.5 kOhm in, so that with the bridge's 2.5 kOhm Thevenin the gain is -10
rin1  bps  inn 22.5k
rin2  bns  inp 22.5k
rf1   outp inn 250k
rf2   outn inp 250k

* ---- device, trim code, loads ----------------------------------------------
* Code 127 puts the full-scale correction on the output at zero input,
* where it is read as the trim figure.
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
save v(bps) v(bp) v(bns) v(bn) v(outp) v(outn) v(vdd) v(xdut.xbias.nr) v(rb)
* Step cap 0.5 us, where tstep alone would cap it at 0.1 us: the figures are
* means of settled windows (gain error 0.01984 to 0.019833 % at tt, the rest
* unmoved).
tran 0.1u 350u 0 0.5u
* the sensor signal: the open-circuit difference the two series sources add
let vin = (v(bps)-v(bp))-(v(bns)-v(bn))
let vod = v(outp)-v(outn)
let vocm = (v(outp)+v(outn))/2 - v(vdd)/2
let ib = v(xdut.xbias.nr)/v(rb)*1e-6
linearize vin vod vocm ib
wrdata main_t.txt vin vod vocm ib
.endc
.end
