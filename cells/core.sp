* ============================================================================
* core.sp - first stage of trimamp, with the output CM detector
* ============================================================================
.subckt core vdd vss inp inn x1p x1n pbias nbias vcmfb outp outn vcms

* ---- tail ------------------------------------------------------------------
* M0           14 x the pbias diode (16u fingers, L=2u): 140 uA, stage 1
*              <= 160 uA
* VSD          0.84 V tt, 0.58 V at ss_cold vs Vdsat 0.19 V
XM0    tail pbias vdd  vdd  sg13_hv_pmos w=224u l=2u ng=14 ; 140 uA: 14 x pbias diode

* ---- input pair: 2 x 4 common-centroid units, each its own instance --------
* array        4 rows x 6 columns, A = M1 (inp, drain x1p), B = M2 (inn,
*              drain x1n), D = dummy:
*              D D D D D D / D A B B A D / D B A A B D / D D D D D D
*              row 1: M1U1 M2U1 M2U2 M1U2; row 2: M2U3 M1U3 M1U4 M2U4
* unit         w=80u l=2u at 17.5 uA (0.44 uA/sq)
* gm/Id        9.8 tt (7.8 ss_hot, 11.8 ff_cold), <= 12: strong enough
*              inversion for gm1 to follow the bias
* gm1          0.69 mS a side
* area         640 um^2 a side (>= 150) for flicker
* flicker      1.45 nV a side at 100 kHz (pair)
* sigma(VT)    0.18 mV a side
* bulk         at the tail (own n-well): no body effect, |VGS1| 0.79 V tt
XM1U1  x1p  inp   tail tail sg13_hv_pmos w=80u l=2u ng=4 ; M1 unit 1 (row 1, col 1)
XM2U1  x1n  inn   tail tail sg13_hv_pmos w=80u l=2u ng=4 ; M2 unit 1 (row 1, col 2)
XM2U2  x1n  inn   tail tail sg13_hv_pmos w=80u l=2u ng=4 ; M2 unit 2 (row 1, col 3)
XM1U2  x1p  inp   tail tail sg13_hv_pmos w=80u l=2u ng=4 ; M1 unit 2 (row 1, col 4)
XM2U3  x1n  inn   tail tail sg13_hv_pmos w=80u l=2u ng=4 ; M2 unit 3 (row 2, col 1)
XM1U3  x1p  inp   tail tail sg13_hv_pmos w=80u l=2u ng=4 ; M1 unit 3 (row 2, col 2)
XM1U4  x1p  inp   tail tail sg13_hv_pmos w=80u l=2u ng=4 ; M1 unit 4 (row 2, col 3)
XM2U4  x1n  inn   tail tail sg13_hv_pmos w=80u l=2u ng=4 ; M2 unit 4 (row 2, col 4)
* dummies      the units' size, tied off: gate at vdd (VSG -0.8 V, off);
*              drain, source and bulk at the tail (the pair's well, so no
*              junction is forward)
XMDU1  tail vdd   tail tail sg13_hv_pmos w=80u l=2u ng=4 ; dummy row 0, col 0
XMDU2  tail vdd   tail tail sg13_hv_pmos w=80u l=2u ng=4 ; dummy row 0, col 1
XMDU3  tail vdd   tail tail sg13_hv_pmos w=80u l=2u ng=4 ; dummy row 0, col 2
XMDU4  tail vdd   tail tail sg13_hv_pmos w=80u l=2u ng=4 ; dummy row 0, col 3
XMDU5  tail vdd   tail tail sg13_hv_pmos w=80u l=2u ng=4 ; dummy row 0, col 4
XMDU6  tail vdd   tail tail sg13_hv_pmos w=80u l=2u ng=4 ; dummy row 0, col 5
XMDU7  tail vdd   tail tail sg13_hv_pmos w=80u l=2u ng=4 ; dummy row 1, col 0
XMDU8  tail vdd   tail tail sg13_hv_pmos w=80u l=2u ng=4 ; dummy row 1, col 5
XMDU9  tail vdd   tail tail sg13_hv_pmos w=80u l=2u ng=4 ; dummy row 2, col 0
XMDU10 tail vdd   tail tail sg13_hv_pmos w=80u l=2u ng=4 ; dummy row 2, col 5
XMDU11 tail vdd   tail tail sg13_hv_pmos w=80u l=2u ng=4 ; dummy row 3, col 0
XMDU12 tail vdd   tail tail sg13_hv_pmos w=80u l=2u ng=4 ; dummy row 3, col 1
XMDU13 tail vdd   tail tail sg13_hv_pmos w=80u l=2u ng=4 ; dummy row 3, col 2
XMDU14 tail vdd   tail tail sg13_hv_pmos w=80u l=2u ng=4 ; dummy row 3, col 3
XMDU15 tail vdd   tail tail sg13_hv_pmos w=80u l=2u ng=4 ; dummy row 3, col 4
XMDU16 tail vdd   tail tail sg13_hv_pmos w=80u l=2u ng=4 ; dummy row 3, col 5

* ---- loads, fixed part: nbias mirror ---------------------------------------
* gate         the nbias diode's voltage (2.5 uA/sq): 12.1 uA, gm 88 uS
*              (0.13 of gm1)
* L=8u         for area (272 um^2): flicker 0.55 nV at 100 kHz and 0.13 x
*              0.6 mV of offset at the input
* W            sets the share that M3b need not carry: 71.4 - 4 x 15 uA;
*              34u puts vocm at -0.8..+3.7 mV over the corners
* halves       each load as two halves of w=17u, drawn ABBA about the axis
XM3A1  x1p  nbias vss  vss  sg13_hv_nmos w=17u l=8u ; fixed load, x1p, half 1
XM3A2  x1p  nbias vss  vss  sg13_hv_nmos w=17u l=8u ; fixed load, x1p, half 2
XM4A1  x1n  nbias vss  vss  sg13_hv_nmos w=17u l=8u ; fixed load, x1n, half 1
XM4A2  x1n  nbias vss  vss  sg13_hv_nmos w=17u l=8u ; fixed load, x1n, half 2

* ---- loads, CM-controlled part: vcmfb mirror, source-degenerated -----------
* ratio        4 x cmfb's diode XMD1 (w=12u l=2u over four rppd bars w=2u
*              l=35u, 70 squares) with 1/4 of its squares: 4 x 15 uA =
*              60 uA at the CM balance
* Rs           4.58 kOhm (gm*Rs = 2.15): gm3b 0.47 -> 0.15 mS, so gm3/gm1
*              = 0.35 at tt (0.30..0.40 over the corners) for noise and
*              offset, and the load's flicker cut by 3
* headroom     I*Rs = 0.28 V at tt (VDS 0.55 V vs Vdsat 0.22 V), bounded
*              by the worst headroom, ff_hot with the real bias (+50%
*              current): VDS 0.40 V vs Vdsat 0.30 V
* W=48u        1.25 uA/um, 96 um^2, for flicker 1.3 nV; wider loads vcmfb
*              and lowers the CM loop's second pole
* Rs area      two bars w=4u l=35u in series a side (17.5 squares, 280
*              um^2): sigma(R) 0.095 %. Rs's mismatch reaches the input as
*              I*(gs Rs/(1 + gs Rs))/gm1, which grows with temperature: one
*              bar w=2u (0.20 %) was the largest term of the trimmed
*              offset's drift. Drawn as a cross-quad (RS3A RS4A over RS4B
*              RS3B) with a dummy row over and under.
* halves       w=24u ng=2 each (12u fingers as XMD1), drawn ABBA about the
*              axis outside the nbias loads
XM3B1  x1p  vcmfb s3   vss  sg13_hv_nmos w=24u l=2u  ng=2 ; CM load, x1p, half 1
XM3B2  x1p  vcmfb s3   vss  sg13_hv_nmos w=24u l=2u  ng=2 ; CM load, x1p, half 2
XM4B1  x1n  vcmfb s4   vss  sg13_hv_nmos w=24u l=2u  ng=2 ; CM load, x1n, half 1
XM4B2  x1n  vcmfb s4   vss  sg13_hv_nmos w=24u l=2u  ng=2 ; CM load, x1n, half 2
* dummies      one finger at each end of the load row, tied off to vss
XMLD1  vss  vss   vss  vss  sg13_hv_nmos w=12u l=2u ; dummy, left end
XMLD2  vss  vss   vss  vss  sg13_hv_nmos w=12u l=2u ; dummy, right end
XRS3A  s3   rs3   vss       rppd         w=4u  l=35u b=0  ; Rs 4.58 kOhm, x1p side, bar 1
XRS3B  rs3  vss   vss       rppd         w=4u  l=35u b=0  ; Rs, x1p side, bar 2
XRS4A  s4   rs4   vss       rppd         w=4u  l=35u b=0  ; Rs, x1n side, bar 1
XRS4B  rs4  vss   vss       rppd         w=4u  l=35u b=0  ; Rs, x1n side, bar 2
* dummies      a row of two bars over and under the cross-quad, ends on vss
XRSD1  vss  vss   vss       rppd         w=4u  l=35u b=0  ; dummy, upper row
XRSD2  vss  vss   vss       rppd         w=4u  l=35u b=0  ; dummy, upper row
XRSD3  vss  vss   vss       rppd         w=4u  l=35u b=0  ; dummy, lower row
XRSD4  vss  vss   vss       rppd         w=4u  l=35u b=0  ; dummy, lower row

* ---- output CM detector: Rcm (rhigh) || Ccm per side to vcms ---------------
* Rcm          unit rhigh w=1u l=200u (285 kOhm tt), two in series a side:
*              570 kOhm, which loads the differential output less than
*              ro6 || ro8 (~150 kOhm); cmfb's vref divider is two of the
*              same unit
* Ccm          0.5 pF (cmim, top plate at vcms): detector flat past the CM
*              UGF (vcms node 0.15 pF: -1 dB, -3 deg at 1 MHz); adds only
*              0.5 pF to the 5 pF load
XRCMP1 outp rcp   vss  rhigh    w=1u    l=200u  b=0 ; Rcm outp, unit 1
XRCMP2 rcp  vcms  vss  rhigh    w=1u    l=200u  b=0 ; Rcm outp, unit 2
XRCMN1 outn rcn   vss  rhigh    w=1u    l=200u  b=0 ; Rcm outn, unit 1
XRCMN2 rcn  vcms  vss  rhigh    w=1u    l=200u  b=0 ; Rcm outn, unit 2
XRCD1  vss  vss   vss  rhigh    w=1u    l=200u  b=0 ; dummy bar, array's left end
XRCD2  vss  vss   vss  rhigh    w=1u    l=200u  b=0 ; dummy bar, array's right end
XCCMP  vcms outp       cap_cmim w=18.3u l=18.3u     ; Ccm outp, 0.50 pF
XCCMN  vcms outn       cap_cmim w=18.3u l=18.3u     ; Ccm outn, 0.50 pF

.ends core
