bias_start: start-up of the beta-multiplier bias from vdd = 0, 1 us and 1 ms ramps
* ============================================================================
* bias_start.sp - bias start-up after 1 us and 1 ms ramps
* ============================================================================
.include cells/bias.sp

* ---- supplies, two copies --------------------------------------------------
* the corner's supply as the house deck form has it (it feeds nothing here)
Vdd  vdd   0     {vdd}
* The ramps' DC value of {vdd} puts the operating point of each copy at the
* full supply, and its Iref there is the reference for the same copy and
* the same mismatch sample. The transient starts from vdd = 0.
Vr1  vdd1  0     dc {vdd} PWL(0 0 1u 0 2u {vdd})
Vr2  vdd2  0     dc {vdd} PWL(0 0 1u 0 1.001m {vdd})
* ammeters of each copy's supply pin
Vi1  vdd1  vddc1 0
Vi2  vdd2  vddc2 0
X1   vddc1 0     pb1 nb1 bias
X2   vddc2 0     pb2 nb2 bias

* ---- loads -----------------------------------------------------------------
* loads of copy 1
Cp1  pb1   vdd1  5p
Cn1  nb1   0     2p
En1  nd1   0     vdd1 0 0.5
XMN1 nd1   nb1   0 0 sg13_hv_nmos w=8u l=2u
XMP1 nd1   pb1   vdd1 vdd1 sg13_hv_pmos w=16u l=2u
* loads of copy 2
Cp2  pb2   vdd2  5p
Cn2  nb2   0     2p
En2  nd2   0     vdd2 0 0.5
XMN2 nd2   nb2   0 0 sg13_hv_nmos w=8u l=2u
XMP2 nd2   pb2   vdd2 vdd2 sg13_hv_pmos w=16u l=2u

* ---- replicas (bench side only) --------------------------------------------
* replicas of the diode unit (Iref of each copy)
Eu1  u1a   0     nb1 0 1
Vu1  u1a   u1    0
XRU1 u1    u1    0 0 sg13_hv_nmos w=8u l=2u
Eu2  u2a   0     nb2 0 1
Vu2  u2a   u2    0
XRU2 u2    u2    0 0 sg13_hv_nmos w=8u l=2u
* replicas of the start-up injector of the ramped copies (drain pbias,
* gate ns, source nbias)
Es1d s1a   0     pb1 0 1
Vs1  s1a   s1d   0
Es1g s1g   0     x1.ns 0 1
Es1s s1s   0     nb1 0 1
XRS1 s1d   s1g   s1s 0 sg13_hv_nmos w=1u l=1u
Es2d s2a   0     pb2 0 1
Vs2  s2a   s2d   0
Es2g s2g   0     x2.ns 0 1
Es2s s2s   0     nb2 0 1
XRS2 s2d   s2g   s2s 0 sg13_hv_nmos w=1u l=1u

* ---- options ---------------------------------------------------------------
.options method=gear reltol=1e-4
.control
save i(vu1) i(vu2) i(vs1) i(vs2) i(vi1) i(vi2) v(nb1) v(pb1) v(nb2) v(pb2) v(x1.ns) v(x2.ns) v(vdd1) v(vdd2)
op
let iop1 = i(vu1)
let iop2 = i(vu2)
tran 0.1u 1.201m 0 0.2u
let iop1 = op1.iop1
let iop2 = op1.iop2
let t = time
let n = length(t)
let tend1 = 2e-6
let tend2 = 1.001e-3
* relative error of Iref against the design value, and its last time above 10%
let e1 = abs(i(vu1) / iop1 - 1)
let e2 = abs(i(vu2) / iop2 - 1)
let b1 = e1 gt 0.1
let b2 = e2 gt 0.1
let tb1 = vecmax(b1 * t)
let tb2 = vecmax(b2 * t)
let s1 = tb1 - tend1
let s2 = tb2 - tend2
if s1 lt 0
  let s1 = 0
end
if s2 lt 0
  let s2 = 0
end
let settle_1us_us = s1 * 1e6
let settle_1ms_us = s2 * 1e6
* a copy still off at the end, or a dead design value, never settles
if b1[n-1] gt 0
  let settle_1us_us = 1e6
end
if b2[n-1] gt 0
  let settle_1ms_us = 1e6
end
if iop1 lt 5e-6
  let settle_1us_us = 1e6
end
if iop2 lt 5e-6
  let settle_1ms_us = 1e6
end
let iref_op_1us_ua = iop1 * 1e6
let iref_op_1ms_ua = iop2 * 1e6
let iref_end_1us_ua = i(vu1)[n-1] * 1e6
let iref_end_1ms_ua = i(vu2)[n-1] * 1e6
let istartup_end_1us_ua = abs(i(vs1)[n-1]) * 1e6
let istartup_end_1ms_ua = abs(i(vs2)[n-1]) * 1e6
let ipk_1us_ua = vecmax(i(vi1)) * 1e6
let ipk_1ms_ua = vecmax(i(vi2)) * 1e6
echo "settle_1us_us = $&settle_1us_us"
echo "settle_1ms_us = $&settle_1ms_us"
echo "iref_op_1us_ua = $&iref_op_1us_ua"
echo "iref_op_1ms_ua = $&iref_op_1ms_ua"
echo "iref_end_1us_ua = $&iref_end_1us_ua"
echo "iref_end_1ms_ua = $&iref_end_1ms_ua"
echo "istartup_end_1us_ua = $&istartup_end_1us_ua"
echo "istartup_end_1ms_ua = $&istartup_end_1ms_ua"
echo "ipk_1us_ua = $&ipk_1us_ua"
echo "ipk_1ms_ua = $&ipk_1ms_ua"
.endc
.end
