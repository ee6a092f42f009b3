* ============================================================================
* stage2.sp - second stage of trimamp, Miller compensation
* ============================================================================
* IHP SG13G2, sg13_hv MOS only, 3.0-3.6 V, -40..125 C. Hand-written.
* Ports:
*   vdd vss      supplies
*   x1p x1n      from the core (first-stage outputs)
*   outp outn    amplifier outputs (5 pF each in the benches)
*   pbias        from bias (diode PMOS w=16u l=2u at 10 uA)
* Polarity: common source, x1p up -> outp down. Cc + Rz run from outp to
* x1p and from outn to x1n.
* Figures: tt, schematic, benches/blocks/amp_ac.sp (bias stand-in) unless
* said.

.subckt stage2 vdd vss x1p x1n outp outn pbias

* ---- common-source NMOS ----------------------------------------------------
* density      L=2u at 1.25 uA per um (8 um per 10 uA), the bias block's
*              K-pair unit, so that Rz*gm6 holds over the corners with the
*              real bias
* current      200 uA a side: gm6 = 1.59 mS, gm6/gm1 = 2.3
*              >= 2.5 (5 + 0.5 + 0.4 pF)/8 pF = 1.8
* x1           sits at VGS5 = 0.82 V tt (0.90 V ss_cold, 0.71 V ff_hot),
*              which sets the core loads' headroom
XM5   outp x1p   vss vss sg13_hv_nmos w=160u l=2u ng=20 ; 200 uA, 8u fingers as the K-pair unit
XM6   outn x1n   vss vss sg13_hv_nmos w=160u l=2u ng=20 ; 200 uA, x1n -> outn

* ---- PMOS loads ------------------------------------------------------------
* size         20 x the pbias diode (16u fingers, L=2u): 200 uA a side,
*              stage 2 = 400 uA <= 480 uA
* ro           ro8*Id ~ 275 V, so ro6 (~33 V/Id) and Rcm set the
*              second-stage gain (~45 dB)
XM7   outp pbias vdd vdd sg13_hv_pmos w=320u l=2u ng=20 ; load outp, 200 uA
XM8   outn pbias vdd vdd sg13_hv_pmos w=320u l=2u ng=20 ; load outn, 200 uA

* ---- Miller compensation, per side: x1 - Rz - nz - Cc - out ----------------
* Cc           8.0 pF (cmim 73u x 73u, 1.5 fF/um^2): gm1/(2 pi Cc)
*              = 13.7 MHz; bottom plate (MINUS) at the output, whose 5 pF
*              swamps its parasitic
* Rz           at the x1 side; two rppd unit segments (Rb's unit, 0.97 kOhm
*              each): Rz*gm6 = 3.1 tt, >= 2.8 at every corner (>= 1: no
*              RHP zero)
* zero         LHP near 15 MHz: PM 73 deg and UGF 17 MHz at tt, 63 deg at
*              ff_cold; one segment gave PM 56 deg tt, 48 deg ff_cold, as
*              the input pole of the large pair behind the bridge's
*              2.5 kOhm sits near 35 MHz
XRZP1 x1p  nzp1  vss rppd     w=1u  l=3.5u b=0 ; Rz outp side, segment 1
XRZP2 nzp1 nzp   vss rppd     w=1u  l=3.5u b=0 ; Rz outp side, segment 2
XCCP  nzp  outp      cap_cmim w=73u l=73u      ; Cc outp side, 8.0 pF
XRZN1 x1n  nzn1  vss rppd     w=1u  l=3.5u b=0 ; Rz outn side, segment 1
XRZN2 nzn1 nzn   vss rppd     w=1u  l=3.5u b=0 ; Rz outn side, segment 2
XCCN  nzn  outn      cap_cmim w=73u l=73u      ; Cc outn side, 8.0 pF

* ---- wire loads (estimates until the block is drawn) -----------------------
CWX1P x1p  vss   20f ; x1p from the core to M5 and Rz (~100 um)
CWX1N x1n  vss   20f ; x1n from the core to M6 and Rz (~100 um)
CWOP  outp vss   50f ; outp across M5/M7, Cc and to the core's detector (~250 um)
CWON  outn vss   50f ; outn across M6/M8, Cc and to the core's detector (~250 um)
CWNZP nzp  vss   5f  ; Rz to Cc strap, outp side
CWNZN nzn  vss   5f  ; Rz to Cc strap, outn side

.ends stage2
