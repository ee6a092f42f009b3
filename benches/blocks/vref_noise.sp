vref_noise: noise density of dV with the replica's load
* ============================================================================
* vref_noise.sp - noise of dV at 1 kHz and 100 kHz, replica load
* ============================================================================
.include cells/vref.sp
.include benches/blocks/vref_load.sp

* ---- tolerances ------------------------------------------------------------
.options reltol=1e-5 abstol=1e-15

* ---- supply, the cell, its load --------------------------------------------
Vdd   vdd   0     dc {vdd} ac 1
Xdut  vdd   0     na nb vref
Xload vdd   0     na nb vref_load

* ---- bar meter -------------------------------------------------------------
Vbar  bar   0     1
XRBAR bar   0     0     rppd w=1u l=28.7u b=0

.control
* core current: the current in R2 (21.5 bars), both sides of the core
op
let rbar = -1/i(vbar)
let icore_ua = v(xdut.e)/(21.5*rbar)*1e6
let dv_mv = (v(na)-v(nb))*1e3
echo "icore_ua = $&icore_ua"
echo "dv_mv = $&dv_mv"
* one point a decade in the summary keeps each device's share in noise1
noise v(na,nb) vdd dec 10 100 1meg 1
setplot noise1
let f = frequency
let vn = onoise_spectrum
* R_mid's bars (three strings of six): their own share, to show that the
* bars make noise
let vrm2 = 0*f
let vrm2 = vrm2 + onoise_n.xdut.xrm1_1.nr1^2 + onoise_n.xdut.xrm1_2.nr1^2 + onoise_n.xdut.xrm1_3.nr1^2 + onoise_n.xdut.xrm1_4.nr1^2 + onoise_n.xdut.xrm1_5.nr1^2 + onoise_n.xdut.xrm1_6.nr1^2
let vrm2 = vrm2 + onoise_n.xdut.xrm2_1.nr1^2 + onoise_n.xdut.xrm2_2.nr1^2 + onoise_n.xdut.xrm2_3.nr1^2 + onoise_n.xdut.xrm2_4.nr1^2 + onoise_n.xdut.xrm2_5.nr1^2 + onoise_n.xdut.xrm2_6.nr1^2
let vrm2 = vrm2 + onoise_n.xdut.xrm3_1.nr1^2 + onoise_n.xdut.xrm3_2.nr1^2 + onoise_n.xdut.xrm3_3.nr1^2 + onoise_n.xdut.xrm3_4.nr1^2 + onoise_n.xdut.xrm3_5.nr1^2 + onoise_n.xdut.xrm3_6.nr1^2
let vrm = sqrt(vrm2)
let n = length(f)
let i = 0
while i lt n
  if abs(f[i]/1e3 - 1) lt 1e-3
    let vn_1k = vn[i]*1e9
  end
  if abs(f[i]/1e5 - 1) lt 1e-3
    let vn_100k = vn[i]*1e9
    let vrm_100k = vrm[i]*1e9
  end
  let i = i + 1
end
echo "noise_1k_nv = $&vn_1k"
echo "noise_100k_nv = $&vn_100k"
echo "noise_rmid_100k_nv = $&vrm_100k"
.endc
.end
