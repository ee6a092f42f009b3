cmfb: vref error from vdd/2 and the loop amplifier's operating point
* ============================================================================
* cmfb.sp - vref error and operating point of the CMFB amplifier
* ============================================================================
.include cells/cmfb.sp

* ---- supplies --------------------------------------------------------------
vdd   vdd   0  {vdd}                         ; the block's vdd pin alone
vbb   vb    0  {vdd}                         ; bias stand-in

* ---- bias stand-in: ideal 10 uA into the bias block's diode units ----------
XMPB  pbias pbias vb vb sg13_hv_pmos w=16u l=2u   ; pbias diode
Ipb   pbias 0     10u
XMNB  nbias nbias 0  0  sg13_hv_nmos w=8u l=2u    ; nbias diode
Inb   vb    nbias 10u

* ---- detector midpoint: vdd/2, then 20 mV above ----------------------------
vcm   vcms  0  {vdd/2}

* ---- diode current: a bench copy of XMD1 and its rppd string ---------------
* The copy's gate is vcmfb and an ideal follower holds its drain at vcmfb,
* so it carries XMD1's current without loading vcmfb at DC.
ecp   fd    0  vcmfb 0 1
vid   fd    dr 0
XMC   dr    vcmfb sc 0 sg13_hv_nmos w=12u l=2u
XRCA  sc    rca   0    rppd w=2u l=35u b=0
XRCB  rca   rcb   0    rppd w=2u l=35u b=0
XRCC  rcb   rcc   0    rppd w=2u l=35u b=0
XRCD  rcc   0     0    rppd w=2u l=35u b=0

xdut  vdd 0 vcms vcmfb pbias nbias cmfb

.control
op
let vref_err_mv = abs(v(xdut.vref) - v(vdd)/2)*1e3
let vcmfb_v     = v(vcmfb)
let id1_ua      = i(vid)*1e6
let idd_ua      = -i(vdd)*1e6
echo "vref_err_mv = $&vref_err_mv"
echo "vcmfb_v = $&vcmfb_v"
echo "id1_ua = $&id1_ua"
echo "idd_ua = $&idd_ua"

* ---- loop sign and gain: vcms 20 mV high must pull vcmfb down ---------------
* The first point's vcmfb is kept in a variable (six digits, 10 uV here),
* because the second op opens a new plot without the first one's vectors.
set vcmfb_mid = $&vcmfb_v
let vcms_up = v(vdd)/2 + 0.02
alter vcm dc = $&vcms_up
op
let vcmfb_drop_mv = ($vcmfb_mid - v(vcmfb))*1e3
echo "vcmfb_drop_mv = $&vcmfb_drop_mv"
.endc
.end
