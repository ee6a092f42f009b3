ready_dvdd: the dvdd_low flag in both supply orders, with and without the bias
* ============================================================================
* ready_dvdd.sp - dvdd_low on a dvdd ramp up and down, and with vdd first
* ============================================================================
.include cells/bias.sp
.include cells/ready.sp

* ---- copy 1: vdd and the bias up, dvdd ramped up and down ------------------
Vdd1  vdd1  0     {vdd}
Vdv1  dv1   0     PWL(0 0 50u 0 450u {dvdd} 550u {dvdd} 950u 0 1.1m 0)
Vid1  vdd1  vddc1 0
Xb1   vdd1  0     pb1 nb1 bias
Cp1   pb1   vdd1  5p
Cn1   nb1   0     2p
X1    vddc1 0     dv1 pb1 nb1 rdy1 lo1 ready

* ---- copy 2: the same with the bias dead -----------------------------------
Vdd2  vdd2  0     {vdd}
Vdv2  dv2   0     PWL(0 0 50u 0 450u {dvdd} 550u {dvdd} 950u 0 1.1m 0)
X2    vdd2  0     dv2 vdd2 0 rdy2 lo2 ready

* ---- copy 3: vdd ramped first, dvdd absent ---------------------------------
Vdd3  vdd3  0     PWL(0 0 1m {vdd} 1.1m {vdd})
Xb3   vdd3  0     pb3 nb3 bias
Cp3   pb3   vdd3  5p
Cn3   nb3   0     2p
X3    vdd3  0     0 pb3 nb3 rdy3 lo3 ready

Cl1   lo1   0     20f
Cl2   lo2   0     20f
Cl3   lo3   0     20f

.options method=gear reltol=1e-4
.control
save v(vdd1) v(dv1) v(dv2) v(lo1) v(lo2) v(lo3) v(vdd3) i(vid1) i(vdv1)
tran 0.1u 1.1m 0 0.5u
* dvdd_low against half of vdd
let e1 = v(lo1) - 0.5 * v(vdd1)
let e2 = v(lo2) - 0.5 * v(vdd1)
meas tran dvdd_on_v find v(dv1) when e1=0 fall=1
meas tran dvdd_off_v find v(dv1) when e1=0 rise=1 td=500u
meas tran dvdd_on_dead_v find v(dv2) when e2=0 fall=1
meas tran dvdd_off_dead_v find v(dv2) when e2=0 rise=1 td=500u
meas tran idd_dv avg i(vid1) from=460u to=540u
meas tran idd_nodv avg i(vid1) from=1.0m to=1.1m
meas tran idvdd avg i(vdv1) from=460u to=540u
* vdd first: dvdd_low against vdd once vdd is above 1.5 V
let up = v(vdd3) gt 1.5
let gap = (v(vdd3) - v(lo3)) * up
let dvdd_low_gap_v = vecmax(gap)
let idd_dvdd_ua = idd_dv * 1e6
let idd_nodvdd_ua = idd_nodv * 1e6
let idvdd_ua = abs(idvdd) * 1e6
echo "dvdd_on_v = $&dvdd_on_v"
echo "dvdd_off_v = $&dvdd_off_v"
echo "dvdd_on_dead_v = $&dvdd_on_dead_v"
echo "dvdd_off_dead_v = $&dvdd_off_dead_v"
echo "dvdd_low_gap_v = $&dvdd_low_gap_v"
echo "idd_dvdd_ua = $&idd_dvdd_ua"
echo "idd_nodvdd_ua = $&idd_nodvdd_ua"
echo "idvdd_ua = $&idvdd_ua"
.endc
.end
