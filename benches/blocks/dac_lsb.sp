dac_lsb: trim step of the DAC against a copy of the core's input pair
* ============================================================================
* dac_lsb.sp - trim step 2*Iu/gm1 against a copy of the pair
* ============================================================================
.include cells/trimdac.sp

* ---- tolerances ------------------------------------------------------------
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

* ---- supplies and bias stand-in --------------------------------------------
Vdd   vdd   0     {vdd}
Vbb   vb    0     {vdd}
XMPB  pbias pbias vb    vb    sg13_hv_pmos w=16u l=2u
Ipb   pbias 0     10u
XMNB  nbias nbias 0     0     sg13_hv_nmos w=8u l=2u
Inb   vb    nbias 10u

* ---- reference stand-in: dV = 59.3 mV about 1.5 V, 15 kOhm a side ---------
vna   nas   0  {1.5 + 29.65m}                ; reference stand-in
vnb   nbs   0  {1.5 - 29.65m}
rna   nas   na 15k                           ; the reference block's output resistance
rnb   nbs   nb 15k

* ---- code: every bit from vcode through 1 kOhm -----------------------------
Vcode tc    0     {vdd}
Rt0   tc    t0    1k
Rt1   tc    t1    1k
Rt2   tc    t2    1k
Rt3   tc    t3    1k
Rt4   tc    t4    1k
Rt5   tc    t5    1k
Rt6   tc    t6    1k
Vx1p  x1p   0     0.82
Vx1n  x1n   0     0.82
Xdut  vdd 0 t0 t1 t2 t3 t4 t5 t6 x1p x1n pbias nbias na nb trimdac

* ---- copy of the core's tail and pair (its own supply) ---------------------
* as in the core: inputs at vdd/2, drains held at VGS5 (0.82 V)
Vdc   vc    0     {vdd}
XM0   tail  pbias vc    vc    sg13_hv_pmos w=224u l=2u ng=14
Vcm   icm   0     {vdd/2}
Vdi   inp   icm   0
XM1U1 d1    inp   tail  tail  sg13_hv_pmos w=80u l=2u ng=4
XM1U2 d1    inp   tail  tail  sg13_hv_pmos w=80u l=2u ng=4
XM1U3 d1    inp   tail  tail  sg13_hv_pmos w=80u l=2u ng=4
XM1U4 d1    inp   tail  tail  sg13_hv_pmos w=80u l=2u ng=4
XM2U1 d2    icm   tail  tail  sg13_hv_pmos w=80u l=2u ng=4
XM2U2 d2    icm   tail  tail  sg13_hv_pmos w=80u l=2u ng=4
XM2U3 d2    icm   tail  tail  sg13_hv_pmos w=80u l=2u ng=4
XM2U4 d2    icm   tail  tail  sg13_hv_pmos w=80u l=2u ng=4
Vd1   d1    0     0.82
Vd2   d2    0     0.82

* ---- replica currents: bench copies of NA and ND ---------------------------
* Each pair of copies takes its gate from da or db, and an ideal follower
* holds its drain there, so it carries I_a or dI without loading the cell.
* The extracted block renames its devices, which cannot then be probed.
ega   ga    0     xdut.da 0 1
efa   fa    0     xdut.da 0 1
Via   fa    ar    0
XMA1  ar    ga    0     0     sg13_hv_nmos w=9.6u l=80u
XMA2  ar    ga    0     0     sg13_hv_nmos w=9.6u l=80u
egd   gd    0     xdut.db 0 1
efd   fd    0     xdut.db 0 1
Vid   fd    dr    0
XMD1  dr    gd    0     0     sg13_hv_nmos w=7.5u l=80u
XMD2  dr    gd    0     0     sg13_hv_nmos w=7.5u l=80u

.control
* ---- code 127 --------------------------------------------------------------
op
let tfs = i(vx1p) - i(vx1n)
let tdd = -i(vdd)
let tdv = v(na) - v(nb)
let ti1 = abs(i(vd1))
let tia = abs(i(via))
let tib = abs(i(via)) + abs(i(vid))
setplot const
let dfs = op.tfs
let idd = op.tdd
let dv = op.tdv
let i1 = op.ti1
let ia = op.tia
let ib = op.tib
destroy all
* ---- code 0 ----------------------------------------------------------------
alter vcode dc = 0
op
let tz = i(vx1p) - i(vx1n)
setplot const
let dz = op.tz
destroy all
* ---- gm1: +-0.5 mV on M1's gate --------------------------------------------
alter vdi dc = 0.5m
op
let tp = i(vd1)
setplot const
let ip = op.tp
destroy all
alter vdi dc = -0.5m
op
let tm = i(vd1)
setplot const
let im = op.tm
destroy all
let iu_na = (dfs - dz) / 254 * 1e9
let gm1 = 2 * abs(ip - im) / 1m
let gm1_ms = gm1 * 1e3
let lsb_uv = 2 * iu_na * 1e-9 / gm1 * 1e6
let dv_mv = dv * 1e3
let i1_ua = i1 * 1e6
let idd_ua = idd * 1e6
let ir_ua = (ia + ib) * 1e6
let ia_ua = ia * 1e6
let ib_ua = ib * 1e6
let di_ua = (ib - ia) * 1e6
* compression x = dV (gm/Id)_r / 4, (gm/Id)_r = 0.971 gm1/I1
let x = dv * 0.971 * gm1 / i1 / 4
echo "iu_na = $&iu_na"
echo "gm1_ms = $&gm1_ms"
echo "lsb_uv = $&lsb_uv"
echo "dv_mv = $&dv_mv"
echo "i1_ua = $&i1_ua"
echo "idd_ua = $&idd_ua"
echo "ir_ua = $&ir_ua"
echo "ia_ua = $&ia_ua"
echo "ib_ua = $&ib_ua"
echo "di_ua = $&di_ua"
echo "x = $&x"
.endc
.end
