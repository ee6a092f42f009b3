trimamp pins: input capacitance and input common-mode range, DC servo
* ============================================================================
* pins.sp - input capacitance and common-mode range at the pins
* ============================================================================
.include cells/trimamp_analog.sp
.include benches/lib/rig.sp

* ---- solver ----------------------------------------------------------------
* 1 TOhm from every node to ground and straight to gmin stepping, as in the
* dac bench: the comparator's idle tail node floats
.options reltol=1e-5 vntol=1e-8 rshunt=1e12 noopiter

* ---- supplies, bridge, common-mode shift, servo ----------------------------
vdd   vdd  0    {vdd}
vbr   vbr  0    {vdd}
vdvdd dvdd 0    {dvdd}
xbr   vbr  bp   bn bridge
vcp   bps  bp   dc 0 ac 1
vcn   bns  bn   dc 0
xsv   outp outn bps bns ips ins servo ks=1

* ---- pin current meters ----------------------------------------------------
vmp   ips  inp  0
vmn   ins  inn  0

* ---- device, trim code, loads ----------------------------------------------
xdut  vdd 0 dvdd inp inn outp outn t0 t1 t2 t3 t4 t5 t6 swin swsh swx1 swout stb cmpq rdy trimamp_analog
xidle dvdd swin swsh swx1 swout stb engine_idle
xcode dvdd t0   t1 t2 t3 t4 t5 t6 tcode code=64
cl1   outp 0    5p
cl2   outn 0    5p

* ---- Rb at the corner ------------------------------------------------------
xrb   rb   rbmeter

.control
* ---- common-mode sweep: offset and open-loop gain at each input level ------
* both sides of the bridge moved by dv; the servo leaves minus the offset
* across the inputs, and its loop is open at 1 Hz, where the gain is read
let dv = -1.6
let vcm = 0
let vos = 0
let ib = 0
while dv < 1.65
  alter vcp dc = $&const.dv
  alter vcn dc = $&const.dv
  op
  let const.vcm = (v(inp)+v(inn))/2
  let const.vos = -(v(inp)-v(inn))
  let const.ib = v(xdut.xbias.nr)/v(rb)
  ac lin 1 1 1
  let gain = abs(v(outp)-v(outn))
  echo "cm_point $&const.vcm $&const.vos $&gain $&const.ib"
  let const.dv = const.dv + 0.1
end

* ---- input capacitance: inp driven, inn held, 100 kHz ----------------------
alter vcp dc = 0
alter vcn dc = 0
op
let centre = v(vdd)/2
echo "cm_centre $&centre"
ac lin 1 100k 100k
let cin_pf = imag(i(vmp)/v(inp))/(2*pi*100e3)*1e12
echo "cin_pf = $&cin_pf"
.endc
.end
