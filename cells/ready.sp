* ============================================================================
* ready.sp - supply-good flag and dvdd-absent flag of the self-trim mode
* ============================================================================
.subckt ready vdd vss dvdd pbias nbias ready dvdd_low

* ---- vdd threshold: divider against a degenerated NMOS ---------------------
* divider      31 rhigh units (w=0.5u l=100u, 200 squares), tap at 10 of 31:
*              the comparator trips at vdd = 3.1 x (VGS + I*Rs) = 2.63 to
*              2.86 V over the corners; 0.36 uA at tt, 0.7 uA at ff_hot
* dummies      one bar outside each end of the row, tied off at vss
XRV1   vdd   rv1   vss rhigh w=0.5u l=100u b=0 ; divider unit 1 of 31 (top)
XRV2   rv1   rv2   vss rhigh w=0.5u l=100u b=0
XRV3   rv2   rv3   vss rhigh w=0.5u l=100u b=0
XRV4   rv3   rv4   vss rhigh w=0.5u l=100u b=0
XRV5   rv4   rv5   vss rhigh w=0.5u l=100u b=0
XRV6   rv5   rv6   vss rhigh w=0.5u l=100u b=0
XRV7   rv6   rv7   vss rhigh w=0.5u l=100u b=0
XRV8   rv7   rv8   vss rhigh w=0.5u l=100u b=0
XRV9   rv8   rv9   vss rhigh w=0.5u l=100u b=0
XRV10  rv9   rv10  vss rhigh w=0.5u l=100u b=0
XRV11  rv10  rv11  vss rhigh w=0.5u l=100u b=0
XRV12  rv11  rv12  vss rhigh w=0.5u l=100u b=0
XRV13  rv12  rv13  vss rhigh w=0.5u l=100u b=0
XRV14  rv13  rv14  vss rhigh w=0.5u l=100u b=0
XRV15  rv14  rv15  vss rhigh w=0.5u l=100u b=0
XRV16  rv15  rv16  vss rhigh w=0.5u l=100u b=0
XRV17  rv16  rv17  vss rhigh w=0.5u l=100u b=0
XRV18  rv17  rv18  vss rhigh w=0.5u l=100u b=0
XRV19  rv18  rv19  vss rhigh w=0.5u l=100u b=0
XRV20  rv19  rv20  vss rhigh w=0.5u l=100u b=0
XRV21  rv20  vtap  vss rhigh w=0.5u l=100u b=0 ; unit 21 of 31, tap below
XRV22  vtap  rv22  vss rhigh w=0.5u l=100u b=0
XRV23  rv22  rv23  vss rhigh w=0.5u l=100u b=0
XRV24  rv23  rv24  vss rhigh w=0.5u l=100u b=0
XRV25  rv24  rv25  vss rhigh w=0.5u l=100u b=0
XRV26  rv25  rv26  vss rhigh w=0.5u l=100u b=0
XRV27  rv26  rv27  vss rhigh w=0.5u l=100u b=0
XRV28  rv27  rv28  vss rhigh w=0.5u l=100u b=0
XRV29  rv28  rv29  vss rhigh w=0.5u l=100u b=0
XRV30  rv29  rv30  vss rhigh w=0.5u l=100u b=0
XRV31  rv30  vss   vss rhigh w=0.5u l=100u b=0 ; divider unit 31 of 31 (bottom)
XRVD1  vss   vss   vss rhigh w=0.5u l=100u b=0 ; dummy bar, top end
XRVD2  vss   vss   vss rhigh w=0.5u l=100u b=0 ; dummy bar, bottom end

* comparator   XMC at the bias unit's density (1.25 uA in 1u/2u) over Rs of
*              8 x the 10 uA unit's 5.2 kOhm: VGS + I*Rs spreads +-3.6 %
*              over the corners, against +-5.8 % for VGS alone, as the rppd
*              drop rises with T while VT falls
* load         pbias mirror of 1.25 uA; vlow is high below the threshold
*              and low above it (also low while the bias is dead: the bias
*              check covers that case)
XPC    vlow  pbias vdd   vdd sg13_hv_pmos w=2u   l=2u  ; 1.25 uA from pbias
XMC    vlow  vtap  sc    vss sg13_hv_nmos w=1u   l=2u  ; comparator, unit density
XRS    sc    vss   vss       rppd         w=0.5u l=80u b=0 ; Rs, 41.6 kOhm, 52 mV at 1.25 uA

* ---- bias check: mirrored current into rhigh against an NMOS VT ------------
* mirror       1 uA from pbias into five rhigh units (1.5 MOhm tt): vbs =
*              1.5 V running; XMB trips at vbs ~ 0.75 V, about half of the
*              bias current at every corner (rhigh falls as Iref rises)
* pull-up      the bias cell's start-up pull-up (0.3u/40u, gate at vss),
*              0.4 to 1.2 uA: bdead is high whenever the bias is dead
XPB    vbs   pbias vdd   vdd sg13_hv_pmos w=1.6u l=2u  ; 1 uA from pbias
XRB1   vbs   rb1   vss rhigh w=1u l=200u b=0 ; sense resistor unit 1 of 5
XRB2   rb1   rb2   vss rhigh w=1u l=200u b=0
XRB3   rb2   rb3   vss rhigh w=1u l=200u b=0
XRB4   rb3   rb4   vss rhigh w=1u l=200u b=0
XRB5   rb4   vss   vss rhigh w=1u l=200u b=0 ; sense resistor unit 5 of 5
XMB    bdead vbs   vss   vss sg13_hv_nmos w=1u   l=2u  ; VT trip of the sense node
XPBU   bdead vss   vdd   vdd sg13_hv_pmos w=0.3u l=40u ; weak pull-up

* ---- reset logic -----------------------------------------------------------
XPI1   vok   vlow  vdd   vdd sg13_hv_pmos w=0.6u l=0.4u  ; vlow inverter
XNI1   vok   vlow  vss   vss sg13_hv_nmos w=0.3u l=0.45u
XPI2   bok   bdead vdd   vdd sg13_hv_pmos w=0.6u l=0.4u  ; bdead inverter
XNI2   bok   bdead vss   vss sg13_hv_nmos w=0.3u l=0.45u
* rst          NAND of vok and bok: high unless both hold
XPN1   rst   vok   vdd   vdd sg13_hv_pmos w=0.6u l=0.4u
XPN2   rst   bok   vdd   vdd sg13_hv_pmos w=0.6u l=0.4u
XNN1   rst   vok   nn    vss sg13_hv_nmos w=0.6u l=0.45u
XNN2   nn    bok   vss   vss sg13_hv_nmos w=0.6u l=0.45u

* ---- settling delay: pbias current into a cmim -----------------------------
* timer        1/200 of pbias (0.3u/8u), about 50 nA, into 1.84 pF: the trip
*              of XPI3/XNI3 near vdd/2 is reached 27 to 46 us after release
*              over the corners (Iref 8 to 15 uA, the trip following vdd)
* reset        XMR discharges the capacitor in well under 1 us and holds it
* latch        XPF pulls the node to vdd once nrdy falls, so the trip is
*              clean on a 25 mV/us ramp; XMR overrides it
XPT    vt    pbias vdd   vdd sg13_hv_pmos w=0.3u l=8u    ; timer current, ~50 nA
XCT    vt    vss         cap_cmim w=35u l=35u            ; timer capacitor, 1.84 pF
XMR    vt    rst   vss   vss sg13_hv_nmos w=1u   l=0.45u ; reset
XPF    vt    nrdy  vdd   vdd sg13_hv_pmos w=0.3u l=2u    ; regenerative pull-up
XPI3   nrdy  vt    vdd   vdd sg13_hv_pmos w=0.3u l=2u    ; trip inverter, long L for its slow input
XNI3   nrdy  vt    vss   vss sg13_hv_nmos w=0.3u l=2u
XPI4   rdyh  nrdy  vdd   vdd sg13_hv_pmos w=0.6u l=0.4u  ; vdd-domain flag
XNI4   rdyh  nrdy  vss   vss sg13_hv_nmos w=0.3u l=0.45u

* ---- ready output: two hv inverters at dvdd --------------------------------
* rdyh low or vdd absent gives ready = 0; widths for 1.08 V of gate drive
* at ss_cold
XPO1   rdyb  rdyh  dvdd  dvdd sg13_hv_pmos w=1u  l=0.4u
XNO1   rdyb  rdyh  vss   vss  sg13_hv_nmos w=0.5u l=0.45u
XPO2   ready rdyb  dvdd  dvdd sg13_hv_pmos w=2u  l=0.4u
XNO2   ready rdyb  vss   vss  sg13_hv_nmos w=1u  l=0.45u

* ---- dvdd_low: an NMOS at dvdd against a weak pull-up ----------------------
* trip         XMD (1u/4u) sinks 0.29 uA at most at dvdd = 0.6 V (ff_hot) and
*              1.3 uA at least at 1.0 V (ss_cold); the pull-up gives 0.4 to
*              1.2 uA, so dlo trips at 0.73 to 0.92 V of dvdd; no bias
*              needed, and only gate leakage from dvdd
XMD    dlo   dvdd  vss   vss sg13_hv_nmos w=1u   l=4u
XPDU   dlo   vss   vdd   vdd sg13_hv_pmos w=0.3u l=40u ; weak pull-up
XPI7   dlob  dlo   vdd   vdd sg13_hv_pmos w=0.3u l=2u  ; slow input, long L
XNI7   dlob  dlo   vss   vss sg13_hv_nmos w=0.3u l=2u
XPI8   dvdd_low dlob vdd vdd sg13_hv_pmos w=1u   l=0.4u
XNI8   dvdd_low dlob vss vss sg13_hv_nmos w=0.5u l=0.45u

* ---- wire loads: estimates (block not drawn), 0.2 fF/um of Metal2 ----------
CWVT   vt      vss 2f  ; estimate
CWRDY  ready   vss 10f ; estimate
CWDLO  dvdd_low vss 40f ; estimate, twelve shifters' clr and set

.ends ready
