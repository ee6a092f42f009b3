calsw_ron: on-resistance of each switch at its node's level
* ============================================================================
* calsw_ron.sp - on-resistance of sw_in, sw_short, sw_x1 and sw_out
* ============================================================================
.include cells/calsw.sp

* ---- supply, levels --------------------------------------------------------
Vdd   vdd   0     {vdd}
Ecm   cm    0     vdd 0 0.5
Vx    x1    0     0.9
* 10 mV across the switch under test (20 mV across the ones between two
* nodes)
Eup   cmp   0     vdd 0 0.5
Vup   cmp2  cmp   10m
Vdn   cmn2  cm    -10m

* ---- sw_in closed: inp_pin at vdd/2 + 10 mV, inp at vdd/2 ------------------
Vap   apin  cmp2  0
Van   anin  cmp2  0
Vai   ai    cm    0
Vaj   aj    cm    0
XA    vdd 0 apin anin ai aj x1 x1 cm cm  vdd 0  0 vdd  0 vdd  0 vdd calsw

* ---- sw_short closed: inp at vdd/2 + 10 mV, inn at vdd/2 - 10 mV -----------
Vbp   bp    cmp2  0
Vbn   bn    cmn2  0
XB    vdd 0 cm cm bp bn x1 x1 cm cm  0 vdd  vdd 0  0 vdd  0 vdd calsw

* ---- sw_x1 closed: x1p, x1n at 0.9 V +- 10 mV ------------------------------
Vcp   cp    0     0.91
Vcn   cn    0     0.89
XC    vdd 0 cm cm cm cm cp cn cm cm  vdd 0  0 vdd  vdd 0  0 vdd calsw

* ---- sw_out closed: outp, outn at vdd/2 +- 10 mV ---------------------------
Vdp   dp    cmp2  0
Vdnn  dn    cmn2  0
XD    vdd 0 cm cm cm cm x1 x1 dp dn  vdd 0  0 vdd  0 vdd  vdd 0 calsw

.control
op
let ron_in_ohm = 10m / abs(i(vap))
let ron_inn_ohm = 10m / abs(i(van))
let ron_short_ohm = (v(bp) - v(xb.vref)) / abs(i(vbp))
let ron_shortn_ohm = (v(xb.vref) - v(bn)) / abs(i(vbn))
let ron_x1_ohm = 20m / abs(i(vcp))
let ron_out_ohm = 20m / abs(i(vdp))
let vref_err_mv = (v(xb.vref) - 0.5 * v(vdd)) * 1e3
echo "ron_in_ohm = $&ron_in_ohm"
echo "ron_inn_ohm = $&ron_inn_ohm"
echo "ron_short_ohm = $&ron_short_ohm"
echo "ron_shortn_ohm = $&ron_shortn_ohm"
echo "ron_x1_ohm = $&ron_x1_ohm"
echo "ron_out_ohm = $&ron_out_ohm"
echo "vref_err_mv = $&vref_err_mv"
.endc
.end
