trimamp psrr: supply rejection at trim codes 64 and 127, DC servo
* ============================================================================
* psrr.sp - supply rejection referred to the input, codes 64 and 127
* ============================================================================
* Hand-written bench. Two copies of the macro, each with its own bridge (own
* DC supply vbr, so only the macro's pin carries the ripple), servo and trim
* code:
*   copy a       code 64 (the middle)
*   copy b       code 127 (full scale)
* Runs:
*   run 1        1 V AC on vdd: the differential outputs (psrr_s.txt)
*   run 2        1 V AC differential at each copy's input: its differential
*                gain (psrr_g.txt)
* The post divides the two (rejection referred to the input) at 1 Hz (DC:
* above the servo's 1e-5 Hz crossover, below the 500 Hz open-loop pole) and
* at 10 kHz. Reported for the datasheet; no row judges it. With the trim
* step a fraction of vdd, a full-scale correction C moves as C/3.3 V per
* volt: 20*log(3.3 V/C), about 58 dB at 4 mV (design review, DR14).
* Prints: vod_mv, ib_ua (operating point, as the ac bench).
.include cells/trimamp.sp
.include benches/lib/rig.sp

* ---- sources ---------------------------------------------------------------
.param vs=1 vi=0
vdd   vdd   0     dc {vdd} ac {vs}
vbr   vbr   0     {vdd}
vdig  vdig  0     {vdd}

* ---- copy a: code 64 -------------------------------------------------------
xbra  vbr   bpa   bna bridge_quiet
vsa   bpsa  bpa   dc 0 ac {vi}
xsva  outpa outna bpsa bna inpa inna servo ks=1
xduta vdd   0     inpa inna outpa outna ta0 ta1 ta2 ta3 ta4 ta5 ta6 trimamp
xcoda vdig  ta0   ta1 ta2 ta3 ta4 ta5 ta6 tcode code=64
cla1  outpa 0     5p
cla2  outna 0     5p

* ---- copy b: code 127 ------------------------------------------------------
xbrb  vbr   bpb   bnb bridge_quiet
vsb   bpsb  bpb   dc 0 ac {vi}
xsvb  outpb outnb bpsb bnb inpb innb servo ks=1
xdutb vdd   0     inpb innb outpb outnb tb0 tb1 tb2 tb3 tb4 tb5 tb6 trimamp
xcodb vdig  tb0   tb1 tb2 tb3 tb4 tb5 tb6 tcode code=127
clb1  outpb 0     5p
clb2  outnb 0     5p

.control
set wr_singlescale
set wr_vecnames
op
* ---- operating point -------------------------------------------------------
let vod_mv = max(abs(v(outpa)-v(outna)), abs(v(outpb)-v(outnb)))*1e3
let ib_ua = min(v(xduta.xbias.nr), v(xdutb.xbias.nr))/10.66e3*1e6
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
