dac_noise: current noise of the trim DAC into x1p at code 127, and its gate-line filter
* ============================================================================
* dac_noise.sp - DAC and reference noise at code 127, reference bandwidth
* ============================================================================
.include cells/trimdac.sp

* ---- tolerances ------------------------------------------------------------
.options reltol=1e-5 abstol=1e-15

* ---- supplies and bias stand-in --------------------------------------------
Vdd  vdd   0     {vdd}
Vbb  vb    0     {vdd}
XMPB pbd   pbd   vb vb sg13_hv_pmos w=16u l=2u
Ipb  pbd   0     10u
* Vpac, between the stand-in's diode and the DAC's pbias, is the ac source
* and the .noise input.
Vpac pbias pbd   dc 0 ac 1
XMNB nbias nbias 0 0 sg13_hv_nmos w=8u l=2u
Inb  vb    nbias 10u

* ---- reference stand-in: dV = 59.3 mV about 1.5 V, 15 kOhm a side ---------
vna   nas   0  {1.5 + 29.65m}                ; reference stand-in
vnb   nbs   0  {1.5 - 29.65m}
rna   nas   na 15k                           ; the reference block's output resistance
rnb   nbs   nb 15k

* ---- code 127: every bit at vdd through 1 kOhm -----------------------------
Vt   t     0     {vdd}
Rt0  t     t0    1k
Rt1  t     t1    1k
Rt2  t     t2    1k
Rt3  t     t3    1k
Rt4  t     t4    1k
Rt5  t     t5    1k
Rt6  t     t6    1k

Vx1p x1p   0     0.85
Vx1n x1n   0     0.85
* noiseless CCVS of 1e12 V/A: v(sense) in V is the current into x1p in pA
Hs   sense 0     Vx1p 1e12

Xdut vdd   0     t0 t1 t2 t3 t4 t5 t6 x1p x1n pbias nbias na nb trimdac

.control
op
let ifs_ua = i(vx1p) * 1e6
echo "ifs_ua = $&ifs_ua"
* transfer pbias -> I(x1p): 12 points a decade from 0.1 Hz. Its lowest
* pole is the gate line's corner.
ac dec 12 0.1 1e6
let g = abs(v(sense))
let g0 = g[0]
let thr = 0.70711 * g0
let gf = real(frequency)
let k = 1
let att = 0
let fc_hz = 0
while k lt length(gf)
  if (g[k] lt thr) and (fc_hz eq 0)
    let a = (g[k-1] - thr) / (g[k-1] - g[k])
    let fc_hz = gf[k-1] * (gf[k] / gf[k-1]) ^ a
  end
  if abs(gf[k] / 1e5 - 1) lt 1e-3
    let att = g[k] / g0
  end
  let k = k + 1
end
let att_100k_db = 20*log10(att)
echo "fc_hz = $&fc_hz"
echo "att_100k_db = $&att_100k_db"
* noise: 10 points a decade from 1 Hz puts 10 Hz, 1 kHz and 100 kHz on the grid
noise v(sense) Vpac dec 10 1 1e6
setplot previous
let f = real(frequency)
let sp = onoise_spectrum
let n10 = 0
let n1k = 0
let n100k = 0
let k = 0
while k lt length(f)
  if abs(f[k] / 10 - 1) lt 1e-3
    let n10 = sp[k]
  end
  if abs(f[k] / 1e3 - 1) lt 1e-3
    let n1k = sp[k]
  end
  if abs(f[k] / 1e5 - 1) lt 1e-3
    let n100k = sp[k]
  end
  let k = k + 1
end
let in_100k_pa = n100k
let in_1k_pa = n1k
let in_10_pa = n10
* referred to the input with gm1 = 0.69 mS
let en_100k_nv = in_100k_pa * 1e-12 / 0.69e-3 * 1e9
echo "in_100k_pa = $&in_100k_pa"
echo "in_1k_pa = $&in_1k_pa"
echo "in_10_pa = $&in_10_pa"
echo "en_100k_nv = $&en_100k_nv"
.endc
.end
