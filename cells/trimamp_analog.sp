* ============================================================================
* trimamp_analog.sp - the macro's vdd domain, engine side open
* ============================================================================
* The dvdd-domain ports (code0..code6, the switch controls, strobe, cmp_q,
* ready) are the engine's side of the level shifters. cells/trimamp.sp closes
* them with the engine; a bench that runs no engine drives them as the engine
* does in mode 0 (code = t, sw_in closed, the other switches open).
.subckt trimamp_analog vdd vss dvdd inp inn outp outn
+ code0 code1 code2 code3 code4 code5 code6
+ sw_in sw_short sw_x1 sw_out strobe cmp_q ready

* ---- amplifier -------------------------------------------------------------
xbias   vdd vss pbias nbias bias
xcore   vdd vss inp_i inn_i x1p x1n pbias nbias vcmfb outp outn vcms core
xstage2 vdd vss x1p x1n outp outn pbias stage2
xcmfb   vdd vss vcms vcmfb pbias nbias cmfb
xdac    vdd vss t0 t1 t2 t3 t4 t5 t6 x1p x1n pbias nbias na nb trimdac
xvref   vdd vss na nb vref

* ---- self-trim: switches, comparator, power state --------------------------
xsw     vdd vss inp inn inp_i inn_i x1p x1n outp outn
+       in_on in_onb short_on short_onb x1_on x1_onb out_on out_onb calsw
xcmp    vdd vss dvdd outp outn stb stbb pbias nbias cmp_q cmp
xready  vdd vss dvdd pbias nbias ready dvdd_low ready

* ---- level shifters, dvdd to vdd -------------------------------------------
* While dvdd is absent dvdd_low holds every shifter at its default: sw_in
* closed (set), everything else low (clr).
xls0    vdd vss dvdd code0    t0       t0b       dvdd_low vss      lshift
xls1    vdd vss dvdd code1    t1       t1b       dvdd_low vss      lshift
xls2    vdd vss dvdd code2    t2       t2b       dvdd_low vss      lshift
xls3    vdd vss dvdd code3    t3       t3b       dvdd_low vss      lshift
xls4    vdd vss dvdd code4    t4       t4b       dvdd_low vss      lshift
xls5    vdd vss dvdd code5    t5       t5b       dvdd_low vss      lshift
xls6    vdd vss dvdd code6    t6       t6b       dvdd_low vss      lshift
xlsin   vdd vss dvdd sw_in    in_on    in_onb    vss      dvdd_low lshift
xlssh   vdd vss dvdd sw_short short_on short_onb dvdd_low vss      lshift
xlsx1   vdd vss dvdd sw_x1    x1_on    x1_onb    dvdd_low vss      lshift
xlsout  vdd vss dvdd sw_out   out_on   out_onb   dvdd_low vss      lshift
xlsstb  vdd vss dvdd strobe   stb      stbb      dvdd_low vss      lshift

.ends trimamp_analog
