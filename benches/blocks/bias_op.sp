bias_op: operating point of the beta-multiplier bias, loaded by its mirror checks
* ============================================================================
* bias_op.sp - operating point of the bias, mirror checks
* ============================================================================
.include cells/bias.sp

* ---- supply, the cell ------------------------------------------------------
Vdd   vdd   0     {vdd}
* ammeter of the cell's own supply pin
Vidd  vdd   vddc  0
Xdut  vddc  0     pbias nbias bias

* ---- mirror checks, gate loads ---------------------------------------------
* mirror checks and the gate loads the bias will drive
XMN   nd    nbias 0 0 sg13_hv_nmos w=8u l=2u
Vn    nd    0     1.0
XMP   pd    pbias vdd vdd sg13_hv_pmos w=16u l=2u
Vp    pd    0     1.65
* PMOS gates load pbias towards their sources (vdd), NMOS gates towards vss
Cp    pbias vdd   5p
Cn    nbias 0     2p

* ---- replicas (bench side only) --------------------------------------------
* signoff renumbers the cell's devices, so each inner current is read from a
* replica whose terminals copy the cell's nodes through ideal VCVS. A replica
* draws its own mismatch, so under --samples it is a nominal device at the
* sample's node voltages.
* replica of the unit: gate and drain copy nbias; ac 1 on the gate only gives gm
Eu_g  ug0   0     nbias 0 1
Vu_ac ug    ug0   dc 0 ac 1
Eu_d  ud0   0     nbias 0 1
Vu_i  ud0   ud    0
XRU   ud    ug    0 0 sg13_hv_nmos w=8u l=2u
* replica of the K device: drain pbias, gate nbias, source the top of Rb
Ek_d  kd0   0     pbias 0 1
Vk_i  kd0   kd    0
Ek_g  kg    0     nbias 0 1
Ek_s  ks    0     xdut.nr 0 1
XRK   kd    kg    ks 0 sg13_hv_nmos w=8u l=2u m=4
* replica of the start-up injector: drain pbias, gate ns, source nbias
Es_d  sd0   0     pbias 0 1
Vs_i  sd0   sd    0
Es_g  sg    0     xdut.ns 0 1
Es_s  ss    0     nbias 0 1
XRS   sd    sg    ss 0 sg13_hv_nmos w=1u l=1u

.control
* gm of the unit first: the ac probe on the replica's gate
ac lin 1 1 1
let gm = real(i(vu_i))
op
let gm_us = ac1.gm * 1e6
let iref_ua = i(vu_i) * 1e6
let ik_ua = i(vk_i) * 1e6
let istartup_ua = abs(i(vs_i)) * 1e6
let inmirror_ua = -i(vn) * 1e6
let ipmirror_ua = i(vp) * 1e6
let idd_ua = i(vidd) * 1e6
let rb_kohm = v(xdut.nr) / i(vk_i) * 1e-3
let gmrb = gm_us * rb_kohm * 1e-3
let vnbias_v = v(nbias)
let vpbias_v = v(pbias)
let vns_v = v(xdut.ns)
* a dead (zero-current) solution is printed as it is, and fails its figures
echo "iref_ua = $&iref_ua"
echo "ik_ua = $&ik_ua"
echo "inmirror_ua = $&inmirror_ua"
echo "ipmirror_ua = $&ipmirror_ua"
echo "istartup_ua = $&istartup_ua"
echo "idd_ua = $&idd_ua"
echo "vnbias_v = $&vnbias_v"
echo "vpbias_v = $&vpbias_v"
echo "vns_v = $&vns_v"
echo "gm_us = $&gm_us"
echo "rb_kohm = $&rb_kohm"
echo "gmrb = $&gmrb"
.endc
.end
