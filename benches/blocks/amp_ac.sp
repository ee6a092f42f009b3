amp_ac: open-loop differential AC of trimamp's amplifier (core, stage2, cmfb)
* ============================================================================
* amp_ac.sp - open-loop AC of core, stage2 and cmfb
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
* output test currents, 0 except for the gm6 step
Itp   vddb     outp     0
Itn   vddb     outn     0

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
* differential AC stimulus, 1 V in all
Vap   inp      sp       dc 0 ac 0.5
Van   inn      sn       dc 0 ac 0.5 180

* ---- the three blocks, loads -----------------------------------------------
Xcore vdd_core 0        inp inn x1p x1n pbias nbias vcmfb outp outn vcms core
Xst2  vdd_st2  0        x1p x1n outp outn pbias stage2
Xcmfb vdd_cmfb 0        vcms vcmfb pbias nbias cmfb
CLp   outp     0        5p
CLn   outn     0        5p

* ---- Rz replica ------------------------------------------------------------
* two rppd unit segments, 1 V across
Vrz   rzt      0        1
XRZ1  rzt      rzm      0 rppd w=1u l=3.5u b=0
XRZ2  rzm      0        0 rppd w=1u l=3.5u b=0

.control
op
let vod_mv = abs(v(outp)-v(outn))*1000
let vocm_mv = ((v(outp)+v(outn))/2 - v(bcm))*1000
let idd_ua = -i(vdd)*1e6
let idd_core_ua = i(vpc)*1e6
let idd_stage2_ua = i(vps)*1e6
let idd_cmfb_ua = i(vpf)*1e6
let vx1_v = (v(x1p)+v(x1n))/2
let vcmfb_v = v(vcmfb)
let vsd0_v = v(vdd) - v(xcore.tail)
let rz_kohm = -1/i(vrz)/1000
let vid0 = v(inp)-v(inn)
let vx0 = v(x1p)-v(x1n)
* keep the first op point values as variables for the later plots
set vid0 = "$&vid0"
set vx0 = "$&vx0"
set rzk = "$&rz_kohm"
* a dead (zero-current) solution is printed as it is: idd_ua shows it
echo "vod_mv = $&vod_mv"
echo "vocm_mv = $&vocm_mv"
echo "idd_ua = $&idd_ua"
echo "idd_core_ua = $&idd_core_ua"
echo "idd_stage2_ua = $&idd_stage2_ua"
echo "idd_cmfb_ua = $&idd_cmfb_ua"
echo "vx1_v = $&vx1_v"
echo "vcmfb_v = $&vcmfb_v"
echo "vsd0_v = $&vsd0_v"
echo "rz_kohm = $&rz_kohm"
* gm1 and gm6 are read from steps of the operating point, because signoff
* renumbers the cells' devices and no @device[...] can be read.
* gm1: +-1 uA into x1p / x1n, the servo answers with dVid = 2 dI / gm1
alter idp dc = 2.425u
alter idn dc = 0.425u
op
let vid1 = v(inp)-v(inn)
let gm1_ms = 2e-6/abs(vid1-($vid0))*1000
echo "gm1_ms = $&gm1_ms"
alter idp dc = 1.425u
alter idn dc = 1.425u
* gm6: +-10 uA into outp / outn; with vod held, dI = gm6 dV(x1)
alter itp dc = 10u
alter itn dc = -10u
op
let vx1 = v(x1p)-v(x1n)
let gm6_ms = 20e-6/abs(vx1-($vx0))*1000
let rz_gm6 = ($rzk)*gm6_ms
echo "gm6_ms = $&gm6_ms"
echo "rz_gm6 = $&rz_gm6"
alter itp dc = 0
alter itn dc = 0
ac dec 50 0.1 1e9
let h = v(outp)-v(outn)
let hdb = db(h)
let ph = 180/pi*cph(h)
meas ac gdb find hdb at=1
meas ac ugf when hdb=0
meas ac phu find ph at=ugf
let gain_db = gdb
let ugf_mhz = ugf/1e6
let pm_deg = 180 + phu
echo "gain_db = $&gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
