calsw_cap: capacitance the switches add to the amplifier's nets, normal state
* ============================================================================
* calsw_cap.sp - added capacitance on inp/inn, x1p/x1n and outp/outn
* ============================================================================
.include cells/calsw.sp

* ---- supply, levels --------------------------------------------------------
Vdd   vdd   0     {vdd}
Ecm   cm    0     vdd 0 0.5
Vx    x1    0     0.9

* ---- one copy a net: an ac source on that net, the rest held ---------------
* normal state in every copy: sw_in closed, the others open
Eip   ip0   0     vdd 0 0.5
Vip   ip0   ip    dc 0 ac 1
XIP   vdd 0 cm cm ip cm x1 x1 cm cm  vdd 0  0 vdd  0 vdd  0 vdd calsw
Ein   in0   0     vdd 0 0.5
Vin   in0   in    dc 0 ac 1
XIN   vdd 0 cm cm cm in x1 x1 cm cm  vdd 0  0 vdd  0 vdd  0 vdd calsw
Vxp   xp    0     dc 0.9 ac 1
XXP   vdd 0 cm cm cm cm xp x1 cm cm  vdd 0  0 vdd  0 vdd  0 vdd calsw
Vxn   xn    0     dc 0.9 ac 1
XXN   vdd 0 cm cm cm cm x1 xn cm cm  vdd 0  0 vdd  0 vdd  0 vdd calsw
Eop   op0   0     vdd 0 0.5
Vop   op0   op    dc 0 ac 1
XOP   vdd 0 cm cm cm cm x1 x1 op cm  vdd 0  0 vdd  0 vdd  0 vdd calsw
Eon   on0   0     vdd 0 0.5
Von   on0   on    dc 0 ac 1
XON   vdd 0 cm cm cm cm x1 x1 cm on  vdd 0  0 vdd  0 vdd  0 vdd calsw

.control
ac lin 1 1meg 1meg
let w = 2 * pi * 1e6
let c_inp_ff = abs(imag(i(vip))) / w * 1e15
let c_inn_ff = abs(imag(i(vin))) / w * 1e15
let c_x1p_ff = abs(imag(i(vxp))) / w * 1e15
let c_x1n_ff = abs(imag(i(vxn))) / w * 1e15
let c_outp_ff = abs(imag(i(vop))) / w * 1e15
let c_outn_ff = abs(imag(i(von))) / w * 1e15
let c_x1_diff_ff = abs(c_x1p_ff - c_x1n_ff)
echo "c_inp_ff = $&c_inp_ff"
echo "c_inn_ff = $&c_inn_ff"
echo "c_x1p_ff = $&c_x1p_ff"
echo "c_x1n_ff = $&c_x1n_ff"
echo "c_x1_diff_ff = $&c_x1_diff_ff"
echo "c_outp_ff = $&c_outp_ff"
echo "c_outn_ff = $&c_outn_ff"
.endc
.end
