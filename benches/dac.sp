trimamp dac: input-referred offset at all 128 trim codes, DC servo
* Hand-written bench. For each code the servo nulls the output; the offset
* referred to the input is then -(v(inp) - v(inn)) (the bridge is balanced,
* and the servo's gain of 1000 leaves an error of 1/(1000·A)). Run at 27 C and
* 3.3 V on each corner's process, where production trim is done.
.include cells/trimamp.sp
.include benches/lib/rig.sp
.param rbtyp=10.66k
.param code=0
.options reltol=1e-6 vntol=1e-10 abstol=1e-16
vdd vdd 0 {vdd}
vbr vbr 0 {vdd}
vdig vdig 0 {vdd}
xbr vbr bp bn bridge
xsv outp outn bp bn inp inn servo ks=1000
xdut vdd 0 inp inn outp outn t0 t1 t2 t3 t4 t5 t6 trimamp
xcode vdig t0 t1 t2 t3 t4 t5 t6 tcode code={code}
cl1 outp 0 5p
cl2 outn 0 5p
.control
set wr_singlescale
set wr_vecnames
let vos = vector(128)
let vodmax = 0
let ibmin = 1
let k = 0
while k < 128
  alterparam code = $&const.k
  reset
  op
  let const.vos[const.k] = -(v(inp)-v(inn))
  let const.vodmax = max(const.vodmax, abs(v(outp)-v(outn)))
  let const.ibmin = min(const.ibmin, v(xdut.xbias.nr)/rbtyp)
  let const.k = const.k + 1
end
setplot const
let vod_mv = vodmax*1e3
let ib_ua = ibmin*1e6
echo "vod_mv = $&vod_mv"
echo "ib_ua = $&ib_ua"
wrdata dac_vos.txt vos
.endc
.end
