* ============================================================================
* bias.sp - beta-multiplier constant-gm bias, rppd Rb, start-up
* ============================================================================

.subckt bias vdd vss pbias nbias

* ---- K-pair (NMOS, L=2u at the density of stage 2's M5/M6) -----------------
* unit         10 uA in 8u/2u = 1.25 uA/um, 2.5 uA/sq: M5/M6's density,
*              so that gm6*Rz tracks gm1(unit)*Rb
* L=2u         for ro (ro*Id ~ 33 V); sigma(VT) = 7 mV*um/sqrt(16 um^2)
*              = 1.75 mV
* K = 4        four copies of the unit, each its own instance (own mismatch
*              draw, common-centroid with XM1 in the layout); sigma(VT) of
*              the four 0.9 mV
XM1  nbias nbias vss   vss sg13_hv_nmos w=8u l=2u ; unit, diode: Iref
XM2A pbias nbias nr    vss sg13_hv_nmos w=8u l=2u ; K unit 1 of 4
XM2B pbias nbias nr    vss sg13_hv_nmos w=8u l=2u ; K unit 2 of 4
XM2C pbias nbias nr    vss sg13_hv_nmos w=8u l=2u ; K unit 3 of 4
XM2D pbias nbias nr    vss sg13_hv_nmos w=8u l=2u ; K unit 4 of 4
* dummies      the unit's size at the row ends (D A A M A A D), tied off at vss
XMD1 vss   vss   vss   vss sg13_hv_nmos w=8u l=2u ; dummy, left end
XMD2 vss   vss   vss   vss sg13_hv_nmos w=8u l=2u ; dummy, right end

* ---- PMOS mirror (L=2u) ----------------------------------------------------
* size         10 uA in 16 um: 1.25 uA/sq, W=16u L=2u as the interface
*              fixes; sigma(VT) = 4.5 mV*um/sqrt(32 um^2) = 0.8 mV
XP1  nbias pbias vdd   vdd sg13_hv_pmos w=16u l=2u ; feeds the unit diode XM1
XP2  pbias pbias vdd   vdd sg13_hv_pmos w=16u l=2u ; diode (port pbias), K side
* layout       each drawn as two 8 um halves, D P1 P2 P2 P1 D; dummies of
*              one half's size at the row ends, tied off at vdd
XPD1 vdd   vdd   vdd   vdd sg13_hv_pmos w=8u  l=2u ; dummy, left end
XPD2 vdd   vdd   vdd   vdd sg13_hv_pmos w=8u  l=2u ; dummy, right end

* ---- Rb: N = 11 unit segments rppd w=1u l=3.5u b=0 in series (bulk vss) ----
* unit         stage 2's Rz, must not change: 0.969 kOhm each at tt
* N = 11       Rb = 10.66 kOhm: Iref = 10.49 uA at tt; N = 12 gives
*              9.18 uA (scratch sweep): 11 is the nearer to 10 uA
XR1  nr    r1    vss   rppd w=1u l=3.5u b=0 ; Rb segment 1 of 11
XR2  r1    r2    vss   rppd w=1u l=3.5u b=0
XR3  r2    r3    vss   rppd w=1u l=3.5u b=0
XR4  r3    r4    vss   rppd w=1u l=3.5u b=0
XR5  r4    r5    vss   rppd w=1u l=3.5u b=0
XR6  r5    r6    vss   rppd w=1u l=3.5u b=0
XR7  r6    r7    vss   rppd w=1u l=3.5u b=0
XR8  r7    r8    vss   rppd w=1u l=3.5u b=0
XR9  r8    r9    vss   rppd w=1u l=3.5u b=0
XR10 r9    r10   vss   rppd w=1u l=3.5u b=0
XR11 r10   vss   vss   rppd w=1u l=3.5u b=0 ; Rb segment 11 of 11
* dummies      one bar each side of the eleven, both ends at vss
XRD1 vss   vss   vss   rppd w=1u l=3.5u b=0 ; dummy bar, left
XRD2 vss   vss   vss   rppd w=1u l=3.5u b=0 ; dummy bar, right

* ---- start-up --------------------------------------------------------------
* XSU          weak pull-up of ns, always on (gate at vss): W=0.3u (minimum)
*              and L=40u for 0.75 uA at tt, 1.2 uA at ff_cold 3.6 V,
*              0.42 uA at ss_hot 3.0 V (measured, drain at 50 mV): the only
*              steady draw of the start-up
* XSK          release: a unit mirror of nbias (8u/2u, sinks up to Iref =
*              8..15 uA, seven times the pull-up or more at every corner),
*              so ns falls to 4..11 mV as soon as the bias runs
XSU  ns    vss   vdd   vdd sg13_hv_pmos w=0.3u l=40u ; pull-up, 0.75 uA tt
XSK  ns    nbias vss   vss sg13_hv_nmos w=8u   l=2u  ; release, unit mirror of nbias
* injector from pbias to nbias: W/L = 1 gives ~100 uA at VGS ~ 2 V, enough to
* pull the 5 pF on pbias down in well under 1 us; running, VGS = ns - nbias
* = -0.8 V leaves fA (istartup 3e-9 uA at tt, 7e-8 uA at ff_hot)
XSI pbias ns nbias vss sg13_hv_nmos w=1u l=1u

.ends bias
