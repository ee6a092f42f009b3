cmp_decide: comparator decisions at +-1 mV, +-0.2 mV and railed inputs, 1 MHz strobe
* ============================================================================
* cmp_decide.sp - decisions and decision time, strobed through an lshift
* ============================================================================
.include cells/lshift.sp
.include cells/cmp.sp

* ---- supplies --------------------------------------------------------------
Vdd   vdd   0     {vdd}
Vdv   dvdd  0     {dvdd}
Vic   vdd   vddc  0

* ---- strobe: 1 MHz clock at dvdd through an lshift -------------------------
Vck   cks   0     PULSE(0 {dvdd} 0.5u 5n 5n 495n 1u)
Rck   cks   ck    1k
Xls   vdd   0     dvdd ck strobe strobeb 0 0 lshift

* ---- inputs: amplifier outputs, 5 pF each behind 2 kOhm --------------------
* one value a strobe period, changed 0.4 us before the rising edge:
* -5 mV (start), +1, -1, +0.2, -0.2 mV, railed +, railed -, +1 mV
.param vr = {vdd-0.4}
Vid   vid   0     PWL(0 -5m 1.1u -5m 1.11u 1m 2.1u 1m 2.11u -1m 3.1u -1m 3.11u 0.2m
+                     4.1u 0.2m 4.11u -0.2m 5.1u -0.2m 5.11u {vr} 6.1u {vr}
+                     6.11u {-vr} 7.1u {-vr} 7.11u 1m)
Bsp   sp    0     V = {vdd/2} + v(vid)/2
Bsn   sn    0     V = {vdd/2} - v(vid)/2
Rsp   sp    outp  2k
Rsn   sn    outn  2k
Clp   outp  0     5p
Cln   outn  0     5p

* ---- stand-in for cells/bias.sp: 10 uA into the pbias diode ----------------
Vddb  vddb  0     {vdd}
XBP   pbias pbias vddb vddb sg13_hv_pmos w=16u l=2u
Ipb   pbias 0     10u
Cpb   pbias vddb  5p
XBN   nbias nbias 0 0 sg13_hv_nmos w=8u l=2u
Inb   vddb  nbias 10u

* ---- comparator, logic load ------------------------------------------------
Xdut  vddc  0     dvdd outp outn strobe strobeb pbias nbias q cmp
Cq    q     0     10f

* ---- levels relative to each side's supply ---------------------------------
Bstr  str   0     V = v(strobe)/{vdd}
Bqr   qr    0     V = v(q)/{dvdd}

.options method=gear reltol=1e-4
.control
save v(str) v(qr) v(q) v(outp) v(outn) i(vic)
tran 0.2n 8.6u 0 2n
* strobe k rises at (k + 0.5) us, k = 1..7
meas tran d1 find v(qr) at=1.95u
meas tran d2 find v(qr) at=2.95u
meas tran d3 find v(qr) at=3.95u
meas tran d4 find v(qr) at=4.95u
meas tran d5 find v(qr) at=5.95u
meas tran d6 find v(qr) at=6.95u
meas tran d7 find v(qr) at=7.95u
meas tran t1 trig v(str) val=0.5 td=1.3u rise=1 targ v(qr) val=0.5 td=1.3u cross=1
meas tran t2 trig v(str) val=0.5 td=2.3u rise=1 targ v(qr) val=0.5 td=2.3u cross=1
meas tran t3 trig v(str) val=0.5 td=3.3u rise=1 targ v(qr) val=0.5 td=3.3u cross=1
meas tran t4 trig v(str) val=0.5 td=4.3u rise=1 targ v(qr) val=0.5 td=4.3u cross=1
meas tran t5 trig v(str) val=0.5 td=5.3u rise=1 targ v(qr) val=0.5 td=5.3u cross=1
meas tran t6 trig v(str) val=0.5 td=6.3u rise=1 targ v(qr) val=0.5 td=6.3u cross=1
meas tran t7 trig v(str) val=0.5 td=7.3u rise=1 targ v(qr) val=0.5 td=7.3u cross=1
let decide_p1mv = d1 gt 0.5
let decide_n1mv = d2 gt 0.5
let decide_p0m2v = d3 gt 0.5
let decide_n0m2v = d4 gt 0.5
let decide_rail_p = d5 gt 0.5
let decide_rail_n = d6 gt 0.5
let decide_p1mv_again = d7 gt 0.5
let wrong = (1 - decide_p1mv) + decide_n1mv + (1 - decide_p0m2v) + decide_n0m2v
let wrong = wrong + (1 - decide_rail_p) + decide_rail_n + (1 - decide_p1mv_again)
let t_decide_p1mv_ns = t1*1e9
let t_decide_n1mv_ns = t2*1e9
let t_decide_p0m2v_ns = t3*1e9
let t_decide_n0m2v_ns = t4*1e9
let t_decide_rail_p_ns = t5*1e9
let t_decide_rail_n_ns = t6*1e9
let t_decide_p1mv_again_ns = t7*1e9
let t_decide_ns = vecmax(t_decide_p1mv_ns)
if t_decide_n1mv_ns gt t_decide_ns
  let t_decide_ns = t_decide_n1mv_ns
end
if t_decide_p0m2v_ns gt t_decide_ns
  let t_decide_ns = t_decide_p0m2v_ns
end
if t_decide_n0m2v_ns gt t_decide_ns
  let t_decide_ns = t_decide_n0m2v_ns
end
if t_decide_rail_p_ns gt t_decide_ns
  let t_decide_ns = t_decide_rail_p_ns
end
if t_decide_rail_n_ns gt t_decide_ns
  let t_decide_ns = t_decide_rail_n_ns
end
if t_decide_p1mv_again_ns gt t_decide_ns
  let t_decide_ns = t_decide_p1mv_again_ns
end
echo "decide_p1mv = $&decide_p1mv"
echo "decide_n1mv = $&decide_n1mv"
echo "decide_p0m2v = $&decide_p0m2v"
echo "decide_n0m2v = $&decide_n0m2v"
echo "decide_rail_p = $&decide_rail_p"
echo "decide_rail_n = $&decide_rail_n"
echo "decide_p1mv_again = $&decide_p1mv_again"
echo "wrong_decisions = $&wrong"
echo "t_decide_p1mv_ns = $&t_decide_p1mv_ns"
echo "t_decide_n1mv_ns = $&t_decide_n1mv_ns"
echo "t_decide_p0m2v_ns = $&t_decide_p0m2v_ns"
echo "t_decide_n0m2v_ns = $&t_decide_n0m2v_ns"
echo "t_decide_rail_p_ns = $&t_decide_rail_p_ns"
echo "t_decide_rail_n_ns = $&t_decide_rail_n_ns"
echo "t_decide_p1mv_again_ns = $&t_decide_p1mv_again_ns"
echo "t_decide_ns = $&t_decide_ns"
.endc
.end
