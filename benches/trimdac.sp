trimdac: unit current against the reference, supply current, bias guard
* ============================================================================
* trimdac.sp - unit current of the trim DAC alone, codes 127 and 0
* ============================================================================
.include cells/trimdac.sp

* ---- supplies --------------------------------------------------------------
vdd   vdd   0  {vdd}                         ; the block's vdd pin alone
vbb   vb    0  {vdd}                         ; bias stand-in

* ---- bias stand-in: ideal 10 uA into the bias block's diode units ----------
XMPB  pbias pbias vb vb sg13_hv_pmos w=16u l=2u   ; pbias diode
Ipb   pbias 0     10u
XMNB  nbias nbias 0  0  sg13_hv_nmos w=8u l=2u    ; nbias diode
Inb   vb    nbias 10u

* ---- reference stand-in: dV = 59.3 mV about 1.5 V, 15 kOhm a side ---------
vna   nas   0  {1.5 + 29.65m}                ; reference stand-in
vnb   nbs   0  {1.5 - 29.65m}
rna   nas   na 15k                           ; the reference block's output resistance
rnb   nbs   nb 15k

* ---- x1 held at the core's operating level ---------------------------------
* 0.82 V: stage2's bench servoes x1's common level to 0.816 V at tt
* (vx1_v), the level that balances the second stage in the macro.
vx1p  x1p   0  0.82
vx1n  x1n   0  0.82

* ---- trim code: every bit from one source ----------------------------------
vcode code  0  0
xdut  vdd 0 code code code code code code code x1p x1n pbias nbias na nb trimdac

* ---- reference current: a bench copy of ND ---------------------------------
* Both copies take their gate from db and an ideal follower holds their
* drain at db, so they carry ND's current without loading the cell.
egd   gd    0  xdut.db 0 1
efd   fd    0  xdut.db 0 1
vid   fd    dr 0
XMC1  dr    gd 0 0 sg13_hv_nmos w=7.5u l=80u
XMC2  dr    gd 0 0 sg13_hv_nmos w=7.5u l=80u

.control
op
let idiff_0   = i(vx1p) - i(vx1n)
let vsupply   = v(vdd)
alter vcode dc = $&vsupply
op
let idiff_127 = i(vx1p) - i(vx1n)
let idd_ua    = -i(vdd)*1e6
let iref      = i(vid)
let iu_na     = abs(idiff_127 - op1.idiff_0)/254*1e9
let iref_ua   = iref*1e6
let unit_err_pct = abs((idiff_127 - op1.idiff_0)/254/(iref/128) - 1)*100
echo "unit_err_pct = $&unit_err_pct"
echo "iu_na = $&iu_na"
echo "iref_ua = $&iref_ua"
echo "idd_ua = $&idd_ua"
.endc
.end
