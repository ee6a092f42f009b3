vref_line: dV of the trim step reference at 3.0 and 3.6 V
* ============================================================================
* vref_line.sp - line regulation of the reference, 3.0 to 3.6 V
* ============================================================================
.include cells/vref.sp
.include benches/blocks/vref_load.sp

* ---- supply, the cell, its load --------------------------------------------
Vdd   vdd   0     {vdd}
Xdut  vdd   0     na nb vref
Xload vdd   0     na nb vref_load

* ---- bar meter -------------------------------------------------------------
Vbar  bar   0     1
XRBAR bar   0     0     rppd w=1u l=28.7u b=0

.control
* core current: the current in R2 (21.5 bars), both sides of the core
alterparam vdd = 3.0
reset
op
let dv30 = v(na)-v(nb)
let rbar = -1/i(vbar)
let ic30 = v(xdut.e)/(21.5*rbar)
alterparam vdd = 3.6
reset
op
let dv36 = v(na)-v(nb)
let rbar = -1/i(vbar)
let ic36 = v(xdut.e)/(21.5*rbar)
let dv_30_mv = op1.dv30*1e3
let dv_36_mv = dv36*1e3
let line_pct = abs(dv36/op1.dv30 - 1)*100
let icore_30_ua = op1.ic30*1e6
let icore_36_ua = ic36*1e6
echo "dv_30_mv = $&dv_30_mv"
echo "dv_36_mv = $&dv_36_mv"
echo "line_pct = $&line_pct"
echo "icore_30_ua = $&icore_30_ua"
echo "icore_36_ua = $&icore_36_ua"
.endc
.end
