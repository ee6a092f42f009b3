trimamp noise: input noise from .noise, trim DAC at full scale, DC servo
* ============================================================================
* noise.sp - input noise density, trim DAC at code 127
* ============================================================================
.include cells/trimamp_analog.sp
.include benches/lib/rig.sp

* ---- solver ----------------------------------------------------------------
* 1 TOhm from every node to ground: the comparator's idle tail node floats,
* and operating points of the macro failed without it.
.options rshunt=1e12

* ---- supplies, trim code ---------------------------------------------------
* The two copies share only these ideal sources, so neither adds noise to
* the other.
vdd   vdd   0     {vdd}
vbr   vbr   0     {vdd}
vdvdd dvdd  0     {dvdd}
xcode dvdd  t0    t1 t2 t3 t4 t5 t6 tcode code=127

* ---- copy a: noisy bridge --------------------------------------------------
xbra  vbr   bpa   bna bridge
vsa   bpsa  bpa   dc 0 ac 1
xsva  outpa outna bpsa bna inpa inna servo ks=1
xduta vdd 0 dvdd inpa inna outpa outna t0 t1 t2 t3 t4 t5 t6 swina swsha swx1a swouta stba cmpqa rdya trimamp_analog
xidlea dvdd swina swsha swx1a swouta stba engine_idle
cla1  outpa 0     5p
cla2  outna 0     5p

* ---- copy b: noiseless bridge ----------------------------------------------
xbrb  vbr   bpb   bnb bridge_quiet
vsb   bpsb  bpb   dc 0 ac 1
xsvb  outpb outnb bpsb bnb inpb innb servo ks=1
xdutb vdd 0 dvdd inpb innb outpb outnb t0 t1 t2 t3 t4 t5 t6 swinb swshb swx1b swoutb stbb cmpqb rdyb trimamp_analog
xidleb dvdd swinb swshb swx1b swoutb stbb engine_idle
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
* ---- noise -----------------------------------------------------------------
* Each .noise run leaves two plots, the spectrum (noise1, then noise3) and
* the totals, so the densities are read from the spectra by name.
noise v(outpa,outna) vsa dec 10 10 1meg
noise v(outpb,outnb) vsb dec 10 10 1meg
setplot noise1
let en = inoise_spectrum
wrdata noise_a.txt en
setplot noise3
let en = inoise_spectrum
wrdata noise_b.txt en
.endc
.end
