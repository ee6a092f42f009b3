* ============================================================================
* stage2.sp - second stage of trimamp with Miller compensation, hand-written
* ============================================================================
.subckt stage2 vdd vss x1p x1n outp outn pbias

* ---- common-source NMOS: 10 units a side, ABAB -----------------------------
* density      L=2u at 1.25 uA per um (8 um per 10 uA), the bias block's
*              K-pair unit, so that Rz*gm6 holds over the corners with the
*              real bias
* current      200 uA a side: gm6 = 1.59 mS, gm6/gm1 = 2.3
*              >= 2.5 (5 + 0.5 + 0.4 pF)/8 pF = 1.8
* x1           sits at VGS5 = 0.82 V tt (0.90 V ss_cold, 0.71 V ff_hot),
*              which sets the core loads' headroom
* unit         w=16u l=2u ng=2 (8u fingers), 20 uA; M5 and M6 are ten units
*              each, 160u in all as before, drawn in one row of 20 columns
*              that alternate M5, M6 from the left, so the row is mirrored
*              about the block's axis with M5 and M6 exchanged
XM5U1  outp x1p   vss vss sg13_hv_nmos w=16u l=2u ng=2 ; M5 unit, column 1
XM6U1  outn x1n   vss vss sg13_hv_nmos w=16u l=2u ng=2 ; M6 unit, column 2
XM5U2  outp x1p   vss vss sg13_hv_nmos w=16u l=2u ng=2 ; M5 unit, column 3
XM6U2  outn x1n   vss vss sg13_hv_nmos w=16u l=2u ng=2 ; M6 unit, column 4
XM5U3  outp x1p   vss vss sg13_hv_nmos w=16u l=2u ng=2 ; M5 unit, column 5
XM6U3  outn x1n   vss vss sg13_hv_nmos w=16u l=2u ng=2 ; M6 unit, column 6
XM5U4  outp x1p   vss vss sg13_hv_nmos w=16u l=2u ng=2 ; M5 unit, column 7
XM6U4  outn x1n   vss vss sg13_hv_nmos w=16u l=2u ng=2 ; M6 unit, column 8
XM5U5  outp x1p   vss vss sg13_hv_nmos w=16u l=2u ng=2 ; M5 unit, column 9
XM6U5  outn x1n   vss vss sg13_hv_nmos w=16u l=2u ng=2 ; M6 unit, column 10
XM5U6  outp x1p   vss vss sg13_hv_nmos w=16u l=2u ng=2 ; M5 unit, column 11
XM6U6  outn x1n   vss vss sg13_hv_nmos w=16u l=2u ng=2 ; M6 unit, column 12
XM5U7  outp x1p   vss vss sg13_hv_nmos w=16u l=2u ng=2 ; M5 unit, column 13
XM6U7  outn x1n   vss vss sg13_hv_nmos w=16u l=2u ng=2 ; M6 unit, column 14
XM5U8  outp x1p   vss vss sg13_hv_nmos w=16u l=2u ng=2 ; M5 unit, column 15
XM6U8  outn x1n   vss vss sg13_hv_nmos w=16u l=2u ng=2 ; M6 unit, column 16
XM5U9  outp x1p   vss vss sg13_hv_nmos w=16u l=2u ng=2 ; M5 unit, column 17
XM6U9  outn x1n   vss vss sg13_hv_nmos w=16u l=2u ng=2 ; M6 unit, column 18
XM5U10 outp x1p   vss vss sg13_hv_nmos w=16u l=2u ng=2 ; M5 unit, column 19
XM6U10 outn x1n   vss vss sg13_hv_nmos w=16u l=2u ng=2 ; M6 unit, column 20

* ---- PMOS loads: 10 units a side, ABAB -------------------------------------
* size         20 x the pbias diode (16u fingers, L=2u): 200 uA a side,
*              stage 2 = 400 uA <= 480 uA
* ro           ro8*Id ~ 275 V, so ro6 (~33 V/Id) and Rcm set the
*              second-stage gain (~45 dB)
* unit         w=32u l=2u ng=2 (16u fingers), 20 uA, in the columns of the
*              NMOS row above them: M7 over M5, M8 over M6
XM7U1  outp pbias vdd vdd sg13_hv_pmos w=32u l=2u ng=2 ; M7 unit, column 1
XM8U1  outn pbias vdd vdd sg13_hv_pmos w=32u l=2u ng=2 ; M8 unit, column 2
XM7U2  outp pbias vdd vdd sg13_hv_pmos w=32u l=2u ng=2 ; M7 unit, column 3
XM8U2  outn pbias vdd vdd sg13_hv_pmos w=32u l=2u ng=2 ; M8 unit, column 4
XM7U3  outp pbias vdd vdd sg13_hv_pmos w=32u l=2u ng=2 ; M7 unit, column 5
XM8U3  outn pbias vdd vdd sg13_hv_pmos w=32u l=2u ng=2 ; M8 unit, column 6
XM7U4  outp pbias vdd vdd sg13_hv_pmos w=32u l=2u ng=2 ; M7 unit, column 7
XM8U4  outn pbias vdd vdd sg13_hv_pmos w=32u l=2u ng=2 ; M8 unit, column 8
XM7U5  outp pbias vdd vdd sg13_hv_pmos w=32u l=2u ng=2 ; M7 unit, column 9
XM8U5  outn pbias vdd vdd sg13_hv_pmos w=32u l=2u ng=2 ; M8 unit, column 10
XM7U6  outp pbias vdd vdd sg13_hv_pmos w=32u l=2u ng=2 ; M7 unit, column 11
XM8U6  outn pbias vdd vdd sg13_hv_pmos w=32u l=2u ng=2 ; M8 unit, column 12
XM7U7  outp pbias vdd vdd sg13_hv_pmos w=32u l=2u ng=2 ; M7 unit, column 13
XM8U7  outn pbias vdd vdd sg13_hv_pmos w=32u l=2u ng=2 ; M8 unit, column 14
XM7U8  outp pbias vdd vdd sg13_hv_pmos w=32u l=2u ng=2 ; M7 unit, column 15
XM8U8  outn pbias vdd vdd sg13_hv_pmos w=32u l=2u ng=2 ; M8 unit, column 16
XM7U9  outp pbias vdd vdd sg13_hv_pmos w=32u l=2u ng=2 ; M7 unit, column 17
XM8U9  outn pbias vdd vdd sg13_hv_pmos w=32u l=2u ng=2 ; M8 unit, column 18
XM7U10 outp pbias vdd vdd sg13_hv_pmos w=32u l=2u ng=2 ; M7 unit, column 19
XM8U10 outn pbias vdd vdd sg13_hv_pmos w=32u l=2u ng=2 ; M8 unit, column 20

* ---- Miller compensation, per side: x1 - Rz - nz - Cc - out ----------------
* Cc           8.0 pF (cmim 73u x 73u, 1.5 fF/um^2): gm1/(2 pi Cc)
*              = 13.7 MHz; bottom plate (MINUS) at the output, whose 5 pF
*              swamps its parasitic
* Rz           at the x1 side; two rppd unit segments (Rb's unit, 0.97 kOhm
*              each): Rz*gm6 about 3 at tt and above 2.4 at every corner
*              (>= 1: no RHP zero)
* zero         LHP near 15 MHz. One segment left too little phase margin
*              (56 deg tt, 48 deg ff_cold): the input pole of the large
*              pair behind the bridge's 2.5 kOhm sits near 35 MHz
XRZP1 x1p  nzp1  vss rppd     w=1u  l=3.5u b=0 ; Rz outp side, segment 1
XRZP2 nzp1 nzp   vss rppd     w=1u  l=3.5u b=0 ; Rz outp side, segment 2
XCCP  nzp  outp      cap_cmim w=73u l=73u      ; Cc outp side, 8.0 pF
XRZN1 x1n  nzn1  vss rppd     w=1u  l=3.5u b=0 ; Rz outn side, segment 1
XRZN2 nzn1 nzn   vss rppd     w=1u  l=3.5u b=0 ; Rz outn side, segment 2
XCCN  nzn  outn      cap_cmim w=73u l=73u      ; Cc outn side, 8.0 pF

.ends stage2
