* ============================================================================
* trimamp.sp - the whole macro: the five leaf blocks
* ============================================================================
.subckt trimamp vdd vss inp inn outp outn t0 t1 t2 t3 t4 t5 t6
xbias   vdd vss pbias nbias bias
xcore   vdd vss inp inn x1p x1n pbias nbias vcmfb outp outn vcms core
xstage2 vdd vss x1p x1n outp outn pbias stage2
xcmfb   vdd vss vcms vcmfb pbias nbias cmfb
xdac    vdd vss t0 t1 t2 t3 t4 t5 t6 x1p x1n pbias nbias trimdac
.ends trimamp
