ready_ramp: threshold, delay and fall of the ready flag on a slow vdd ramp
* ============================================================================
* ready_ramp.sp - ready flag on a 1 ms vdd ramp, a dip and a slow fall
* ============================================================================
.include cells/bias.sp
.include cells/ready.sp

* ---- supplies --------------------------------------------------------------
* ramp to {vdd} in 1 ms; a 1 us dip to 2.4 V at 1.2 ms and a 1 us return at
* 1.251 ms (the delay is read from that return's 2.9 V crossing); a slow
* fall to 2.4 V from 1.4 to 1.8 ms for the falling threshold
Vdd   vdd   0     PWL(0 0 1m {vdd} 1.2m {vdd} 1.201m 2.4 1.25m 2.4 1.251m {vdd}
+                     1.4m {vdd} 1.8m 2.4 1.85m 2.4)
Vdv   dvdd  0     {dvdd}
* ammeters of the cell's own supply pins
Vidd  vdd   vddc  0
Vidv  dvdd  dvddc 0

* ---- bias and the cell -----------------------------------------------------
Xb    vdd   0     pbias nbias bias
Cp    pbias vdd   5p
Cn    nbias 0     2p
Xdut  vddc  0     dvddc pbias nbias ready dvdd_low ready
Cr    ready 0     20f
Cl    dvdd_low 0  20f

* ---- bias current replica (bench side only) --------------------------------
Eu    ua    0     nbias 0 1
Vu    ua    u     0
XRU   u     u     0 0 sg13_hv_nmos w=8u l=2u

.options method=gear reltol=1e-4
.control
save v(vdd) v(ready) v(dvdd_low) v(xdut.vok) v(xdut.vt) i(vidd) i(vidv) i(vu)
tran 0.1u 1.85m 0 0.2u
meas tran t_bias when i(vu)=5u rise=1
* vok counts once the bias runs (with the bias dead it reads high)
let vokb = v(xdut.vok) * (i(vu) gt 5u)
meas tran t_vok when vokb=1.3 rise=1
meas tran vth_up_v find v(vdd) when vokb=1.3 rise=1
meas tran t_rdy when v(ready)=0.5 rise=1
meas tran vdd_ready_v find v(vdd) when v(ready)=0.5 rise=1
meas tran t_fall when v(ready)=0.5 fall=1 td=1.2m
meas tran t_29 when v(vdd)=2.9 rise=1 td=1.25m
meas tran t_rdy2 when v(ready)=0.5 rise=1 td=1.25m
meas tran vth_dn_v find v(vdd) when v(ready)=0.5 fall=1 td=1.4m
meas tran idd avg i(vidd) from=1.15m to=1.19m
meas tran idv avg i(vidv) from=1.15m to=1.19m
meas tran iref avg i(vu) from=1.15m to=1.19m
let tstart = t_vok
if t_bias gt tstart
  let tstart = t_bias
end
let delay_ramp_us = (t_rdy - tstart) * 1e6
let delay_us = (t_rdy2 - t_29) * 1e6
let fall_us = (t_fall - 1.2e-3) * 1e6
let t_bias_us = t_bias * 1e6
* the fast dip is left out: its 1 us edge passes 2.5 V before any flag can fall
let slow = (time lt 1.2e-3) + (time gt 1.4e-3)
let below = (v(vdd) lt 2.5) * slow
let ready_low_max_v = vecmax(v(ready) * below)
let idd_ua = idd * 1e6
let idvdd_ua = abs(idv) * 1e6
let iref_ua = iref * 1e6
echo "vth_up_v = $&vth_up_v"
echo "vdd_ready_v = $&vdd_ready_v"
echo "vth_dn_v = $&vth_dn_v"
echo "delay_us = $&delay_us"
echo "delay_ramp_us = $&delay_ramp_us"
echo "fall_us = $&fall_us"
echo "t_bias_us = $&t_bias_us"
echo "ready_low_max_v = $&ready_low_max_v"
echo "idd_ua = $&idd_ua"
echo "idvdd_ua = $&idvdd_ua"
echo "iref_ua = $&iref_ua"
.endc
.end
