* ============================================================================
* cmfb.sp - output common-mode feedback amplifier of trimamp
* ============================================================================
.subckt cmfb vdd vss vcms vcmfb pbias nbias

* ---- vref = vdd/2 ----------------------------------------------------------
* divider      two rhigh units of the detector's unit (w=1u l=200u),
*              570 kOhm, 5.8 uA at 3.3 V; same material, geometry and tc as
*              Rcm
* dummies      one bar outside each divider bar, both ends and body at vss
XRREF1 vdd   vref  vss rhigh w=1u l=200u b=0 ; upper half of vref
XRREF2 vref  vss   vss rhigh w=1u l=200u b=0 ; lower half of vref
XRDM1  vss   vss   vss rhigh w=1u l=200u b=0 ; dummy bar beside XRREF1
XRDM2  vss   vss   vss rhigh w=1u l=200u b=0 ; dummy bar beside XRREF2

* ---- error amplifier: PMOS pair, tail 30 uA --------------------------------
* tail         3 x the pbias diode: 30 uA; cmfb = 30 + 5.8 = 36 uA <= 40;
*              VSD 0.44 V at ss_cold vs Vdsat 0.19 V
* pair         15 uA each at 1.5 uA/sq: gm9 = 88 uS (gm/Id 5.9), |VGS|
*              0.97 V tt; Gcm = 4 gm9/2 sets the CM UGF at ~3 MHz, a third
*              of the vcmfb pole; area 40 um^2: sigma(dVT) 1.0 mV, a vocm
*              sigma of ~1 mV
* units        each side is two w=10u l=2u units (the 10u fingers of w=20u
*              ng=2), drawn D A B B A D: A = XM9, B = XM10, D = dummy
XM11   tc    pbias vdd vdd sg13_hv_pmos w=48u l=2u ng=3 ; tail, 30 uA
XM9U1  vcmfb vcms  tc  tc  sg13_hv_pmos w=10u l=2u      ; XM9 unit 1 (col 1): input at vcms, feeds the diode XMD1
XM10U1 nd2   vref  tc  tc  sg13_hv_pmos w=10u l=2u      ; XM10 unit 1 (col 2): input at vref, into the matched diode XMD2
XM10U2 nd2   vref  tc  tc  sg13_hv_pmos w=10u l=2u      ; XM10 unit 2 (col 3)
XM9U2  vcmfb vcms  tc  tc  sg13_hv_pmos w=10u l=2u      ; XM9 unit 2 (col 4)
* dummies      the units' size, gate at vdd (off); drain, source and bulk at
*              tc, the pair's well
XMDU1  tc    vdd   tc  tc  sg13_hv_pmos w=10u l=2u      ; dummy, col 0
XMDU2  tc    vdd   tc  tc  sg13_hv_pmos w=10u l=2u      ; dummy, col 5

* ---- diode loads: degenerated NMOS, 1/4 of the core's M3b/M4b --------------
* ratio        1/4 of M3b/M4b (w=48u over Rs, two rppd bars w=4u l=35u,
*              17.5 squares): w=12u l=2u over four rppd bars w=2u l=35u in
*              series (70 squares, 18.3 kOhm), so M3b/M4b carry
*              4 x 15 uA at the CM balance at every corner; kept exact
*              because the output CM error is the CM current error over
*              Gcm = 4 gm9/2 (~0.15 mS)
* degeneration the same in the mirror keeps the ratio (59.3 / 14.9 uA at
*              tt), and bootstraps part of the gate capacitance on vcmfb
*              (pole estimated ~10 MHz, three times the CM UGF)
* XMD2         copies XMD1 so that XM9 and XM10 see the same drain voltage:
*              no systematic offset from the pair
XMD1   vcmfb vcmfb sd1 vss sg13_hv_nmos w=12u l=2u      ; diode, vcmfb = 1.17 V tt
XRD1A  sd1   d1a   vss     rppd         w=2u  l=35u b=0 ; RD1 bar 1 of 4
XRD1B  d1a   d1b   vss     rppd         w=2u  l=35u b=0 ; RD1 unit 2 of 4
XRD1C  d1b   d1c   vss     rppd         w=2u  l=35u b=0 ; RD1 unit 3 of 4
XRD1D  d1c   vss   vss     rppd         w=2u  l=35u b=0 ; RD1 unit 4 of 4
XMD2   nd2   nd2   sd2 vss sg13_hv_nmos w=12u l=2u      ; matched diode on the vref side
XRD2A  sd2   d2a   vss     rppd         w=2u  l=35u b=0 ; RD2 unit 1 of 4
XRD2B  d2a   d2b   vss     rppd         w=2u  l=35u b=0 ; RD2 unit 2 of 4
XRD2C  d2b   d2c   vss     rppd         w=2u  l=35u b=0 ; RD2 unit 3 of 4
XRD2D  d2c   vss   vss     rppd         w=2u  l=35u b=0 ; RD2 unit 4 of 4

.ends cmfb
