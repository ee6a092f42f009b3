vref_op: operating point of the trim step reference with the replica's load
* ============================================================================
* vref_op.sp - operating point of the reference, replica load
* ============================================================================
.include cells/vref.sp
.include benches/blocks/vref_load.sp

* ---- supply, the cell, its load --------------------------------------------
Vdd   vdd   0     {vdd}
* ammeter of the cell's own supply pin
Vidd  vdd   vddc  0
Xdut  vddc  0     na nb vref
Xload vdd   0     na nb vref_load

* ---- bar meter: one rppd bar at the corner ---------------------------------
Vbar  bar   0     1
XRBAR bar   0     0     rppd w=1u l=28.7u b=0

* ---- replica of the start-up injector (bench side only) --------------------
* drain c1, gate su, source vss copied through ideal VCVS: the injector's
* leakage into c1 once the cell runs
Es_d  sd0   0     xdut.c1 0 1
Vs_i  sd0   sd    0
Es_g  sg    0     xdut.su 0 1
XRS   sd    sg    0 0 sg13_hv_nmos w=0.3u l=4u

.control
* core current: the current in R2 (21.5 bars), both sides of the core
op
let rbar_kohm = -1/i(vbar)*1e-3
let dv_mv = (v(na)-v(nb))*1e3
let vcm_v = (v(na)+v(nb))/2
let vbl_v = v(xdut.vbl)
let idd_ua = i(vidd)*1e6
let icore_ua = v(xdut.e)/(21.5*rbar_kohm*1e3)*1e6
* chain current: the current in R_div (33.5 bars)
let ichain_ua = v(xdut.vbl)/(33.5*rbar_kohm*1e3)*1e6
let vsu_mv = v(xdut.su)*1e3
let vc1_v = v(xdut.c1)
echo "dv_mv = $&dv_mv"
echo "vcm_v = $&vcm_v"
echo "vbl_v = $&vbl_v"
echo "idd_ua = $&idd_ua"
echo "icore_ua = $&icore_ua"
echo "ichain_ua = $&ichain_ua"
echo "vsu_mv = $&vsu_mv"
echo "vc1_v = $&vc1_v"
let istartup_fa = abs(i(vs_i))*1e15
echo "rbar_kohm = $&rbar_kohm"
echo "istartup_fa = $&istartup_fa"
.endc
.end
