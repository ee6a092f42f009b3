amp_cm: CM loop return ratio of trimamp's amplifier, double injection at vcmfb
* ============================================================================
* amp_cm.sp - CM loop return ratio, double injection at vcmfb
* ============================================================================
.include cells/core.sp
.include cells/stage2.sp
.include cells/cmfb.sp

* ---- supplies: one ammeter a block, stand-ins apart ------------------------
Vdd   vdd      0        {vdd}
* zero-volt ammeters: one supply branch per block
Vpc   vdd      vdd_core 0
Vps   vdd      vdd_st2  0
Vpf   vdd      vdd_cmfb 0
* supply of the stand-ins, not counted in idd_ua
Vddb  vddb     0        {vdd}

* ---- stand-ins: bias and trim DAC ------------------------------------------
* stand-in for cells/bias.sp: ideal 10 uA into the diode-connected units
Inb   vddb     nbias    10u
XBN   nbias    nbias    0 0 sg13_hv_nmos w=8u l=2u
XBP   pbias    pbias    vddb vddb sg13_hv_pmos w=16u l=2u
Ipb   pbias    0        10u
* stand-in for the trim DAC at mid code: 1.425 uA into each x1
Idp   vddb     x1p      1.425u
Idn   vddb     x1n      1.425u

* ---- bridge, servo, stimulus -----------------------------------------------
* bridge Thevenin equivalent: 2.5 kOhm from vdd/2 to each input
Vbcm  bcm      0        {vdd/2}
Rbp   bcm      bp       2.5k
Rbn   bcm      bn       2.5k
* servo: v(outp) - v(outn) low-passed by 1 GOhm / 1 F, fed back with gain
* -1000 in series with the inputs (closed at DC, open above ~10 mHz)
Eod   od       0        outp outn 1
Rlp   od       vlp      1G
Csrv  vlp      0        1
Esp   sp       bp       vlp 0 -500
Esn   sn       bn       vlp 0 500
* no differential stimulus: inputs at the servo's output
Vap   inp      sp       0
Van   inn      sn       0

* ---- the three blocks, loop break at vcmfb, loads --------------------------
Xcore vdd_core 0        inp inn x1p x1n pbias nbias vcmfb_y outp outn vcms core
Xst2  vdd_st2  0        x1p x1n outp outn pbias stage2
Xcmfb vdd_cmfb 0        vcms vcmfb pbias nbias cmfb
* loop break at vcmfb: Vt from x (cmfb side) to y (core side), It into y
Vt    vcmfb_y  vcmfb    dc 0 ac 1
It    0        vcmfb_y  dc 0 ac 0
CLp   outp     0        5p
CLn   outn     0        5p

.control
op
let vod_mv = abs(v(outp)-v(outn))*1000
let vocm_mv = ((v(outp)+v(outn))/2 - v(bcm))*1000
let idd_ua = -i(vdd)*1e6
echo "vod_mv = $&vod_mv"
echo "vocm_mv = $&vocm_mv"
echo "idd_ua = $&idd_ua"
* run 1: voltage injection, Tv = -v(x)/v(y)
ac dec 50 1 1e9
let tv = -v(vcmfb)/v(vcmfb_y)
set acv = $curplot
* run 2: current injection into y, Ti = i(x side)/i(y side)
alter @vt[acmag] = 0
alter @it[acmag] = 1
ac dec 50 1 1e9
let ti = i(vt)/(1-i(vt))
let tvr = {$acv}.tv
* Middlebrook's return ratio, positive at low frequency
let t = (tvr*ti - 1)/(tvr + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac t10 find tdb at=10
meas ac cmugf when tdb=0
meas ac tphu find tph at=cmugf
let cm_gain_db = t10
let cm_ugf_mhz = cmugf/1e6
let cm_pm_deg = 180 + tphu
echo "cm_gain_db = $&cm_gain_db"
echo "cm_ugf_mhz = $&cm_ugf_mhz"
echo "cm_pm_deg = $&cm_pm_deg"
.endc
.end
