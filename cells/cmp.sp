* ============================================================================
* cmp.sp - clocked comparator of the self-trim sign read
* ============================================================================
.subckt cmp vdd vss dvdd outp outn strobe strobeb pbias nbias q
* nbias stays unconnected, and strobe only names the edge: every gate here
* is on strobeb.

* ---- StrongARM latch, PMOS input -------------------------------------------
* tail         one pbias unit (w=16u l=2u): 10 uA, switched at the
*              drain, so nothing flows between strobes; a current tail
*              keeps the pair at a low overdrive (about 0.2 V), and its
*              gm/Id divides the latch pairs' offsets
* pair         two w=8u l=2u units a side, 32 um^2: sigma(dVT) =
*              4.5*sqrt(2)/sqrt(32) = 1.12 mV; a PMOS pair keeps the
*              input common mode (1.45-1.85 V) clear of the tail at 3.0 V
* units        drawn A B B A so the pair shares one centroid
XMTA   tc   pbias   vdd  vdd  sg13_hv_pmos w=16u l=2u   ; tail, 10 uA
XMT    t    strobeb tc   vdd  sg13_hv_pmos w=4u  l=0.4u ; tail switch, on while strobe is high
XM1A   xp   outp    t    t    sg13_hv_pmos w=8u l=2u    ; input unit A1 (col 1), outp side
XM2A   xn   outn    t    t    sg13_hv_pmos w=8u l=2u    ; input unit B1 (col 2), outn side
XM2B   xn   outn    t    t    sg13_hv_pmos w=8u l=2u    ; input unit B2 (col 3)
XM1B   xp   outp    t    t    sg13_hv_pmos w=8u l=2u    ; input unit A2 (col 4)

* ---- regenerative pairs ----------------------------------------------------
* outp above outn draws less through XM1: xn rises first, so dp wins
* PMOS pair    w=8u l=2u, 16 um^2: 1.1 mV for the pair, divided by the
*              first phase's gain gm1*|VTp|/Id1 (about 6)
* NMOS pair    w=4u l=2u, 8 um^2: 3.5 mV for the pair; it starts only
*              once dp, dn pass VTn, so the gain of both PMOS stages
*              divides it
XM3    dn   dp      xp   t    sg13_hv_pmos w=8u l=2u    ; PMOS latch, outp side
XM4    dp   dn      xn   t    sg13_hv_pmos w=8u l=2u    ; PMOS latch, outn side
XM5    dn   dp      vss  vss  sg13_hv_nmos w=4u l=2u    ; NMOS latch, outp side
XM6    dp   dn      vss  vss  sg13_hv_nmos w=4u l=2u    ; NMOS latch, outn side

* ---- reset to vss while strobe is low --------------------------------------
* all four nodes start at vss, so no history survives a strobe period
XMRXP  xp   strobeb vss  vss  sg13_hv_nmos w=1u l=0.45u ; reset of xp
XMRXN  xn   strobeb vss  vss  sg13_hv_nmos w=1u l=0.45u ; reset of xn
XMRDP  dp   strobeb vss  vss  sg13_hv_nmos w=1u l=0.45u ; reset of dp
XMRDN  dn   strobeb vss  vss  sg13_hv_nmos w=1u l=0.45u ; reset of dn

* ---- buffers: the same load on dp and dn whatever the last decision --------
* The latch gates must not see dp and dn directly: their drains sit at the
* last decision's levels, and the Miller charge favoured a repeat of it
* (-0.2 mV read as 1 after a 1 at ss_cold). Each node drives one inverter,
* and both inverters start from the same state at every strobe.
XMPBP  dpb  dp      vdd  vdd  sg13_hv_pmos w=1u   l=0.4u  ; buffer of dp, pull-up
XMNBP  dpb  dp      vss  vss  sg13_hv_nmos w=0.5u l=0.45u ; buffer of dp, pull-down
XMPBN  dnb  dn      vdd  vdd  sg13_hv_pmos w=1u   l=0.4u  ; buffer of dn, pull-up
XMNBN  dnb  dn      vss  vss  sg13_hv_nmos w=0.5u l=0.45u ; buffer of dn, pull-down

* ---- set-reset latch: two NAND gates at vdd --------------------------------
* dpb and dnb are both high in reset, so the latch holds the last decision
* rh = NAND(dpb, rl), rl = NAND(dnb, rh)
XMPH1  rh   dpb     vdd  vdd  sg13_hv_pmos w=1u   l=0.4u  ; rh pull-up by dpb
XMPH2  rh   rl      vdd  vdd  sg13_hv_pmos w=1u   l=0.4u  ; rh pull-up by rl
XMNH1  rh   dpb     rh1  vss  sg13_hv_nmos w=1u   l=0.45u ; rh pull-down, series top
XMNH2  rh1  rl      vss  vss  sg13_hv_nmos w=1u   l=0.45u ; rh pull-down, series bottom
XMPL1  rl   dnb     vdd  vdd  sg13_hv_pmos w=1u   l=0.4u  ; rl pull-up by dnb
XMPL2  rl   rh      vdd  vdd  sg13_hv_pmos w=1u   l=0.4u  ; rl pull-up by rh
XMNL1  rl   dnb     rl1  vss  sg13_hv_nmos w=1u   l=0.45u ; rl pull-down, series top
XMNL2  rl1  rh      vss  vss  sg13_hv_nmos w=1u   l=0.45u ; rl pull-down, series bottom

* ---- down-shift to dvdd ----------------------------------------------------
* rl at vdd level: high turns the NMOS on and holds the PMOS off
* (VGS > 0); low gives the PMOS |VGS| = dvdd, 6.7 uA/um at ss_cold
XMPQ   q    rl      dvdd dvdd sg13_hv_pmos w=2u   l=0.4u  ; q high, 13 uA at ss_cold
XMNQ   q    rl      vss  vss  sg13_hv_nmos w=0.5u l=0.45u ; q low, gate at vdd

* ---- wire loads: estimates (block not drawn), 0.2 fF/um of Metal2 ----------
CWXP   xp      vss 2f  ; estimate
CWXN   xn      vss 2f  ; estimate
CWDP   dp      vss 2f  ; estimate
CWDN   dn      vss 2f  ; estimate
CWQ    q       vss 10f ; estimate
CWT    t       vss 2f  ; estimate
CWTC   tc      vss 1f  ; estimate, two devices apart
CWDPB  dpb     vss 2f  ; estimate
CWDNB  dnb     vss 2f  ; estimate
CWRH   rh      vss 2f  ; estimate
CWRL   rl      vss 2f  ; estimate
CWRH1  rh1     vss 1f  ; estimate, two devices apart
CWRL1  rl1     vss 1f  ; estimate, two devices apart

.ends cmp
