dac_noise: current noise of the trim DAC into x1p at code 127, and its gate-line filter
* ============================================================================
* dac_noise.sp - DAC and reference noise at code 127, reference bandwidth
* ============================================================================
* Design-time bench of cells/trimdac.sp. Prints, at the corner:
*   in_100k_pa, in_1k_pa, in_10_pa   noise current density into x1p (pA/rtHz)
*                  at 100 kHz, 1 kHz and 10 Hz, code 127 (all 127 units to x1p):
*                  divider, replica, mirrors, diodes, gate-line resistor, units
*   en_100k_nv     in_100k_pa referred to the input with gm1 = 0.69 mS (nV/rtHz)
*   fc_hz          -3 dB corner of the reference-to-output transfer: an ac
*                  signal on pbias (the replica's tail), read as the current
*                  into x1p; the gate line's corner is the lowest pole in it
*   att_100k_db    that transfer at 100 kHz against its DC value (dB)
*   ifs_ua         full-scale current into x1p (a dead solution shows here)
* The current into x1p flows in Vx1p (0 V away from the held 0.85 V); a
* noiseless CCVS (1e12 V/A, bench-side) turns it into v(sense) in V = pA.
* Bias stand-in (bench only): ideal 10 uA into a diode PMOS w=16u l=2u (pbias)
* and a diode NMOS w=8u l=2u (nbias), on their own supply; Vpac is the ac
* (and .noise input) source between the PMOS diode and the DAC's pbias.
.include cells/trimdac.sp

* ---- tolerances ------------------------------------------------------------
.options reltol=1e-5 abstol=1e-15

* ---- supplies and bias stand-in --------------------------------------------
Vdd  vdd   0     {vdd}
Vbb  vb    0     {vdd}
XMPB pbd   pbd   vb vb sg13_hv_pmos w=16u l=2u
Ipb  pbd   0     10u
Vpac pbias pbd   dc 0 ac 1
XMNB nbias nbias 0 0 sg13_hv_nmos w=8u l=2u
Inb  vb    nbias 10u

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
Hs   sense 0     Vx1p 1e12

Xdut vdd   0     t0 t1 t2 t3 t4 t5 t6 x1p x1n pbias nbias trimdac

.control
op
let ifs_ua = i(vx1p) * 1e6
echo "ifs_ua = $&ifs_ua"
* transfer pbias -> I(x1p): 12 points a decade from 0.1 Hz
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
let en_100k_nv = in_100k_pa * 1e-12 / 0.69e-3 * 1e9
echo "in_100k_pa = $&in_100k_pa"
echo "in_1k_pa = $&in_1k_pa"
echo "in_10_pa = $&in_10_pa"
echo "en_100k_nv = $&en_100k_nv"
.endc
.end
