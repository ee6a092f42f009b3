trimamp dac: input-referred offset at code 0, the single-bit codes, 63 and 127
* ============================================================================
* dac.sp - trim offsets at the single-bit codes, DC servo
* ============================================================================
.include cells/trimamp_analog.sp
.include benches/lib/rig.sp
.param code=0

* ---- options ---------------------------------------------------------------
* vntol 10 nV and 1 TOhm from every node to ground, as in the trim bench:
* the comparator's idle tail node floats, and gmin stepping failed there
.options reltol=1e-5 vntol=1e-8 rshunt=1e12
* Skip plain Newton and go straight to gmin stepping. From the previous
* code's solution Newton once settled on a false point of the macro at ss
* (x1p at 56 V), and gmin stepping solves every code.
.options noopiter
* KLU: about a fifth less CPU than the default solver, the offsets the same
* to 1 nV (it would break .noise, which this bench does not run)
.options klu

* ---- supplies, bridge, servo -----------------------------------------------
vdd   vdd  0    {vdd}
vbr   vbr  0    {vdd}
vdvdd dvdd 0    {dvdd}
xbr   vbr  bp   bn bridge
xsv   outp outn bp bn inp inn servo ks=1

* ---- device, trim code, loads ----------------------------------------------
xdut  vdd 0 dvdd inp inn outp outn t0 t1 t2 t3 t4 t5 t6 swin swsh swx1 swout stb cmpq rdy trimamp_analog
xidle dvdd swin swsh swx1 swout stb engine_idle
xcode dvdd t0   t1 t2 t3 t4 t5 t6 tcode code={code}
cl1   outp 0    5p
cl2   outn 0    5p

* ---- Rb at the corner ------------------------------------------------------
xrb   rb   rbmeter

.control
* ---- each point: offset, differential output, bias -------------------------
let vodmax = 0
let ibmin = 1
* Each code is set on tcode's bit sources by alter: a reset would rebuild
* the circuit, about a quarter of each point's CPU time. The servo leaves
* minus each code's offset across the inputs.
foreach code 0 1 2 4 8 16 32 64 63 127
  let bit = floor($code/1) - 2*floor($code/2)
  alter @e.xcode.et0[gain] = $&bit
  let bit = floor($code/2) - 2*floor($code/4)
  alter @e.xcode.et1[gain] = $&bit
  let bit = floor($code/4) - 2*floor($code/8)
  alter @e.xcode.et2[gain] = $&bit
  let bit = floor($code/8) - 2*floor($code/16)
  alter @e.xcode.et3[gain] = $&bit
  let bit = floor($code/16) - 2*floor($code/32)
  alter @e.xcode.et4[gain] = $&bit
  let bit = floor($code/32) - 2*floor($code/64)
  alter @e.xcode.et5[gain] = $&bit
  let bit = floor($code/64) - 2*floor($code/128)
  alter @e.xcode.et6[gain] = $&bit
  op
  let vosk = -(v(inp)-v(inn))
  echo "dac_vos $code $&vosk"
  let const.vodmax = max(const.vodmax, abs(v(outp)-v(outn)))
  let const.ibmin = min(const.ibmin, v(xdut.xbias.nr)/v(rb)*1e-6)
end

* ---- guards ----------------------------------------------------------------
setplot const
let vod_mv = vodmax*1e3
let ib_ua = ibmin*1e6
echo "vod_mv = $&vod_mv"
echo "ib_ua = $&ib_ua"
.endc
.end
