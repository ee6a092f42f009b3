* ============================================================================
* lshift_swing.sp - level shifter under a 1 MHz square input
* ============================================================================
* Shared by the lshift_tran decks; the deck sets vhi and vlo first.
.include cells/lshift.sp

* ---- supplies, ammeters ----------------------------------------------------
Vdd   vdd   0     {vdd}
Vhi   vhi   0     {vhi}
Vlo   vlo   0     {vlo}
Vihi  vhi   vddc  0
Vilo  vlo   dvddc 0

* ---- input: logic cell at vlo through 1 kOhm -------------------------------
Vin   ins   0     PULSE(0 {vlo} 0.5u 5n 5n 495n 1u)
Rin   ins   in    1k

* ---- cell, loads -----------------------------------------------------------
Xdut  vddc  0     dvddc in out outb 0 0 lshift
Cout  out   0     50f
Coutb outb  0     50f

* ---- levels relative to each side's supply ---------------------------------
Binr  inr   0     V = v(in)/{vlo}
Boutr outr  0     V = v(out)/{vhi}
Bobr  outbr 0     V = v(outb)/{vhi}

.options method=gear reltol=1e-4
.control
save v(vhi) v(vlo) v(in) v(out) v(outb) v(inr) v(outr) v(outbr) i(vihi) i(vilo)
tran 0.2n 2.6u
meas tran tdr trig v(inr) val=0.5 rise=2 targ v(outr) val=0.5 rise=2
meas tran tdf trig v(inr) val=0.5 fall=2 targ v(outr) val=0.5 fall=2
meas tran tdbr trig v(inr) val=0.5 rise=2 targ v(outbr) val=0.5 fall=2
meas tran tdbf trig v(inr) val=0.5 fall=2 targ v(outbr) val=0.5 rise=2
meas tran outhi min v(out) from=1.6u to=2.0u
meas tran outlo max v(out) from=2.1u to=2.5u
meas tran outbhi min v(outb) from=2.1u to=2.5u
meas tran outblo max v(outb) from=1.6u to=2.0u
meas tran ihh avg i(vihi) from=1.8u to=1.95u
meas tran ihl avg i(vihi) from=2.3u to=2.45u
meas tran ilh avg i(vilo) from=1.8u to=1.95u
meas tran ill avg i(vilo) from=2.3u to=2.45u
let delay_rise_ns = tdr*1e9
let delay_fall_ns = tdf*1e9
let delay_outb_fall_ns = tdbr*1e9
let delay_outb_rise_ns = tdbf*1e9
let out_high_v = outhi
let out_low_v = outlo
let outb_high_v = outbhi
let outb_low_v = outblo
let idd_static_high_na = abs(ihh)*1e9
let idd_static_low_na = abs(ihl)*1e9
let idvdd_static_high_na = abs(ilh)*1e9
let idvdd_static_low_na = abs(ill)*1e9
let vhi_v = v(vhi)[0]
let vlo_v = v(vlo)[0]
echo "vhi_v = $&vhi_v"
echo "vlo_v = $&vlo_v"
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "delay_outb_fall_ns = $&delay_outb_fall_ns"
echo "delay_outb_rise_ns = $&delay_outb_rise_ns"
echo "out_high_v = $&out_high_v"
echo "out_low_v = $&out_low_v"
echo "outb_high_v = $&outb_high_v"
echo "outb_low_v = $&outb_low_v"
echo "idd_static_high_na = $&idd_static_high_na"
echo "idd_static_low_na = $&idd_static_low_na"
echo "idvdd_static_high_na = $&idvdd_static_high_na"
echo "idvdd_static_low_na = $&idvdd_static_low_na"
.endc
