trimamp cmrr: common-mode rejection at trim codes 64 and 127, DC servo
* ============================================================================
* cmrr.sp - common-mode rejection, codes 64 and 127
* ============================================================================
.include cells/trimamp_analog.sp
.include benches/lib/rig.sp

* ---- solver ----------------------------------------------------------------
* 1 TOhm from every node to ground: the comparator's idle tail node floats,
* and operating points of the macro failed without it.
.options rshunt=1e12

* ---- sources ---------------------------------------------------------------
* vc drives the common mode (run 1), vd the differential input (run 2)
.param vc=1 vd=0
vdd   vdd   0     {vdd}
vbr   vbr   0     {vdd}
vdvdd dvdd  0     {dvdd}

* ---- copy a: code 64 -------------------------------------------------------
xbra  vbr   bpa   bna bridge
vcpa  bpca  bpa   dc 0 ac {vc}
vcna  bnca  bna   dc 0 ac {vc}
vdpa  bpsa  bpca  dc 0 ac {vd/2}
vdna  bnsa  bnca  dc 0 ac {vd/2} 180
xsva  outpa outna bpsa bnsa inpa inna servo ks=1
xduta vdd 0 dvdd inpa inna outpa outna ta0 ta1 ta2 ta3 ta4 ta5 ta6 swina swsha swx1a swouta stba cmpqa rdya trimamp_analog
xidlea dvdd swina swsha swx1a swouta stba engine_idle
xcoda dvdd  ta0   ta1 ta2 ta3 ta4 ta5 ta6 tcode code=64
cla1  outpa 0     5p
cla2  outna 0     5p

* ---- copy b: code 127 ------------------------------------------------------
xbrb  vbr   bpb   bnb bridge
vcpb  bpcb  bpb   dc 0 ac {vc}
vcnb  bncb  bnb   dc 0 ac {vc}
vdpb  bpsb  bpcb  dc 0 ac {vd/2}
vdnb  bnsb  bncb  dc 0 ac {vd/2} 180
xsvb  outpb outnb bpsb bnsb inpb innb servo ks=1
xdutb vdd 0 dvdd inpb innb outpb outnb tb0 tb1 tb2 tb3 tb4 tb5 tb6 swinb swshb swx1b swoutb stbb cmpqb rdyb trimamp_analog
xidleb dvdd swinb swshb swx1b swoutb stbb engine_idle
xcodb dvdd  tb0   tb1 tb2 tb3 tb4 tb5 tb6 tcode code=127
clb1  outpb 0     5p
clb2  outnb 0     5p

* ---- Rb at the corner ------------------------------------------------------
xrb   rb    rbmeter

* ---- analyses --------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames
op
let vod_mv = max(abs(v(outpa)-v(outna)), abs(v(outpb)-v(outnb)))*1e3
let ib_ua = min(v(xduta.xbias.nr), v(xdutb.xbias.nr))/v(rb)
echo "vod_mv = $&vod_mv"
echo "ib_ua = $&ib_ua"

* run 1: common mode in
ac dec 10 0.1 100k
let ca = v(outpa)-v(outna)
let cb = v(outpb)-v(outnb)
wrdata cmrr_c.txt ca cb

* run 2: differential in
alterparam vc=0
alterparam vd=1
reset
ac dec 10 0.1 100k
let ga = v(outpa)-v(outna)
let gb = v(outpb)-v(outnb)
wrdata cmrr_g.txt ga gb
.endc
.end
