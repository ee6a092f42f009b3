trimamp cmloop: common-mode loop return ratio by double injection at vcmfb
* ============================================================================
* cmloop.sp - CM loop return ratio, double injection at vcmfb
* ============================================================================
.include benches/lib/rig.sp

* ---- solver ----------------------------------------------------------------
* 1 TOhm from every node to ground: the comparator's idle tail node floats,
* and operating points of the macro failed without it.
.options rshunt=1e12
.param vi=1 ii=0 cl=5p

* ---- supplies, bridge, servo, trim code ------------------------------------
vdd     vdd  0    {vdd}
vbr     vbr  0    {vdd}
vdvdd   dvdd 0    {dvdd}
xbr     vbr  bp   bn bridge
xsv     outp outn bp bn inp inn servo ks=1
xcode   dvdd c0   c1 c2 c3 c4 c5 c6 tcode code=64
xidle   dvdd swin swsh swx1 swout stb engine_idle

* ---- the macro's blocks, vcmfb split into vcmx (loads) and vcmy (cmfb) -----
* The blocks are wired here as trimamp_analog wires them, because the loop
* is broken inside the macro at vcmfb.
xbias   vdd  0    pbias nbias bias
xcore   vdd  0    inp_i inn_i x1p x1n pbias nbias vcmx outp outn vcms core
xstage2 vdd  0    x1p x1n outp outn pbias stage2
xcmfb   vdd  0    vcms vcmy pbias nbias cmfb
xdac    vdd  0    t0 t1 t2 t3 t4 t5 t6 x1p x1n pbias nbias na nb trimdac
xvref   vdd  0    na nb vref
xsw     vdd  0    inp inn inp_i inn_i x1p x1n outp outn
+       in_on in_onb short_on short_onb x1_on x1_onb out_on out_onb calsw
xcmp    vdd  0    dvdd outp outn st stbar pbias nbias cmpq cmp
xready  vdd  0    dvdd pbias nbias rdy dvdd_low ready
xls0    vdd  0    dvdd c0    t0       t0b       dvdd_low 0        lshift
xls1    vdd  0    dvdd c1    t1       t1b       dvdd_low 0        lshift
xls2    vdd  0    dvdd c2    t2       t2b       dvdd_low 0        lshift
xls3    vdd  0    dvdd c3    t3       t3b       dvdd_low 0        lshift
xls4    vdd  0    dvdd c4    t4       t4b       dvdd_low 0        lshift
xls5    vdd  0    dvdd c5    t5       t5b       dvdd_low 0        lshift
xls6    vdd  0    dvdd c6    t6       t6b       dvdd_low 0        lshift
xlsin   vdd  0    dvdd swin  in_on    in_onb    0        dvdd_low lshift
xlssh   vdd  0    dvdd swsh  short_on short_onb dvdd_low 0        lshift
xlsx1   vdd  0    dvdd swx1  x1_on    x1_onb    dvdd_low 0        lshift
xlsout  vdd  0    dvdd swout out_on   out_onb   dvdd_low 0        lshift
xlsstb  vdd  0    dvdd stb   st       stbar     dvdd_low 0        lshift

* ---- injection point -------------------------------------------------------
* vvi in series (x = n + vi), vvy measures the current into the driving
* side, iinj pushes current into the joined node n
vvi     vcmx vcmn dc 0 ac {vi}
vvy     vcmn vcmy dc 0
iinj    0    vcmn dc 0 ac {ii}

* ---- loads -----------------------------------------------------------------
cl1     outp 0    {cl}
cl2     outn 0    {cl}

* ---- Rb at the corner ------------------------------------------------------
xrb     rb   rbmeter

.control
set wr_singlescale
set wr_vecnames
op
* ---- operating point -------------------------------------------------------
let vod_mv = abs(v(outp)-v(outn))*1e3
let ib_ua = v(xbias.nr)/v(rb)
let vocm_mv = abs((v(outp)+v(outn))/2-v(vdd)/2)*1e3
echo "vod_mv = $&vod_mv"
echo "ib_ua = $&ib_ua"
echo "vocm_mv = $&vocm_mv"
* ---- run 1: voltage injection ----------------------------------------------
ac dec 20 1 1g
let vx = v(vcmx)
let vy = v(vcmy)
wrdata cm_v.txt vx vy
* ---- run 2: current injection ----------------------------------------------
alterparam vi=0
alterparam ii=1
reset
ac dec 20 1 1g
let ix = -i(vvi)
let iy = i(vvy)
wrdata cm_i.txt ix iy
.endc
.end
