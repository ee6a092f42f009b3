trimamp psrr: supply rejection at trim codes 64 and 127, DC servo
* ============================================================================
* psrr.sp - input-referred supply rejection, codes 64 and 127
* ============================================================================
.include cells/trimamp_analog.sp
.include benches/lib/rig.sp

* ---- solver ----------------------------------------------------------------
* 1 TOhm from every node to ground: the comparator's idle tail node floats,
* and operating points of the macro failed without it.
.options rshunt=1e12

* ---- sources ---------------------------------------------------------------
* vs puts the ripple on vdd (run 1), vi on each copy's input (run 2). The
* bridges have their own DC supply vbr, so only the macro's pin carries the
* ripple.
.param vs=1 vi=0
vdd   vdd   0     dc {vdd} ac {vs}
vbr   vbr   0     {vdd}
vdvdd dvdd  0     {dvdd}

* ---- copy a: code 64 -------------------------------------------------------
xbra  vbr   bpa   bna bridge_quiet
vsa   bpsa  bpa   dc 0 ac {vi}
xsva  outpa outna bpsa bna inpa inna servo ks=1
xduta vdd 0 dvdd inpa inna outpa outna ta0 ta1 ta2 ta3 ta4 ta5 ta6 swina swsha swx1a swouta stba cmpqa rdya trimamp_analog
xidlea dvdd swina swsha swx1a swouta stba engine_idle
xcoda dvdd  ta0   ta1 ta2 ta3 ta4 ta5 ta6 tcode code=64
cla1  outpa 0     5p
cla2  outna 0     5p

* ---- copy b: code 127 ------------------------------------------------------
xbrb  vbr   bpb   bnb bridge_quiet
vsb   bpsb  bpb   dc 0 ac {vi}
xsvb  outpb outnb bpsb bnb inpb innb servo ks=1
xdutb vdd 0 dvdd inpb innb outpb outnb tb0 tb1 tb2 tb3 tb4 tb5 tb6 swinb swshb swx1b swoutb stbb cmpqb rdyb trimamp_analog
xidleb dvdd swinb swshb swx1b swoutb stbb engine_idle
xcodb dvdd  tb0   tb1 tb2 tb3 tb4 tb5 tb6 tcode code=127
clb1  outpb 0     5p
clb2  outnb 0     5p

* ---- Rb at the corner ------------------------------------------------------
xrb   rb    rbmeter

.control
set wr_singlescale
set wr_vecnames
op
* ---- operating point -------------------------------------------------------
let vod_mv = max(abs(v(outpa)-v(outna)), abs(v(outpb)-v(outnb)))*1e3
let ib_ua = min(v(xduta.xbias.nr), v(xdutb.xbias.nr))/v(rb)
echo "vod_mv = $&vod_mv"
echo "ib_ua = $&ib_ua"
* ---- run 1: supply to output -----------------------------------------------
ac dec 10 0.1 1meg
let sa = v(outpa)-v(outna)
let sb = v(outpb)-v(outnb)
wrdata psrr_s.txt sa sb
* ---- run 2: input to output ------------------------------------------------
alterparam vs=0
alterparam vi=1
reset
ac dec 10 0.1 1meg
let ga = v(outpa)-v(outna)
let gb = v(outpb)-v(outnb)
wrdata psrr_g.txt ga gb
.endc
.end
