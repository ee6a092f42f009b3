cmp_idd: comparator supply currents between strobes and after a decision
* ============================================================================
* cmp_idd.sp - static and average supply current of the comparator
* ============================================================================
.include cells/lshift.sp
.include cells/cmp.sp

* ---- supplies, ammeters ----------------------------------------------------
Vdd   vdd   0     {vdd}
Vdv   dvdd  0     {dvdd}
Vic   vdd   vddc  0
Vjc   dvdd  dvddc 0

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

* ---- inputs: +1 mV, then -1 mV from 2.1 us ---------------------------------
Vid   vid   0     PWL(0 1m 2.1u 1m 2.11u -1m)
Bsp   sp    0     V = {vdd/2} + v(vid)/2
Bsn   sn    0     V = {vdd/2} - v(vid)/2
Rsp   sp    outp  2k
Rsn   sn    outn  2k
Clp   outp  0     5p
Cln   outn  0     5p
Xdut  vddc  0     dvddc outp outn strobe strobeb pbias nbias q cmp
Cq    q     0     10f

.options method=gear reltol=1e-4
.control
save i(vic) i(vjc) v(q)
tran 0.2n 3.6u 0 2n
meas tran ireset avg i(vic) from=1.2u to=1.45u
meas tran ieval  avg i(vic) from=1.7u to=1.95u
meas tran ieval2 avg i(vic) from=2.7u to=2.95u
meas tran iavg   avg i(vic) from=1.5u to=3.5u
meas tran jhigh  avg i(vjc) from=1.7u to=1.95u
meas tran jlow   avg i(vjc) from=2.7u to=2.95u
let idd_reset_na = abs(ireset)*1e9
let idd_decided_high_na = abs(ieval)*1e9
let idd_decided_low_na = abs(ieval2)*1e9
let idd_avg_ua = abs(iavg)*1e6
let idvdd_q_high_na = abs(jhigh)*1e9
let idvdd_q_low_na = abs(jlow)*1e9
let idd_static_ua = idd_reset_na*1e-3
if idd_decided_high_na gt idd_reset_na
  let idd_static_ua = idd_decided_high_na*1e-3
end
if idd_decided_low_na*1e-3 gt idd_static_ua
  let idd_static_ua = idd_decided_low_na*1e-3
end
echo "idd_reset_na = $&idd_reset_na"
echo "idd_decided_high_na = $&idd_decided_high_na"
echo "idd_decided_low_na = $&idd_decided_low_na"
echo "idd_static_ua = $&idd_static_ua"
echo "idd_avg_ua = $&idd_avg_ua"
echo "idvdd_q_high_na = $&idvdd_q_high_na"
echo "idvdd_q_low_na = $&idvdd_q_low_na"
.endc
.end
