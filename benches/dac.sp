trimamp dac: input-referred offset at all 128 trim codes, DC servo
* ============================================================================
* dac.sp - input-referred offset at all 128 trim codes
* ============================================================================
* Hand-written bench. For each code the servo nulls the output; the offset
* referred to the input is then -(v(inp) - v(inn)) (the bridge is balanced,
* and the unity-gain servo leaves an error of 1/A of the offset). Run at
* 27 C and 3.3 V on each corner's process, where production trim is done.
* Prints:
*   dac_vos CODE VOLTS   each code's offset, one line a code (the post
*                        reads them)
*   vod_mv       largest |v(outp) - v(outn)| over the 128 operating points
*   ib_ua        least bias current over them, v(nr)/Rb, Rb = 11 rppd
*                segments at their typical 10.66 kOhm
.include cells/trimamp.sp
.include benches/lib/rig.sp
.param code=0

* ---- options ---------------------------------------------------------------
.options reltol=1e-5 vntol=1e-9
* noopiter: straight to gmin stepping. Plain Newton from the previous code's
* solution once settled on a false point of the whole macro at ss (code 5:
* x1p at 56 V, 81.6 mV read at the input); gmin stepping solves every code.
.options noopiter

* ---- supplies, bridge, servo -----------------------------------------------
vdd   vdd  0    {vdd}
vbr   vbr  0    {vdd}
vdig  vdig 0    {vdd}
xbr   vbr  bp   bn bridge
xsv   outp outn bp bn inp inn servo ks=1

* ---- device, trim code, loads ----------------------------------------------
xdut  vdd  0    inp inn outp outn t0 t1 t2 t3 t4 t5 t6 trimamp
xcode vdig t0   t1 t2 t3 t4 t5 t6 tcode code={code}
cl1   outp 0    5p
cl2   outn 0    5p

.control
* ---- every code: offset, differential output, bias -------------------------
let vodmax = 0
let ibmin = 1
let k = 0
while k < 128
  alterparam code = $&const.k
  reset
  op
  let vosk = -(v(inp)-v(inn))
  echo "dac_vos $&const.k $&vosk"
  let const.vodmax = max(const.vodmax, abs(v(outp)-v(outn)))
  let const.ibmin = min(const.ibmin, v(xdut.xbias.nr)/10.66e3)
  let const.k = const.k + 1
end
* ---- guards ----------------------------------------------------------------
setplot const
let vod_mv = vodmax*1e3
let ib_ua = ibmin*1e6
echo "vod_mv = $&vod_mv"
echo "ib_ua = $&ib_ua"
.endc
.end
