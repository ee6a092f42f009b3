ready_dead: the ready flag on a vdd ramp with the bias dead
* ============================================================================
* ready_dead.sp - ready on a 1 ms vdd ramp with pbias at vdd, nbias at vss
* ============================================================================
.include cells/ready.sp

* ---- supplies --------------------------------------------------------------
Vdd   vdd   0     PWL(0 0 1m {vdd} 1.3m {vdd})
Vdv   dvdd  0     {dvdd}
Vidd  vdd   vddc  0

* ---- the cell, bias lines where a dead bias leaves them --------------------
Xdut  vddc  0     dvdd vdd 0 ready dvdd_low ready
Cr    ready 0     20f
Cl    dvdd_low 0  20f

.options method=gear reltol=1e-4
.control
save v(vdd) v(ready) v(dvdd_low) i(vidd)
tran 0.1u 1.3m 0 0.5u
let ready_max_v = vecmax(v(ready))
meas tran idd avg i(vidd) from=1.2m to=1.3m
let idd_ua = idd * 1e6
let dvdd_low_end_v = v(dvdd_low)[length(time) - 1]
echo "ready_max_v = $&ready_max_v"
echo "dvdd_low_end_v = $&dvdd_low_end_v"
echo "idd_ua = $&idd_ua"
.endc
.end
