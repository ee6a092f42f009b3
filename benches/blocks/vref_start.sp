vref_start: start-up of the trim step reference from vdd = 0, 1 us and 1 ms ramps
* ============================================================================
* vref_start.sp - reference start-up after 1 us and 1 ms ramps
* ============================================================================
.include cells/vref.sp
.include benches/blocks/vref_load.sp

* ---- supplies, two copies --------------------------------------------------
* the corner's supply as the house deck form has it (it feeds nothing here)
Vdd   vdd   0     {vdd}
* The ramps' DC value of {vdd} puts each copy's operating point at the full
* supply: its dV there is the settled value the copy is judged against.
Vr1   vdd1  0     dc {vdd} PWL(0 0 1u 0 2u {vdd})
Vr2   vdd2  0     dc {vdd} PWL(0 0 1u 0 1.001m {vdd})
X1    vdd1  0     na1 nb1 vref
X2    vdd2  0     na2 nb2 vref
XL1   vdd1  0     na1 nb1 vref_load
XL2   vdd2  0     na2 nb2 vref_load

* ---- bar meter -------------------------------------------------------------
Vbar  bar   0     1
XRBAR bar   0     0     rppd w=1u l=28.7u b=0

* ---- options ---------------------------------------------------------------
.options method=gear reltol=1e-4
.control
* core current: the current in R2 (21.5 bars), both sides of the core
save v(na1) v(nb1) v(na2) v(nb2) v(x1.e) v(x2.e) v(x1.su) v(x2.su) i(vbar)
op
let dv1 = v(na1)-v(nb1)
let dv2 = v(na2)-v(nb2)
let rbar = -1/i(vbar)
let ic1 = v(x1.e)/(21.5*rbar)
let ic2 = v(x2.e)/(21.5*rbar)
tran 0.1u 1.101m 0 0.5u
let dvop1 = op1.dv1
let dvop2 = op1.dv2
let rbar = op1.rbar
let t = time
let n = length(t)
let tend1 = 2e-6
let tend2 = 1.001e-3
* relative error of dV against its settled value, its last time above 0.3 %
let e1 = abs((v(na1)-v(nb1))/dvop1 - 1)
let e2 = abs((v(na2)-v(nb2))/dvop2 - 1)
let b1 = e1 gt 0.003
let b2 = e2 gt 0.003
let s1 = vecmax(b1*t) - tend1
let s2 = vecmax(b2*t) - tend2
if s1 lt 0
  let s1 = 0
end
if s2 lt 0
  let s2 = 0
end
let settle_1us_us = s1*1e6
let settle_1ms_us = s2*1e6
* a copy still off at the end, or dead at its operating point, never settles
if b1[n-1] gt 0
  let settle_1us_us = 1e6
end
if b2[n-1] gt 0
  let settle_1ms_us = 1e6
end
if op1.ic1 lt 0.5e-6
  let settle_1us_us = 1e6
end
if op1.ic2 lt 0.5e-6
  let settle_1ms_us = 1e6
end
let icore_op_ua = op1.ic1*1e6
let icore_end_1us_ua = v(x1.e)[n-1]/(21.5*rbar)*1e6
let icore_end_1ms_ua = v(x2.e)[n-1]/(21.5*rbar)*1e6
let dv_op_mv = dvop1*1e3
let dv_end_1us_mv = (v(na1)[n-1]-v(nb1)[n-1])*1e3
let dv_end_1ms_mv = (v(na2)[n-1]-v(nb2)[n-1])*1e3
let vsu_end_mv = v(x1.su)[n-1]*1e3
echo "settle_1us_us = $&settle_1us_us"
echo "settle_1ms_us = $&settle_1ms_us"
echo "icore_op_ua = $&icore_op_ua"
echo "icore_end_1us_ua = $&icore_end_1us_ua"
echo "icore_end_1ms_ua = $&icore_end_1ms_ua"
echo "dv_op_mv = $&dv_op_mv"
echo "dv_end_1us_mv = $&dv_end_1us_mv"
echo "dv_end_1ms_mv = $&dv_end_1ms_mv"
echo "vsu_end_mv = $&vsu_end_mv"
.endc
.end
