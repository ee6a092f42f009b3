* ============================================================================
* cmfb.sp - output common-mode feedback amplifier of trimamp
* ============================================================================
* IHP SG13G2, sg13_hv MOS only, 3.0-3.6 V, -40..125 C. Hand-written.
* Ports:
*   vdd vss      supplies
*   vcms         the detector's midpoint (from the core)
*   vcmfb        gate/drain of the diode NMOS XMD1 that the core's M3b/M4b
*                mirror
*   pbias        from bias (diode PMOS w=16u l=2u at 10 uA)
*   nbias        part of the interface, not used by this cut (the error
*                amplifier is a PMOS pair, tail from pbias)
* Polarity: outputs up -> vcms up -> XM9 carries less -> vcmfb down ->
* M3b/M4b sink less -> x1 up -> outputs down.
* Loop at tt (schematic, benches/blocks/amp_cm.sp):
*   CM UGF       2.95 MHz
*   CM PM        70 deg; >= 66.7 deg at every corner
*   CM gain      90 dB at 10 Hz
* The output CM error is the CM current error over Gcm = 4*gm9/2
* ~ 0.15 mS, so the current ratios below are kept exact.

.subckt cmfb vdd vss vcms vcmfb pbias nbias

* ---- vref = vdd/2 ----------------------------------------------------------
* divider      two rhigh units of the detector's unit (w=1u l=200u),
*              570 kOhm, 5.8 uA at 3.3 V; same material, geometry and tc as
*              Rcm
XRREF1 vdd   vref  vss rhigh w=1u l=200u b=0 ; upper half of vref
XRREF2 vref  vss   vss rhigh w=1u l=200u b=0 ; lower half of vref

* ---- error amplifier: PMOS pair, tail 30 uA --------------------------------
* tail         3 x the pbias diode: 30 uA; cmfb = 30 + 5.8 = 36 uA <= 40;
*              VSD 0.44 V at ss_cold vs Vdsat 0.19 V
* pair         15 uA each at 1.5 uA/sq: gm9 = 88 uS (gm/Id 5.9), |VGS|
*              0.97 V tt; Gcm = 4 gm9/2 sets the CM UGF at ~3 MHz, a third
*              of the vcmfb pole; area 40 um^2: sigma(dVT) 1.0 mV, a vocm
*              sigma of ~1 mV
XM11   tc    pbias vdd vdd sg13_hv_pmos w=48u l=2u ng=3 ; tail, 30 uA
XM9    vcmfb vcms  tc  tc  sg13_hv_pmos w=20u l=2u ng=2 ; input at vcms: its current feeds the diode XMD1
XM10   nd2   vref  tc  tc  sg13_hv_pmos w=20u l=2u ng=2 ; input at vref, into the matched diode XMD2

* ---- diode loads: degenerated NMOS, 1/4 of the core's M3b/M4b --------------
* ratio        1/4 of M3b/M4b (w=48u, Rs 4.58 kOhm): w=12u l=2u with four of
*              Rs's rppd units in series (18.3 kOhm), so M3b/M4b carry
*              4 x 15 uA at the CM balance at every corner
* degeneration the same in the mirror keeps the ratio (59.3 / 14.9 uA at
*              tt), and bootstraps part of the gate capacitance on vcmfb
*              (pole estimated ~10 MHz, three times the CM UGF)
* XMD2         copies XMD1 so that XM9 and XM10 see the same drain voltage:
*              no systematic offset from the pair
XMD1   vcmfb vcmfb sd1 vss sg13_hv_nmos w=12u l=2u      ; diode, vcmfb = 1.17 V tt
XRD1A  sd1   d1a   vss     rppd         w=2u  l=35u b=0 ; RD1 unit 1 of 4 (Rs's unit)
XRD1B  d1a   d1b   vss     rppd         w=2u  l=35u b=0 ; RD1 unit 2 of 4
XRD1C  d1b   d1c   vss     rppd         w=2u  l=35u b=0 ; RD1 unit 3 of 4
XRD1D  d1c   vss   vss     rppd         w=2u  l=35u b=0 ; RD1 unit 4 of 4
XMD2   nd2   nd2   sd2 vss sg13_hv_nmos w=12u l=2u      ; matched diode on the vref side
XRD2A  sd2   d2a   vss     rppd         w=2u  l=35u b=0 ; RD2 unit 1 of 4
XRD2B  d2a   d2b   vss     rppd         w=2u  l=35u b=0 ; RD2 unit 2 of 4
XRD2C  d2b   d2c   vss     rppd         w=2u  l=35u b=0 ; RD2 unit 3 of 4
XRD2D  d2c   vss   vss     rppd         w=2u  l=35u b=0 ; RD2 unit 4 of 4

* ---- wire loads (estimates until the block is drawn) -----------------------
CWCMFB vcmfb vss   30f ; vcmfb to the core's M3b/M4b gates (~200 um)
CWCMS  vcms  vss   20f ; vcms from the core's detector (~150 um)
CWREF  vref  vss   5f  ; vref strap
CWTC   tc    vdd   5f  ; tail node strap

.ends cmfb
