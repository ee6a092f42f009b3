trimamp swing: differential output swing of the gain -10 loop, DC sweep
* ============================================================================
* swing.sp - output swing of the gain -10 loop, code 64
* ============================================================================
* Hand-written bench. The loop of main: the bridge (own supply) drives
* 22.5 kOhm input resistors (25 kOhm with its 2.5 kOhm Thevenin), 250 kOhm
* feedback from each output to the opposite input, 5 pF on each output,
* trim code 64. A DC sweep of the bridge's differential signal vin from
* -400 mV to +400 mV in 0.5 mV steps, +vin/2 and -vin/2 in series with the
* two bridge outputs (the common mode stays at vdd/2). The post takes the
* incremental gain dvod/dvin, and prints the differential output range
* around zero input over which it stays within 1 % of its value at zero
* (swing_vpp, peak to peak), the single-ended outputs at its two ends, and
* the least bias current over the sweep.
.include cells/trimamp.sp
.include benches/lib/rig.sp
* bias current = v(nr)/Rb, Rb = 11 rppd segments at their typical 10.66 kOhm
* ---- sources ---------------------------------------------------------------
vdd  vdd  0 {vdd}
vbr  vbr  0 {vdd}
vdig vdig 0 {vdd}
xbr  vbr bp bn bridge
vsp  bps bp  dc 0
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
dc vsp -0.2 0.2 0.25m
* the sensor signal: the open-circuit difference the two series sources add
let vin = (v(bps)-v(bp))-(v(bns)-v(bn))
let vod = v(outp)-v(outn)
let vop = v(outp)
let von = v(outn)
let ib = v(xdut.xbias.nr)/10.66e3
wrdata swing_dc.txt vin vod vop von ib
.endc
.end
