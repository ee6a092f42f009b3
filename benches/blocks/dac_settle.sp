dac_settle: trim DAC current after 1 us and 1 ms supply ramps, code 127
* ============================================================================
* dac_settle.sp - DAC settling after supply ramps, real bias
* ============================================================================
.include cells/bias.sp
.include cells/trimdac.sp
.param tramp=1u

* ---- options ---------------------------------------------------------------
.options method=gear reltol=1e-4

* ---- supplies, code 127 ----------------------------------------------------
* The DC value puts the operating point at the full supply, the end value
* of Id = I(x1p) - I(x1n), while each transient starts from 0 V.
Vdd   vdd   0     dc {vdd} pwl(0 0 {tramp} {vdd})
Rt0   vdd   t0    1k
Rt1   vdd   t1    1k
Rt2   vdd   t2    1k
Rt3   vdd   t3    1k
Rt4   vdd   t4    1k
Rt5   vdd   t5    1k
Rt6   vdd   t6    1k
* x1p and x1n held at VGS of stage 2
Vx1p  x1p   0     0.82
Vx1n  x1n   0     0.82
Xbias vdd 0 pbias nbias bias
Xdut  vdd 0 t0 t1 t2 t3 t4 t5 t6 x1p x1n pbias nbias na nb trimdac

* ---- reference stand-in: dV = 59.3 mV about 1.5 V, 15 kOhm a side ---------
vna   nas   0  {1.5 + 29.65m}                ; reference stand-in
vnb   nbs   0  {1.5 - 29.65m}
rna   nas   na 15k                           ; the reference block's output resistance
rnb   nbs   nb 15k
* The stand-in holds its level from the start of each ramp; the reference
* block's own start-up is not part of this bench.

* ---- bias lines' load from the other blocks (estimate) ---------------------
Cpb   pbias vdd   5p
Cnb   nbias 0     1p

.control
op
let idop = i(vx1p) - i(vx1n)
let id_op_ua = idop * 1e6
echo "id_op_ua = $&id_op_ua"
setplot const
let idc = op.idop
* band: Id_op/254, half a unit current and a quarter of a code step (Id_op
* is 127 units, and a code step moves two)
let band = abs(idc) / 254
let r = 0
let tr = 1u
while const.r < 2
  if const.r = 0
    tran 20n 200u
  else
    alterparam tramp=1m
    reset
    tran 200n 1.2m
    let const.tr = 1m
  end
  let e = i(vx1p) - i(vx1n) - const.idc
  let tm = time
  let n = length(tm)
  let k = n - 1
  let last = -1
  while k ge 0
    if tm[k] lt const.tr
      break
    end
    if abs(e[k]) gt const.band
      let last = k
      break
    end
    let k = k - 1
  end
  let ok = 1
  if last ge 0
    if last = n - 1
      let ok = 0
      let ts = tm[n-1] - const.tr
    else
      let ts = tm[last+1] - const.tr
    end
  else
    let ts = 0
  end
  let tsu = ts * 1e6
  if const.r = 0
    echo "settle_1us_us = $&tsu"
    echo "settled_1us = $&ok"
  else
    echo "settle_1ms_us = $&tsu"
    echo "settled_1ms = $&ok"
    let j = 0
    while tm[j] lt const.tr
      let j = j + 1
    end
    let eend = e[j] / const.idc * 100
    echo "err_end_1ms_pct = $&eend"
  end
  let const.r = const.r + 1
end
.endc
.end
