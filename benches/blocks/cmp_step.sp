cmp_step: self-trim sign read after a large residual, then one of LSB/4
* ============================================================================
* cmp_step.sp - integrate-and-compare after a large residual step
* ============================================================================
.include cells/trimamp_analog.sp
.include benches/lib/rig.sp

* ---- options ---------------------------------------------------------------
* 1 TOhm from every node to ground, as in the macro's decks: the comparator's
* idle tail floats.
.options rshunt=1e12

* ---- sequence timing, 1 MHz clock ------------------------------------------
* A cycle is the engine's bit: 8 clocks of reset (sw_out, sw_x1), 8 of
* integration, 1 of strobe; cmp_q is read on the edge that starts the next.
.param tramp  = 10u
.param tedge  = 5n
.param tstart = 60u
.param tcycle = 17u
.param treset = 8u
.param tint   = 8u
.param edge1  = {tstart}
.param edge2  = {tstart+tcycle}
.param edge3  = {tstart+2*tcycle}
.param edge4  = {tstart+3*tcycle}
.param edge5  = {tstart+4*tcycle}

* ---- injection, LSB/4 ------------------------------------------------------
* A current into x1p moves v(outp)-v(outn) down, as a higher code does.
* 11.25 nA is LSB/4 at tt (cmp_step_dc): drawn out of x1p it lifts code 64
* from -LSB/2 to -LSB/4, pushed in it takes code 63 to +LSB/4. One current
* serves every corner, leaving 0.18 LSB (ss_hot) to 0.31 LSB (ff_cold).
.param iquarter = 11.25n

* ---- supplies, bridge, gain -10 loop ---------------------------------------
vdd   vdd  0   pwl(0 0 {tramp} {vdd})
vbr   vbr  0   pwl(0 0 {tramp} {vdd})
vdvdd dvdd 0   pwl(0 0 {tramp} {dvdd})
xbr   vbr  bp  bn bridge
rin1  bp   inn 22.5k
rin2  bn   inp 22.5k
rf1   outp inn 250k
rf2   outn inp 250k

* ---- sequence_bit: one code bit over start and four cycles -----------------
* Each value is 0 or 1 for start, cycle1 .. cycle4; the bit follows dvdd's
* ramp and drives its pin through 1 kOhm, as the engine's output does.
.subckt sequence_bit out start=0 cycle1=0 cycle2=0 cycle3=0 cycle4=0
vbit  bit  0   pwl(0 0 {tramp} {start*dvdd}
+                  {edge1} {start*dvdd}  {edge1+tedge} {cycle1*dvdd}
+                  {edge2} {cycle1*dvdd} {edge2+tedge} {cycle2*dvdd}
+                  {edge3} {cycle2*dvdd} {edge3+tedge} {cycle3*dvdd}
+                  {edge4} {cycle3*dvdd} {edge4+tedge} {cycle4*dvdd})
rbit  bit  out 1k
.ends sequence_bit

* ---- code: 64 at start, then 48, 64, 79, 63 --------------------------------
xb0   t0   sequence_bit start=0 cycle1=0 cycle2=0 cycle3=1 cycle4=1
xb1   t1   sequence_bit start=0 cycle1=0 cycle2=0 cycle3=1 cycle4=1
xb2   t2   sequence_bit start=0 cycle1=0 cycle2=0 cycle3=1 cycle4=1
xb3   t3   sequence_bit start=0 cycle1=0 cycle2=0 cycle3=1 cycle4=1
xb4   t4   sequence_bit start=0 cycle1=1 cycle2=0 cycle3=0 cycle4=1
xb5   t5   sequence_bit start=0 cycle1=1 cycle2=0 cycle3=0 cycle4=1
xb6   t6   sequence_bit start=1 cycle1=0 cycle2=1 cycle3=1 cycle4=0

* ---- switches and strobe ---------------------------------------------------
* sw_in open and sw_short closed throughout; sw_out and sw_x1 closed from the
* ramp to the end of the first reset, then for the first 8 us of each cycle
vswin swins  0 0
vswsh swshs  0 pwl(0 0 {tramp} {dvdd})
vrst  resets 0 pwl(0 0 {tramp} {dvdd}
+                  {edge1+treset} {dvdd} {edge1+treset+tedge} 0 {edge2} 0 {edge2+tedge} {dvdd}
+                  {edge2+treset} {dvdd} {edge2+treset+tedge} 0 {edge3} 0 {edge3+tedge} {dvdd}
+                  {edge3+treset} {dvdd} {edge3+treset+tedge} 0 {edge4} 0 {edge4+tedge} {dvdd}
+                  {edge4+treset} {dvdd} {edge4+treset+tedge} 0 {edge5} 0 {edge5+tedge} {dvdd})
vstb  stbs   0 pulse(0 {dvdd} {edge1+treset+tint} {tedge} {tedge} {1u-tedge} {tcycle})
rswin swins  swin  1k
rswsh swshs  swsh  1k
rswx1 resets swx1  1k
rswou resets swout 1k
rstb  stbs   stb   1k

* ---- device, loads ---------------------------------------------------------
xdut  vdd  0   dvdd inp inn outp outn t0 t1 t2 t3 t4 t5 t6 swin swsh swx1 swout stb cmpq rdy trimamp_analog
cl1   outp 0   5p
cl2   outn 0   5p
cq    cmpq 0   10f

* ---- fraction of an LSB into x1p -------------------------------------------
iinj  0    xdut.x1p pwl(0 0 {edge2} 0 {edge2+tedge} {-iquarter} {edge3} {-iquarter}
+                       {edge3+tedge} 0 {edge4} 0 {edge4+tedge} {iquarter})

* ---- Rb at the corner ------------------------------------------------------
xrb   rb   rbmeter

* ---- read-out instants -----------------------------------------------------
* vod at each strobe's rising edge; cmp_q 10 ns before the next clock edge
.csparam level  = {dvdd}
.csparam strobe1 = {edge1+treset+tint}
.csparam strobe2 = {edge2+treset+tint}
.csparam strobe3 = {edge3+treset+tint}
.csparam strobe4 = {edge4+treset+tint}
.csparam read1  = {edge2-10n}
.csparam read2  = {edge3-10n}
.csparam read3  = {edge4-10n}
.csparam read4  = {edge5-10n}
.csparam run_from = {edge1}
.csparam run_to   = {edge5+1u}

.control
save v(outp) v(outn) v(cmpq) v(xdut.xbias.nr) v(rb)
tran 0.1u $&run_to 0 0.1u

let vod = v(outp)-v(outn)
let ib = v(xdut.xbias.nr)/v(rb)
meas tran vod1 find vod at=$&strobe1
meas tran vod2 find vod at=$&strobe2
meas tran vod3 find vod at=$&strobe3
meas tran vod4 find vod at=$&strobe4
meas tran q1 find v(cmpq) at=$&read1
meas tran q2 find v(cmpq) at=$&read2
meas tran q3 find v(cmpq) at=$&read3
meas tran q4 find v(cmpq) at=$&read4
meas tran ib_mean avg ib from=$&run_from to=$&run_to
meas tran ib_low min ib from=$&run_from to=$&run_to

* intended residuals: +1 mV, -LSB/4, -1 mV, +LSB/4
let dec1 = q1 gt level/2
let dec2 = q2 gt level/2
let dec3 = q3 gt level/2
let dec4 = q4 gt level/2
let wrong = (1 - dec1) + dec2 + dec3 + (1 - dec4)
let ib_ua = ib_mean
let ib_min_ua = ib_low
let vod1_mv = vod1*1e3
let vod2_mv = vod2*1e3
let vod3_mv = vod3*1e3
let vod4_mv = vod4*1e3
echo "dec1 = $&dec1"
echo "dec2 = $&dec2"
echo "dec3 = $&dec3"
echo "dec4 = $&dec4"
echo "vod1_mv = $&vod1_mv"
echo "vod2_mv = $&vod2_mv"
echo "vod3_mv = $&vod3_mv"
echo "vod4_mv = $&vod4_mv"
echo "wrong = $&wrong"
echo "ib_ua = $&ib_ua"
echo "ib_min_ua = $&ib_min_ua"
.endc
.end
