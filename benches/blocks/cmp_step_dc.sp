cmp_step_dc: input offset at the step codes and per nA into x1p, gain -10 loop
* ============================================================================
* cmp_step_dc.sp - offset per code and per nA into x1p
* ============================================================================
.include cells/trimamp_analog.sp
.include benches/lib/rig.sp

* ---- supplies, bridge, gain -10 loop ---------------------------------------
vdd   vdd  0   {vdd}
vbr   vbr  0   {vdd}
vdvdd dvdd 0   {dvdd}
xbr   vbr  bp  bn bridge
rin1  bp   inn 22.5k
rin2  bn   inp 22.5k
rf1   outp inn 250k
rf2   outn inp 250k

* ---- code bits from a swept code voltage, each through 1 kOhm --------------
* A dc sweep starts each code from the last one's solution, where an op per
* code after alter started from scratch and at times failed its stepping.
vcode code 0   64
bc0   c0s  0   V = {dvdd}*(floor((v(code)+0.5)/1)  - 2*floor((v(code)+0.5)/2))
bc1   c1s  0   V = {dvdd}*(floor((v(code)+0.5)/2)  - 2*floor((v(code)+0.5)/4))
bc2   c2s  0   V = {dvdd}*(floor((v(code)+0.5)/4)  - 2*floor((v(code)+0.5)/8))
bc3   c3s  0   V = {dvdd}*(floor((v(code)+0.5)/8)  - 2*floor((v(code)+0.5)/16))
bc4   c4s  0   V = {dvdd}*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
bc5   c5s  0   V = {dvdd}*(floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))
bc6   c6s  0   V = {dvdd}*(floor((v(code)+0.5)/64) - 2*floor((v(code)+0.5)/128))
rc0   c0s  t0  1k
rc1   c1s  t1  1k
rc2   c2s  t2  1k
rc3   c3s  t3  1k
rc4   c4s  t4  1k
rc5   c5s  t5  1k
rc6   c6s  t6  1k

* ---- device, idle engine, loads --------------------------------------------
xdut  vdd  0   dvdd inp inn outp outn t0 t1 t2 t3 t4 t5 t6 swin swsh swx1 swout stb cmpq rdy trimamp_analog
xidle dvdd swin swsh swx1 swout stb engine_idle
cl1   outp 0   5p
cl2   outn 0   5p

* ---- injection into x1p ----------------------------------------------------
iinj  0    xdut.x1p 0

* ---- Rb at the corner ------------------------------------------------------
xrb   rb   rbmeter

.control
* inner sweep: 0 and 10 nA into x1p; outer: codes 48 to 79
dc iinj 0 10n 10n vcode 48 79 1

* noise gain of the loop is 11: the input offset is vod/11
let os_uv = (v(outp)-v(outn))/11*1e6
let ib = v(xdut.xbias.nr)/v(rb)
let ib_ua = ib[2*(64-48)]
let os48_uv = os_uv[2*(48-48)]
let os63_uv = os_uv[2*(63-48)]
let os64_uv = os_uv[2*(64-48)]
let os79_uv = os_uv[2*(79-48)]
let os64_inj_uv = os_uv[2*(64-48)+1]
let os_mid_uv = (os63_uv + os64_uv)/2
let lsb_uv = os63_uv - os64_uv
let inj_uv_per_na = (os64_inj_uv - os64_uv)/10
let inj_quarter_na = abs(lsb_uv/4/inj_uv_per_na)

* largest step error over 48..79, in LSB
let step_error_lsb = 0
let k = 0
while k < 31
  let step = (os_uv[2*k] - os_uv[2*(k+1)])/lsb_uv - 1
  if abs(step) > step_error_lsb
    let step_error_lsb = abs(step)
  end
  let k = k + 1
end

echo "ib_ua = $&ib_ua"
echo "os48_uv = $&os48_uv"
echo "os63_uv = $&os63_uv"
echo "os64_uv = $&os64_uv"
echo "os79_uv = $&os79_uv"
echo "os_mid_uv = $&os_mid_uv"
echo "lsb_uv = $&lsb_uv"
echo "step_error_lsb = $&step_error_lsb"
echo "inj_uv_per_na = $&inj_uv_per_na"
echo "inj_quarter_na = $&inj_quarter_na"
.endc
.end
