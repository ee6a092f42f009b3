dac_tpin: capacitance of each trim input of the drawn DAC, both levels
* ============================================================================
* dac_tpin.sp - load on the DAC's t inputs: gates and wire
* ============================================================================
.include cells/trimdac.sp

* ---- supplies, bias stand-in, x1 held --------------------------------------
vdd   vdd   0  {vdd}
vbb   vb    0  {vdd}
XMPB  pbias pbias vb vb sg13_hv_pmos w=16u l=2u   ; pbias diode
Ipb   pbias 0     10u
XMNB  nbias nbias 0  0  sg13_hv_nmos w=8u l=2u    ; nbias diode
Inb   vb    nbias 10u
vx1p  x1p   0  0.82
vx1n  x1n   0  0.82

* ---- reference stand-in: dV = 59.3 mV about 1.5 V, 15 kOhm a side ---------
vna   nas   0  {1.5 + 29.65m}                ; reference stand-in
vnb   nbs   0  {1.5 - 29.65m}
rna   nas   na 15k                           ; the reference block's output resistance
rnb   nbs   nb 15k

* ---- every bit from its own source, one driven at a time ------------------
vt0   t0    0  dc 0 ac 0
vt1   t1    0  dc 0 ac 0
vt2   t2    0  dc 0 ac 0
vt3   t3    0  dc 0 ac 0
vt4   t4    0  dc 0 ac 0
vt5   t5    0  dc 0 ac 0
vt6   t6    0  dc 0 ac 0
xdut  vdd 0 t0 t1 t2 t3 t4 t5 t6 x1p x1n pbias nbias na nb trimdac

.control
let cmax = 0
foreach level 0 1
  op
  let vt = $level*v(vdd)
  alter vt0 dc = $&vt
  alter vt1 dc = $&vt
  alter vt2 dc = $&vt
  alter vt3 dc = $&vt
  alter vt4 dc = $&vt
  alter vt5 dc = $&vt
  alter vt6 dc = $&vt
  foreach k 0 1 2 3 4 5 6
    alter vt$k acmag = 1
    ac lin 1 1meg 1meg
    let c = -imag(i(vt$k))/(2*pi*1e6)*1e15
    echo "tpin_ff $k $level $&c"
    let const.cmax = max(const.cmax, c)
    alter vt$k acmag = 0
  end
end
echo "tpin_max_ff = $&const.cmax"
.endc
.end
