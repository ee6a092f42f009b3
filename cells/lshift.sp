* ============================================================================
* lshift.sp - dvdd to vdd level shifter with clear and set
* ============================================================================
.subckt lshift vdd vss dvdd in out outb clr set

* ---- input complement at dvdd ----------------------------------------------
* hv PMOS at |VGS| = 1.08 V gives 6.7 uA/um at ss_cold (|VT| 0.71 V), so a
* plain inverter at dvdd is enough for the latch's second input
XMPI  inb  in   dvdd dvdd sg13_hv_pmos w=1u   l=0.4u  ; 6.7 uA at ss_cold, only gate loads
XMNI  inb  in   vss  vss  sg13_hv_nmos w=0.5u l=0.45u ; half the PMOS: 16 uA at ss_cold

* ---- pull-downs: in side and inb side --------------------------------------
* pull-down    w=2u at VGS 1.08 V: 63 uA at ss_cold against about 12 uA
*              from a fully-on cross-coupled PMOS at 3.6 V, five to one
* series       gate at vdd (>= 3 V): a few hundred ohms, blocks the
*              input path while clr or set holds the latch
XMS1  x    clrb n1   vss  sg13_hv_nmos w=2u   l=0.45u ; series switch, open while clr is high
XMN1  n1   in   vss  vss  sg13_hv_nmos w=2u   l=0.45u ; pulls x down when in = dvdd
XMS2  y    setb n2   vss  sg13_hv_nmos w=2u   l=0.45u ; series switch, open while set is high
XMN2  n2   inb  vss  vss  sg13_hv_nmos w=2u   l=0.45u ; pulls y down when in = 0

* ---- cross-coupled loads ---------------------------------------------------
* long and narrow on purpose: the weak pull-down at dvdd 1.08 V must win
* against them at ss_cold with vdd at 3.6 V
XMP1  x    y    vdd  vdd  sg13_hv_pmos w=0.3u l=2u    ; weak pull-up of x, 0.15 square
XMP2  y    x    vdd  vdd  sg13_hv_pmos w=0.3u l=2u    ; weak pull-up of y, matches XMP1

* ---- clear and set ---------------------------------------------------------
XMCLR y    clr  vss  vss  sg13_hv_nmos w=1u   l=0.45u ; gate at vdd: wins against XMP2 from vdd = 0.6 V up
XMSET x    set  vss  vss  sg13_hv_nmos w=1u   l=0.45u ; gate at vdd: wins against XMP1 likewise
XMPC  clrb clr  vdd  vdd  sg13_hv_pmos w=0.5u l=0.4u  ; clrb drives one gate only
XMNC  clrb clr  vss  vss  sg13_hv_nmos w=0.3u l=0.45u ; minimum device
XMPS  setb set  vdd  vdd  sg13_hv_pmos w=0.5u l=0.4u  ; setb drives one gate only
XMNS  setb set  vss  vss  sg13_hv_nmos w=0.3u l=0.45u ; minimum device

* ---- outputs ---------------------------------------------------------------
* out = not x, outb = not y: each latch node sees one inverter's gate
XMPO  out  x    vdd  vdd  sg13_hv_pmos w=2u   l=0.4u  ; about 0.5 mA at 3 V: 100 fF switch gates in ns
XMNO  out  x    vss  vss  sg13_hv_nmos w=1u   l=0.45u ; half the PMOS for a mid-rail trip point
XMPOB outb y    vdd  vdd  sg13_hv_pmos w=2u   l=0.4u  ; as XMPO
XMNOB outb y    vss  vss  sg13_hv_nmos w=1u   l=0.45u ; as XMNO

* ---- wire loads: estimates (block not drawn), 0.2 fF/um of Metal2 ----------
* The inner nodes carry their few um of wire too: unloaded, the setb and
* clrb nodes of all twelve shifters took the largest Newton steps just
* before the macro's transients stopped on a too-small time step.
CWIN   in      vss 5f  ; estimate
CWO    out     vss 10f ; estimate
CWOB   outb    vss 10f ; estimate
CWX    x       vss 3f  ; latch node: two gates, three drains
CWY    y       vss 3f  ; latch node, as x
CWINB  inb     vss 2f  ; estimate
CWN1   n1      vss 1f  ; series node
CWN2   n2      vss 1f  ; series node
CWSB   setb    vss 2f  ; one gate
CWCB   clrb    vss 2f  ; one gate

.ends lshift
