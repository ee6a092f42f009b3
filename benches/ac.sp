trimamp ac: open-loop differential response of the whole macro, DC servo
* ============================================================================
* ac.sp - open-loop differential response of the macro
* ============================================================================
.include cells/trimamp_analog.sp
.include benches/lib/rig.sp

* ---- solver ----------------------------------------------------------------
* 1 TOhm from every node to ground: the comparator's idle tail node floats,
* and operating points of the macro failed without it.
.options rshunt=1e12
.param cl=5p

* ---- supplies --------------------------------------------------------------
vdd   vdd  0    {vdd}
vbr   vbr  0    {vdd}
vdvdd dvdd 0    {dvdd}

* ---- bridge, test signal (+-0.5 V AC on the two sides), servo --------------
xbr   vbr  bp   bn bridge
vsp   bps  bp   dc 0 ac 0.5
vsn   bns  bn   dc 0 ac 0.5 180
xsv   outp outn bps bns inp inn servo ks=1

* ---- device, trim code, loads ----------------------------------------------
xdut  vdd 0 dvdd inp inn outp outn t0 t1 t2 t3 t4 t5 t6 swin swsh swx1 swout stb cmpq rdy trimamp_analog
xidle dvdd swin swsh swx1 swout stb engine_idle
xcode dvdd t0   t1 t2 t3 t4 t5 t6 tcode code=64
cl1   outp 0    {cl}
cl2   outn 0    {cl}

* ---- Rb at the corner ------------------------------------------------------
xrb   rb   rbmeter

.control
set wr_singlescale
set wr_vecnames
op
* ---- operating point: differential output (DR1), bias current --------------
let vod_mv = abs(v(outp)-v(outn))*1e3
let ib_ua = v(xdut.xbias.nr)/v(rb)
let vocm_mv = abs((v(outp)+v(outn))/2-v(vdd)/2)*1e3
echo "vod_mv = $&vod_mv"
echo "ib_ua = $&ib_ua"
echo "vocm_mv = $&vocm_mv"
* ---- open-loop response ----------------------------------------------------
ac dec 20 0.1 1g
let h = v(outp)-v(outn)
wrdata ac_h.txt h
.endc
.end
