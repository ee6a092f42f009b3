cmp_kick: comparator kickback on 5 pF through 2 kOhm, input capacitance in both phases
* ============================================================================
* cmp_kick.sp - kickback charge and step, input capacitance
* ============================================================================
.include cells/lshift.sp
.include cells/cmp.sp

* ---- supplies --------------------------------------------------------------
Vdd   vdd   0     {vdd}
Vdv   dvdd  0     {dvdd}

* ---- stand-in for cells/bias.sp: 10 uA into the pbias diode ----------------
Vddb  vddb  0     {vdd}
XBP   pbias pbias vddb vddb sg13_hv_pmos w=16u l=2u
Ipb   pbias 0     10u
Cpb   pbias vddb  5p
XBN   nbias nbias 0 0 sg13_hv_nmos w=8u l=2u
Inb   vddb  nbias 10u

* ---- strobe: 1 MHz clock at dvdd through an lshift -------------------------
Vck   cks   0     PULSE(0 {dvdd} 0.5u 5n 5n 495n 1u)
Rck   cks   ck    1k
Xls   vdd   0     dvdd ck strobe strobeb 0 0 lshift

* ---- kickback copy: +0.5 mV at vdd/2, 5 pF behind 2 kOhm -------------------
Vsp   sp    0     {vdd/2 + 0.25m}
Vsn   sn    0     {vdd/2 - 0.25m}
Vmp   sp    spm   0
Vmn   sn    snm   0
Rsp   spm   outp  2k
Rsn   snm   outn  2k
Clp   outp  0     5p
Cln   outn  0     5p
Xdut  vdd   0     dvdd outp outn strobe strobeb pbias nbias q cmp
Cq    q     0     10f

* ---- capacitance copies: ideal inputs, one AC side each, static strobe -----
Vsts  sts   0     0
Vstb  stbs  0     {vdd}
Vap   ap    0     dc {vdd/2 + 5m} ac 1
Van   an    0     {vdd/2 - 5m}
Xcp   vdd   0     dvdd ap an sts stbs pbias nbias qp cmp
Vbp   bp    0     {vdd/2 + 5m}
Vbn   bn    0     dc {vdd/2 - 5m} ac 1
Xcn   vdd   0     dvdd bp bn sts stbs pbias nbias qn cmp

.options method=gear reltol=1e-4
.control
* reset phase: strobe low
ac lin 1 1e6 1e6
let cin_reset_p_ff = abs(imag(i(vap)))/(2*pi*1e6)*1e15
let cin_reset_n_ff = abs(imag(i(vbn)))/(2*pi*1e6)*1e15
set cin_reset_p = "$&cin_reset_p_ff"
set cin_reset_n = "$&cin_reset_n_ff"
* decided phase: strobe high, the latch resolved at 10 mV
alter vsts dc = {vdd}
alter vstb dc = 0
ac lin 1 1e6 1e6
let cin_eval_p_ff = abs(imag(i(vap)))/(2*pi*1e6)*1e15
let cin_eval_n_ff = abs(imag(i(vbn)))/(2*pi*1e6)*1e15
set cin_eval_p = "$&cin_eval_p_ff"
set cin_eval_n = "$&cin_eval_n_ff"
alter vsts dc = 0
alter vstb dc = {vdd}
save v(outp) v(outn) i(vmp) i(vmn)
tran 0.2n 2.6u 0 2n
* charge taken from each input source over the strobe-high and strobe-low
* halves of period 2: on an undriven 5 pF node it is the step that stays
meas tran qpe integ i(vmp) from=1.49u to=1.99u
meas tran qne integ i(vmn) from=1.49u to=1.99u
meas tran qpr integ i(vmp) from=1.99u to=2.49u
meas tran qnr integ i(vmn) from=1.99u to=2.49u
meas tran vp0 find v(outp) at=1.49u
meas tran vn0 find v(outn) at=1.49u
meas tran vpmax max v(outp) from=1.49u to=2.49u
meas tran vpmin min v(outp) from=1.49u to=2.49u
meas tran vnmax max v(outn) from=1.49u to=2.49u
meas tran vnmin min v(outn) from=1.49u to=2.49u
let vd = v(outp) - v(outn)
meas tran vdmax max vd from=1.49u to=2.49u
meas tran vdmin min vd from=1.49u to=2.49u
let vd0 = vp0 - vn0
let kick_charge_eval_p_fc = qpe*1e15
let kick_charge_eval_n_fc = qne*1e15
let kick_charge_reset_p_fc = qpr*1e15
let kick_charge_reset_n_fc = qnr*1e15
let kick_step_cm_mv = abs(qpe + qne)/2/5e-12*1e3
let kick_step_diff_mv = abs(qpe - qne)/5e-12*1e3
let dpu = vpmax - vp0
let dpd = vp0 - vpmin
let kick_peak_p_mv = dpu*1e3
if dpd gt dpu
  let kick_peak_p_mv = dpd*1e3
end
let dnu = vnmax - vn0
let dnd = vn0 - vnmin
let kick_peak_n_mv = dnu*1e3
if dnd gt dnu
  let kick_peak_n_mv = dnd*1e3
end
let ddu = vdmax - vd0
let ddd = vd0 - vdmin
let kick_peak_diff_mv = ddu*1e3
if ddd gt ddu
  let kick_peak_diff_mv = ddd*1e3
end
echo "cin_reset_p_ff = $cin_reset_p"
echo "cin_reset_n_ff = $cin_reset_n"
echo "cin_eval_p_ff = $cin_eval_p"
echo "cin_eval_n_ff = $cin_eval_n"
echo "kick_charge_eval_p_fc = $&kick_charge_eval_p_fc"
echo "kick_charge_eval_n_fc = $&kick_charge_eval_n_fc"
echo "kick_charge_reset_p_fc = $&kick_charge_reset_p_fc"
echo "kick_charge_reset_n_fc = $&kick_charge_reset_n_fc"
echo "kick_step_cm_mv = $&kick_step_cm_mv"
echo "kick_step_diff_mv = $&kick_step_diff_mv"
echo "kick_peak_p_mv = $&kick_peak_p_mv"
echo "kick_peak_n_mv = $&kick_peak_n_mv"
echo "kick_peak_diff_mv = $&kick_peak_diff_mv"
.endc
.end
