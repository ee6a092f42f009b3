core: first stage alone, DC differential gain with a bench CM servo
* ============================================================================
* core.sp - first-stage DC gain bench, CM loop closed on vcmfb
* ============================================================================
* Hand-written bench of cells/core.sp alone (design review DR7). Prints:
*   gain_db    DC differential gain |v(x1p)-v(x1n)| / |v(inp)-v(inn)|, at 1 Hz
*   itail_ua   current of the core's vdd pin (the tail M0), guard
*   vx1d_mv    |v(x1p)-v(x1n)| at the operating point, guard
*   vx1cm_mv   x1 common mode against the servo's target (reported)
* Bench parts, ideal where a bench part is; none sits inside the core.
.include cells/core.sp
.include benches/lib/rig.sp

* ---- supplies --------------------------------------------------------------
vdd   vdd  0  {vdd}                          ; the core's vdd pin alone
vbb   vb   0  {vdd}                          ; bias stand-in, servo target
vst2  vs2  0  {vdd}                          ; drains of the stage-2 stand-ins
vbr   vbr  0  {vdd}                          ; the bridge

* ---- bias stand-in: ideal 10 uA into the bias block's diode units ----------
XMPB  pbias pbias vb vb sg13_hv_pmos w=16u l=2u   ; pbias diode
Ipb   pbias 0     10u
XMNB  nbias nbias 0  0  sg13_hv_nmos w=8u l=2u    ; nbias diode
Inb   vb    nbias 10u

* ---- inputs: bridge at vdd/2, 2.5 kOhm Thevenin, 1 V differential AC -------
xbr   vbr  bp  bn  bridge
vsp   inp  bp  dc 0 ac 0.5
vsn   inn  bn  dc 0 ac 0.5 180

* ---- x1 loads: the second stage's input devices (M5, M6) -------------------
XM5   vs2  x1p 0 0 sg13_hv_nmos w=160u l=2u ng=20  ; as stage2's M5 (ten units)
XM6   vs2  x1n 0 0 sg13_hv_nmos w=160u l=2u ng=20  ; as stage2's M6 (ten units)

* ---- detector inputs held at vdd/2 -----------------------------------------
vop   outp 0  {vdd/2}
von   outn 0  {vdd/2}

* ---- CM servo: x1 common mode to VGS5 at 200 uA, closed at DC only ---------
* Target: a diode NMOS of M5's size at M5's 200 uA. The error amplifier
* (gain 1000) drives vcmfb through 1 GOhm into 1 F: corner 1.6e-10 Hz, so
* the CM loop is open at the 1 Hz of the gain reading. x1 high -> vcmfb up ->
* more load current -> x1 down.
XMT   vt   vt  0 0 sg13_hv_nmos w=160u l=2u ng=20  ; target VGS5
It    vb   vt  200u
ecm   ce   0  value={1.0 + 1000*((v(x1p)+v(x1n))/2 - v(vt))}
rcm   ce   vcmfb 1g noisy=0
ccm   vcmfb 0  1

xdut  vdd 0 inp inn x1p x1n pbias nbias vcmfb outp outn vcms core

.control
op
let itail_ua = -i(vdd)*1e6
let vx1d_mv  = abs(v(x1p)-v(x1n))*1e3
let vx1cm_mv = abs((v(x1p)+v(x1n))/2 - v(vt))*1e3
echo "itail_ua = $&itail_ua"
echo "vx1d_mv = $&vx1d_mv"
echo "vx1cm_mv = $&vx1cm_mv"
ac lin 1 1 1
let gain_db = db(abs(v(x1p)-v(x1n))/abs(v(inp)-v(inn)))
echo "gain_db = $&gain_db"
.endc
.end
