* ============================================================================
* calsw.sp - input, input-short and reset switches of the self-trim mode
* ============================================================================
.subckt calsw vdd vss inp_pin inn_pin inp inn x1p x1n outp outn
+ in_on in_onb short_on short_onb x1_on x1_onb out_on out_onb

* ---- sw_in: series switch in each input ------------------------------------
* size         NMOS 30u/0.45u carries the on-state at vdd/2 (VGS 1.5 V at
*              ss_hot, body effect included): 201 Ohm at ss_hot with the
*              PMOS beside it; the PMOS adds little at vdd/2 but keeps the
*              resistance flat over the bridge's span
* fingers      ng=6 (5u fingers) each; the two sides drawn as one mirrored row
XNINP  inp_pin in_on  inp  vss sg13_hv_nmos w=30u l=0.45u ng=6 ; sw_in inp, NMOS
XPINP  inp_pin in_onb inp  vdd sg13_hv_pmos w=30u l=0.4u  ng=6 ; sw_in inp, PMOS
XNINN  inn_pin in_on  inn  vss sg13_hv_nmos w=30u l=0.45u ng=6 ; sw_in inn, NMOS
XPINN  inn_pin in_onb inn  vdd sg13_hv_pmos w=30u l=0.4u  ng=6 ; sw_in inn, PMOS

* ---- sw_short: each input to vref ------------------------------------------
* size         kOhm range is enough against the core's gates (5 kOhm and a
*              few pF: tens of ns); small junctions keep the off leakage on
*              inp/inn in the fA range
XNSHP  inp  short_on  vref vss sg13_hv_nmos w=1u l=0.45u ; sw_short inp, NMOS
XPSHP  inp  short_onb vref vdd sg13_hv_pmos w=1u l=0.4u  ; sw_short inp, PMOS
XNSHN  inn  short_on  vref vss sg13_hv_nmos w=1u l=0.45u ; sw_short inn, NMOS
XPSHN  inn  short_onb vref vdd sg13_hv_pmos w=1u l=0.4u  ; sw_short inn, PMOS

* ---- vref = vdd/2 ----------------------------------------------------------
* divider      two cmfb vref units (rhigh w=1u l=200u) a half: 5.1 uA at ff_hot
*              3.6 V, where one unit a half would draw 10 uA
* dummies      one bar outside each end of the row, tied off at vss
XRR1   vdd   rr1   vss rhigh w=1u l=200u b=0 ; upper half, unit 1
XRR2   rr1   vref  vss rhigh w=1u l=200u b=0 ; upper half, unit 2
XRR3   vref  rr3   vss rhigh w=1u l=200u b=0 ; lower half, unit 1
XRR4   rr3   vss   vss rhigh w=1u l=200u b=0 ; lower half, unit 2
XRRD1  vss   vss   vss rhigh w=1u l=200u b=0 ; dummy bar, upper end
XRRD2  vss   vss   vss rhigh w=1u l=200u b=0 ; dummy bar, lower end

* ---- sw_x1: x1p to x1n -----------------------------------------------------
* size         x1 sits at 0.8 to 1.0 V, where the NMOS has 2.1 V of drive
*              and the PMOS almost none: NMOS 1.5u for 2.5 kOhm at ss_hot;
*              a minimum PMOS, as x1 may rise during a reset
* symmetry     one device between the two nodes: each side sees one
*              junction of each device, so the added load is equal
XNX1   x1p  x1_on  x1n  vss sg13_hv_nmos w=1.5u l=0.45u ; sw_x1 NMOS
XPX1   x1p  x1_onb x1n  vdd sg13_hv_pmos w=0.3u l=0.4u  ; sw_x1 PMOS

* ---- sw_out: outp to outn --------------------------------------------------
* size         3u each: 2.1 kOhm at ss_hot at vdd/2, tau 11 ns on 5 pF
XNOUT  outp out_on  outn vss sg13_hv_nmos w=3u l=0.45u ; sw_out NMOS
XPOUT  outp out_onb outn vdd sg13_hv_pmos w=3u l=0.4u  ; sw_out PMOS

* ---- wire loads: estimates (block not drawn), 0.2 fF/um of Metal2 ----------
CWINP  inp_pin vss 20f ; estimate
CWINN  inn_pin vss 20f ; estimate
CWGP   inp     vss 20f ; estimate
CWGN   inn     vss 20f ; estimate
CWX1P  x1p     vss 10f ; estimate
CWX1N  x1n     vss 10f ; estimate
CWOP   outp    vss 10f ; estimate
CWON   outn    vss 10f ; estimate
CWREF  vref    vss 10f ; estimate

.ends calsw
