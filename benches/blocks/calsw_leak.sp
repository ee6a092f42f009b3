calsw_leak: leakage on the amplifier's nodes in the normal state
* ============================================================================
* calsw_leak.sp - off leakage at inp/inn, x1 and the outputs, normal state
* ============================================================================
.include cells/calsw.sp

* ---- supply, bridge --------------------------------------------------------
Vdd   vdd   0     {vdd}
Ecm   cm    0     vdd 0 0.5
* the bridge: 2.5 kOhm Thevenin a side at vdd/2, an ammeter in each
Vbp   cm    bp    0
Vbn   cm    bn    0
Rbp   bp    inp_pin 2.5k
Rbn   bn    inn_pin 2.5k

* ---- core gates (no DC path), x1 and outputs held at their levels ----------
Cgp   inp   0     5p
Cgn   inn   0     5p
Vxp   0     x1p   -0.9
Vxn   0     x1n   -0.9
Eop   outp0 0     vdd 0 0.5
Eon   outn0 0     vdd 0 0.5
Vop2  outp0 outp  0
Von2  outn0 outn  0

* ---- normal state: sw_in closed, the others open ---------------------------
XS    vdd 0 inp_pin inn_pin inp inn x1p x1n outp outn
+ vdd 0  0 vdd  0 vdd  0 vdd calsw

* the kit's junctions leak in pA: gmin far below that
.options gmin=1e-16
.control
op
let leak_inp_pa = i(vbp) * 1e12
let leak_inn_pa = i(vbn) * 1e12
let offset_uv = abs(v(inp) - v(inn)) * 1e6
let offset_one_side_uv = max(abs(i(vbp)), abs(i(vbn))) * 2.5e3 * 1e6
let leak_x1p_pa = i(vxp) * 1e12
let leak_x1n_pa = i(vxn) * 1e12
let leak_outp_pa = i(vop2) * 1e12
let leak_outn_pa = i(von2) * 1e12
let ivdd_ua = -i(vdd) * 1e6
echo "leak_inp_pa = $&leak_inp_pa"
echo "leak_inn_pa = $&leak_inn_pa"
echo "offset_uv = $&offset_uv"
echo "offset_one_side_uv = $&offset_one_side_uv"
echo "leak_x1p_pa = $&leak_x1p_pa"
echo "leak_x1n_pa = $&leak_x1n_pa"
echo "leak_outp_pa = $&leak_outp_pa"
echo "leak_outn_pa = $&leak_outn_pa"
echo "ivdd_ua = $&ivdd_ua"
.endc
.end
