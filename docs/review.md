# trimamp: the project's review table

The findings DR1 to DR10 of the design review of the plan (trimamp: design
review of the plan, its table), each with the test or run that shows it
handled and its status. "Run" names a bench of `signoff/trimamp.toml`; its
figures are in the README's table with the run that made them. A status says
only what was run: "bench built" means the check exists and runs in CI, not
that the row it serves is met.

| # | what it asks | shown by | status |
|---|---|---|---|
| DR1 | open-loop benches hold the differential DC with a servo and fail above 20 mV at their operating point | `benches/lib/rig.sp` servo (1 GOhm, 1 F, gain 1000) in `ac`, `cmloop`, `noise` (code 127), `dac`; the project's rows `ac_vod`, `cmloop_vod`, `noise_vod`, `dac_vod` (max 20 mV) | bench built; the rows meet at every corner in the run the README names |
| DR2 | noise judged with the bridge noisy; the amplifier alone printed beside it | `noise`: copy a with the noisy bridge (en_100k_nv, the row), copy b with `noisy=0` bridge resistors (en_100k_amp_nv) | bench built |
| DR3 | supply current is the macro's pin alone | `supply`: the bridge (`vbr`) and the trim code (`vdig`) have their own sources; idd_ma is `-i(vdd)` | bench built |
| DR4 | the sign-only search leaves [0, 1 LSB) plus DNL; unit sigma(I)/I <= 2% | `tests/test_trim.py` (known offsets of both signs land on the last positive code, residual in [0, 1 LSB); a carry error); `trim` worst sample; the DAC's design-time bench with 10 mismatch samples a corner (mid-scale carry sigma 0.09 LSB, unit sigma(I)/I about 0.8%) | test passes; offset_trimmed met on 40 samples |
| DR5 | gm1 tracks 1/Rb (M1 in strong inversion); UGF >= 13 MHz at tt; PM rule with Ccm | `ac` at every corner; gm1·Rb and gm6·Rb are to be printed by the model bench | model not built yet (pending) |
| DR6 | a vdd-proportional trim step moves the correction at 3.0/3.6 V | `trim` prints offset_3v0_uv and offset_3v6_uv for every sample | bench built; the first cut mirrors Iu from the bias (no replica yet), so the step rows miss at ss and ff (pending) |
| DR7 | the core-alone bench closes the CM loop with a bench servo | the core bench of the drawn core's configuration | not built yet (the core is not drawn; pending) |
| DR8 | start-up clocked from the end of the ramp; vocm against the instantaneous vdd/2; bias against its end value | `startup`: clock from the ramp's end, vocm from v(vdd)/2 at each point, bias within 2% of the operating point's value at full supply, both holding to the end of the run (`tests/test_meas.py` settle tests) | bench built |
| DR9 | every operating point the trim search reads checks the bias | `model.trim.sar_trim` raises `DeadBias`; `tests/test_trim.py` (a dead source raises, also at a later trial); `trim` reads v(nr) at each point; row `trim_bias` | test passes |
| DR10 | CM UGF <= 0.3·p2, error-amp pole >= 3x CM UGF, flat detector | `cmloop` (double injection at vcmfb) at every corner | bench built |
