bias: reference current after a 1 us supply ramp, macro's mirror loads
* ============================================================================
* bias.sp - bias current of the block alone after a supply ramp
* ============================================================================
.include cells/bias.sp
.include benches/lib/rig.sp

* ---- supply ramp, the cell -------------------------------------------------
* The run starts from vdd = 0, so the zero-current state of the beta
* multiplier is where it begins: a start-up that fails leaves ib_ua at zero.
vdd   vdd   0     pwl(0 0 1u {vdd})
vidd  vdd   vddc  0
xdut  vddc  0     pbias nbias bias
edr   dr    0     vdd 0 0.5

* ---- pbias loads: the macro's mirrors, drains at vdd/2 ---------------------
XMLC  dr    pbias vdd vdd sg13_hv_pmos w=224u l=2u ng=14   ; core M0
XMLP  dr    pbias vdd vdd sg13_hv_pmos w=320u l=2u ng=20   ; stage2 M7
XMLN  dr    pbias vdd vdd sg13_hv_pmos w=320u l=2u ng=20   ; stage2 M8
XMLF  dr    pbias vdd vdd sg13_hv_pmos w=48u  l=2u ng=3    ; cmfb M11
XMLD11 d11  pbias vdd vdd sg13_hv_pmos w=16u  l=2u         ; trimdac replica tail, 3 x 3 stack
XMLD12 d12  pbias d11 vdd sg13_hv_pmos w=16u  l=2u
XMLD13 dr   pbias d12 vdd sg13_hv_pmos w=16u  l=2u
XMLD21 d21  pbias vdd vdd sg13_hv_pmos w=16u  l=2u
XMLD22 d22  pbias d21 vdd sg13_hv_pmos w=16u  l=2u
XMLD23 dr   pbias d22 vdd sg13_hv_pmos w=16u  l=2u
XMLD31 d31  pbias vdd vdd sg13_hv_pmos w=16u  l=2u
XMLD32 d32  pbias d31 vdd sg13_hv_pmos w=16u  l=2u
XMLD33 dr   pbias d32 vdd sg13_hv_pmos w=16u  l=2u
XMLT  dr    pbias vdd vdd sg13_hv_pmos w=16u  l=2u         ; cmp tail
XMLRC dr    pbias vdd vdd sg13_hv_pmos w=2u   l=2u         ; ready: vlow load
XMLRB dr    pbias vdd vdd sg13_hv_pmos w=1.6u l=2u         ; ready: vbs mirror
XMLRT dr    pbias vdd vdd sg13_hv_pmos w=0.3u l=8u         ; ready: timer

* ---- nbias loads: the core's fixed loads, drains at vdd/2 ------------------
XMLA  dr    nbias 0   0   sg13_hv_nmos w=34u  l=8u ng=2    ; core M3A
XMLB  dr    nbias 0   0   sg13_hv_nmos w=34u  l=8u ng=2    ; core M4A

* ---- reading: a replica of the unit diode ----------------------------------
* The replica's gate and drain copy nbias, so it carries XM1's current.
erd   rd0   0     nbias 0 1
vrd   rd0   rd    0
XMR   rd    nbias 0   0   sg13_hv_nmos w=8u   l=2u
xrb   rb    rbmeter

* ---- options ---------------------------------------------------------------
.options method=gear reltol=1e-4

.control
save i(vrd) i(vidd) v(xdut.nr) v(rb) v(nbias) v(pbias)
tran 0.1u 50u
let n = length(time)
let ib_ua = i(vrd)[n-1] * 1e6
let ib_nr_ua = v(xdut.nr)[n-1] / v(rb)[n-1]
let idd_ua = i(vidd)[n-1] * 1e6
let vnbias_v = v(nbias)[n-1]
let vpbias_v = v(pbias)[n-1]
echo "ib_ua = $&ib_ua"
echo "ib_nr_ua = $&ib_nr_ua"
echo "idd_ua = $&idd_ua"
echo "vnbias_v = $&vnbias_v"
echo "vpbias_v = $&vpbias_v"
.endc
.end
