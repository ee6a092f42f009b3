dac_codes: trim DAC currents at all 128 codes, x1p and x1n held at 0.85 V
* ============================================================================
* dac_codes.sp - DAC currents, steps and linearity over the 128 codes
* ============================================================================
.include cells/trimdac.sp

* ---- tolerances ------------------------------------------------------------
* unit steps of 44 nA in 2.8 uA need a tight reltol
.options reltol=1e-5 abstol=1e-15

* ---- supplies and bias stand-in --------------------------------------------
* The stand-in has its own supply vb, so that Vdd carries the DAC alone.
Vdd  vdd   0     {vdd}
Vbb  vb    0     {vdd}
XMPB pbias pbias vb vb sg13_hv_pmos w=16u l=2u
Ipb  pbias 0     10u
XMNB nbias nbias 0 0 sg13_hv_nmos w=8u l=2u
Inb  vb    nbias 10u

* ---- reference stand-in: dV = 59.3 mV about 1.5 V, 15 kOhm a side ---------
vna   nas   0  {1.5 + 29.65m}                ; reference stand-in
vnb   nbs   0  {1.5 - 29.65m}
rna   nas   na 15k                           ; the reference block's output resistance
rnb   nbs   nb 15k

* ---- bits: 0 or vdd through 1 kOhm each (set in the control loop) ----------
Vt0  t0s   0     0
Rt0  t0s   t0    1k
Vt1  t1s   0     0
Rt1  t1s   t1    1k
Vt2  t2s   0     0
Rt2  t2s   t2    1k
Vt3  t3s   0     0
Rt3  t3s   t3    1k
Vt4  t4s   0     0
Rt4  t4s   t4    1k
Vt5  t5s   0     0
Rt5  t5s   t5    1k
Vt6  t6s   0     0
Rt6  t6s   t6    1k

* ---- the first-stage load nodes, held; their currents are read -------------
Vx1p x1p   0     0.85
Vx1n x1n   0     0.85

Xdut vdd   0     t0 t1 t2 t3 t4 t5 t6 x1p x1n pbias nbias na nb trimdac

.control
op
let vddv = v(vdd)
setplot const
let vddc = op1.vddv
let ip = vector(128)
let in = vector(128)
let id = vector(128)
destroy all
let c = 0
while c < 128
  let r = c
  let b6 = floor(r/64)
  let r = r - 64*b6
  let b5 = floor(r/32)
  let r = r - 32*b5
  let b4 = floor(r/16)
  let r = r - 16*b4
  let b3 = floor(r/8)
  let r = r - 8*b3
  let b2 = floor(r/4)
  let r = r - 4*b2
  let b1 = floor(r/2)
  let b0 = r - 2*b1
  alter vt0 dc = vddc*b0
  alter vt1 dc = vddc*b1
  alter vt2 dc = vddc*b2
  alter vt3 dc = vddc*b3
  alter vt4 dc = vddc*b4
  alter vt5 dc = vddc*b5
  alter vt6 dc = vddc*b6
  op
  let tp = i(vx1p)
  let tn = i(vx1n)
  let td = -i(vdd)
  setplot const
  let ip[c] = op.tp
  let in[c] = op.tn
  let id[c] = op.td
  destroy all
  let c = c + 1
end

* full-scale sensitivity to the x1 voltage (code 127 is still set)
alter vx1p dc = 0.7
op
let f07 = i(vx1p)
setplot const
let ifs07 = op.f07
destroy all
alter vx1p dc = 1.0
op
let f10 = i(vx1p)
setplot const
let ifs10 = op.f10
destroy all

let d = ip - in
let icm = ip + in
let st = vector(127)
let k = 0
while k < 127
  let st[k] = d[k+1] - d[k]
  let k = k + 1
end
let ms = (d[127] - d[0]) / 127
let iu_na = ms / 2 * 1e9
* against the design value 22.0 nA (64 uV x 0.686 mS / 2)
let iu_err_pct = (iu_na / 22.0 - 1) * 100
let dnl = abs(st - ms) / ms
let dnl_max_lsb = vecmax(dnl)
let dnl_carry_lsb = (st[63] - ms) / ms
let dnl_c31_lsb = (st[31] - ms) / ms
let dnl_c95_lsb = (st[95] - ms) / ms
let minstep_lsb = vecmin(st) / ms
let monotonic = minstep_lsb gt 0
let cc = vector(128)
let ideal = (2*cc - 127) * ms / 2
let inl_max_lsb = vecmax(abs(d - ideal)) / ms
let icm_na = mean(icm) * 1e9
let icm_var_pct = (vecmax(icm) - vecmin(icm)) / mean(icm) * 100
let idd_ua = vecmax(id) * 1e6
let iref_branch_ua = vecmax(id - icm) * 1e6
let fs_0v7_pct = (ifs07 / ip[127] - 1) * 100
let fs_1v0_pct = (ifs10 / ip[127] - 1) * 100
let fs_move_pct = abs(ifs10 - ifs07) / ip[127] * 100
let ifs_ua = ip[127] * 1e6
echo "iu_na = $&iu_na"
echo "iu_err_pct = $&iu_err_pct"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "dnl_carry_lsb = $&dnl_carry_lsb"
echo "dnl_c31_lsb = $&dnl_c31_lsb"
echo "dnl_c95_lsb = $&dnl_c95_lsb"
echo "inl_max_lsb = $&inl_max_lsb"
echo "minstep_lsb = $&minstep_lsb"
echo "monotonic = $&monotonic"
echo "icm_na = $&icm_na"
echo "icm_var_pct = $&icm_var_pct"
echo "idd_ua = $&idd_ua"
echo "iref_branch_ua = $&iref_branch_ua"
echo "ifs_ua = $&ifs_ua"
echo "fs_0v7_pct = $&fs_0v7_pct"
echo "fs_1v0_pct = $&fs_1v0_pct"
echo "fs_move_pct = $&fs_move_pct"
.endc
.end
