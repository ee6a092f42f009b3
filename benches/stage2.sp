stage2: second stage alone, DC differential gain with the detector load
* ============================================================================
* stage2.sp - second-stage DC gain bench, x1 common level servoed
* ============================================================================
* Bench parts are ideal where a bench part is, and none sits inside the block.
.include cells/stage2.sp

* ---- supplies --------------------------------------------------------------
vdd   vdd   0  {vdd}                         ; the block's vdd pin alone
vbb   vb    0  {vdd}                         ; bias stand-in

* ---- bias stand-in: ideal 10 uA into the bias block's pbias diode ----------
XMPB  pbias pbias vb vb sg13_hv_pmos w=16u l=2u   ; pbias diode
Ipb   pbias 0     10u

* ---- loads: 5 pF and the core's detector on each output --------------------
clp   outp  0     5p
cln   outn  0     5p
rdp   outp  vcms  570k noisy=0               ; Rcm, outp
rdn   outn  vcms  570k noisy=0               ; Rcm, outn
cdp   outp  vcms  0.5p                       ; Ccm, outp
cdn   outn  vcms  0.5p                       ; Ccm, outn

* ---- x1 drive: servoed common level, 1 V differential AC -------------------
vxp   x1p   xcm   dc 0 ac 0.5
vxn   x1n   xcm   dc 0 ac 0.5 180

* ---- CM servo: outputs' common mode to vdd/2, closed at DC only ------------
* The error amplifier (gain 100) drives x1's common level through 1 GOhm
* into 1 F, so the loop is open at the 1 Hz of the gain reading. Outputs
* high -> x1 up -> more M5/M6 current -> outputs down. It starts from 0.8 V,
* near VGS5, to spare the operating point a long search.
ecm   ce    0     value={0.8 + 100*((v(outp)+v(outn))/2 - v(vdd)/2)}
rsv   ce    xcm   1g noisy=0
csv   xcm   0     1

xdut  vdd 0 x1p x1n outp outn pbias stage2

.control
op
let idd_ua      = -i(vdd)*1e6
let vod_mv      = abs(v(outp)-v(outn))*1e3
let vocm_err_mv = abs((v(outp)+v(outn))/2 - v(vdd)/2)*1e3
let vx1_v       = v(xcm)
echo "idd_ua = $&idd_ua"
echo "vod_mv = $&vod_mv"
echo "vocm_err_mv = $&vocm_err_mv"
echo "vx1_v = $&vx1_v"
ac lin 1 1 1
let gain_db = db(abs(v(outp)-v(outn))/abs(v(x1p)-v(x1n)))
echo "gain_db = $&gain_db"
.endc
.end
