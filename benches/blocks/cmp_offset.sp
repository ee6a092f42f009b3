cmp_offset: comparator input offset from a slow differential ramp across 1 MHz strobes
* ============================================================================
* cmp_offset.sp - input offset by ramp, pair-area estimate
* ============================================================================
.include cells/lshift.sp
.include cells/cmp.sp

* ---- supplies --------------------------------------------------------------
Vdd   vdd   0     {vdd}
Vdv   dvdd  0     {dvdd}

* ---- stand-in for cells/bias.sp: 10 uA into the pbias diode ----------------
Vddb  vddb  0     {vdd}
XBP   pbias pbias vddb vddb sg13_hv_pmos w=16u l=2u
Ipb   pbias 0     10u
Cpb   pbias vddb  5p
XBN   nbias nbias 0 0 sg13_hv_nmos w=8u l=2u
Inb   vddb  nbias 10u

* ---- strobe: 1 MHz clock at dvdd through an lshift -------------------------
Vck   cks   0     PULSE(0 {dvdd} 0.5u 5n 5n 495n 1u)
Rck   cks   ck    1k
Xls   vdd   0     dvdd ck strobe strobeb 0 0 lshift

* ---- inputs: ramp of 0.1 mV a strobe period, -6 mV at strobe 0 -------------
* strobe k (rising at k + 0.5 us) sees vid = -6 mV + k * 0.1 mV
Vid   vid   0     PWL(0 -6.05m 121u 6.05m)
Bsp   sp    0     V = {vdd/2} + v(vid)/2
Bsn   sn    0     V = {vdd/2} - v(vid)/2
Rsp   sp    outp  2k
Rsn   sn    outn  2k
Clp   outp  0     5p
Cln   outn  0     5p

* ---- comparator, logic load ------------------------------------------------
Xdut  vdd   0     dvdd outp outn strobe strobeb pbias nbias q cmp
Cq    q     0     10f
Bqr   qr    0     V = v(q)/{dvdd}


.options method=gear reltol=1e-4
.control
save v(qr)
tran 2n 121u 0 20n
meas tran tsw when v(qr)=0.5 rise=1 td=1u
* the strobe that switched q is the last rising edge before tsw
let k = floor((tsw - 0.5e-6)/1e-6)
let offset_mv = -6 + 0.1*k - 0.05
let offset_abs_mv = abs(offset_mv)
* pair-area estimate: two w=8u l=2u PMOS units a side, 4.5 mV*um per device
let sigma_pair_mv = 4.5*sqrt(2)/sqrt(32)
* q must stay high once it has switched: a low after it means hysteresis or
* a metastable read
let later = time gt (tsw + 0.6e-6)
let qmin = vecmin(v(qr) + (1 - later)*10)
let falls_back = qmin lt 0.5
echo "offset_mv = $&offset_mv"
echo "offset_abs_mv = $&offset_abs_mv"
echo "falls_back = $&falls_back"
echo "sigma_pair_mv = $&sigma_pair_mv"
.endc
.end
