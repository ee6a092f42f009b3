amp_noise: input noise of trimamp's amplifier (core, stage2, cmfb), with the bridge and without
* ============================================================================
* amp_noise.sp - input noise of core, stage2 and cmfb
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
* stand-in for cells/bias.sp: ideal 10 uA into the diode-connected units.
* Its noise reaches the output only as common mode.
Inb   vddb     nbias    10u
XBN   nbias    nbias    0 0 sg13_hv_nmos w=8u l=2u
XBP   pbias    pbias    vddb vddb sg13_hv_pmos w=16u l=2u
Ipb   pbias    0        10u
* stand-in for the trim DAC at code 127: all 2.85 uA into x1p
Idp   vddb     x1p      2.85u
Idn   vddb     x1n      0

* ---- bridge, servo, stimulus -----------------------------------------------
* bridge Thevenin equivalent: 2.5 kOhm from vdd/2 to each input
Vbcm  bcm      0        {vdd/2}
Rbp   bcm      bp       2.5k
Rbn   bcm      bn       2.5k
* servo: v(outp) - v(outn) low-passed by 1 GOhm / 1 F, fed back with gain
* -1000 in series with the inputs (closed at DC, open above ~10 mHz)
Eod   od       0        outp outn 1
Rlp   od       vlp      1G noisy=0
Csrv  vlp      0        1
Esp   sp       bp       vlp 0 -500
Esn   sn       bn       vlp 0 500
* differential input source, split +-1/2 by noiseless VCVS
Vsrc  src      0        dc 0 ac 1
Eap   inp      sp       src 0 0.5
Ean   inn      sn       src 0 -0.5

* ---- the three blocks, loads -----------------------------------------------
Xcore vdd_core 0        inp inn x1p x1n pbias nbias vcmfb outp outn vcms core
Xst2  vdd_st2  0        x1p x1n outp outn pbias stage2
Xcmfb vdd_cmfb 0        vcms vcmfb pbias nbias cmfb
CLp   outp     0        5p
CLn   outn     0        5p

.control
op
let vod_mv = abs(v(outp)-v(outn))*1000
let idd_ua = -i(vdd)*1e6
echo "vod_mv = $&vod_mv"
echo "idd_ua = $&idd_ua"
* dec 20 from 100 Hz: point 20 is 1 kHz, point 60 is 100 kHz
noise v(outp,outn) vsrc dec 20 100 1e6
setplot previous
let en = inoise_spectrum*1e9
let en_1k_nv = en[20]
let en_100k_nv = en[60]
echo "en_1k_nv = $&en_1k_nv"
echo "en_100k_nv = $&en_100k_nv"
* the amplifier alone: bridge resistors noiseless
alter rbp noisy=0
alter rbn noisy=0
noise v(outp,outn) vsrc dec 20 100 1e6
setplot previous
let en = inoise_spectrum*1e9
let en_1k_amp_nv = en[20]
let en_100k_amp_nv = en[60]
echo "en_1k_amp_nv = $&en_1k_amp_nv"
echo "en_100k_amp_nv = $&en_100k_amp_nv"
.endc
.end
