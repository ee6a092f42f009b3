lshift_default: level shifter defaults over supply ramps, clr and set copies
* ============================================================================
* lshift_default.sp - defaults with dvdd absent, following, dvdd removal
* ============================================================================
.include cells/lshift.sp

* ---- supplies --------------------------------------------------------------
* vdd ramps over 10 us with dvdd absent; dvdd comes at 15 us, leaves at 28 us
Vdd   vdd   0     PWL(0 0 1u 0 11u {vdd})
Vdv   dvdd  0     PWL(0 0 15u 0 16u {dvdd} 28u {dvdd} 29u 0)
Vi1   vdd   vdd1  0
Vi2   vdd   vdd2  0
Vj1   dvdd  dvdd1 0
Vj2   dvdd  dvdd2 0

* ---- dvdd_low: vdd-level flag, high while dvdd is absent -------------------
Vdl   dl    0     PWL(0 1 17u 1 17.01u 0 29.5u 0 29.51u 1)
Bdlow dlow  0     V = v(vdd)*v(dl)

* ---- inputs: logic at dvdd through 1 kOhm ----------------------------------
* copy 1 is left high and copy 2 low when dvdd goes, so that each default is a
* change of state
Vc1   c1    0     PWL(0 0 19.5u 0 19.505u 1 20u 1 20.005u 0 20.5u 0 20.505u 1 21u 1 21.005u 0 21.5u 0 21.505u 1)
Vc2   c2    0     PWL(0 0 19.5u 0 19.505u 1 20u 1 20.005u 0 20.5u 0 20.505u 1 21u 1 21.005u 0)
Bin1  ins1  0     V = v(dvdd)*v(c1)
Bin2  ins2  0     V = v(dvdd)*v(c2)
Rin1  ins1  in1   1k
Rin2  ins2  in2   1k

* ---- copy 1: clr on dvdd_low; copy 2: set on dvdd_low ----------------------
X1    vdd1  0     dvdd1 in1 out1 outb1 dlow 0    lshift
X2    vdd2  0     dvdd2 in2 out2 outb2 0    dlow lshift
Co1   out1  0     50f
Cob1  outb1 0     50f
Co2   out2  0     50f
Cob2  outb2 0     50f

.options method=gear reltol=1e-4
.control
save v(vdd) v(dvdd) v(out1) v(outb1) v(out2) v(outb2) i(vi1) i(vi2) i(vj1) i(vj2)
tran 2n 32u 0 10n
meas tran ramp_clr_out_max_v max v(out1) from=0 to=17u
meas tran ramp_set_out_min_v min v(out2) from=11u to=17u
meas tran ramp_set_outb_max_v max v(outb2) from=11u to=17u
meas tran follow_clr_high_v find v(out1) at=19.9u
meas tran follow_clr_low_v find v(out1) at=20.4u
meas tran follow_set_high_v find v(out2) at=19.9u
meas tran follow_set_low_v find v(out2) at=20.4u
meas tran before_clr_out_v find v(out1) at=27.9u
meas tran before_set_out_v find v(out2) at=27.9u
meas tran default_clr_out_v find v(out1) at=31.9u
meas tran default_clr_outb_v find v(outb1) at=31.9u
meas tran default_set_out_v find v(out2) at=31.9u
meas tran default_set_outb_v find v(outb2) at=31.9u
meas tran iclr_ramp avg i(vi1) from=12u to=14u
meas tran iset_ramp avg i(vi2) from=12u to=14u
meas tran iclr_end avg i(vi1) from=31u to=32u
meas tran iset_end avg i(vi2) from=31u to=32u
let idd_hold_clr_na = abs(iclr_ramp)*1e9
let idd_hold_set_na = abs(iset_ramp)*1e9
let idd_default_clr_na = abs(iclr_end)*1e9
let idd_default_set_na = abs(iset_end)*1e9
let vdd_v = v(vdd)[length(v(vdd))-1]
echo "vdd_v = $&vdd_v"
echo "ramp_clr_out_max_v = $&ramp_clr_out_max_v"
echo "ramp_set_out_min_v = $&ramp_set_out_min_v"
echo "ramp_set_outb_max_v = $&ramp_set_outb_max_v"
echo "follow_clr_high_v = $&follow_clr_high_v"
echo "follow_clr_low_v = $&follow_clr_low_v"
echo "follow_set_high_v = $&follow_set_high_v"
echo "follow_set_low_v = $&follow_set_low_v"
echo "before_clr_out_v = $&before_clr_out_v"
echo "before_set_out_v = $&before_set_out_v"
echo "default_clr_out_v = $&default_clr_out_v"
echo "default_clr_outb_v = $&default_clr_outb_v"
echo "default_set_out_v = $&default_set_out_v"
echo "default_set_outb_v = $&default_set_outb_v"
echo "idd_hold_clr_na = $&idd_hold_clr_na"
echo "idd_hold_set_na = $&idd_hold_set_na"
echo "idd_default_clr_na = $&idd_default_clr_na"
echo "idd_default_set_na = $&idd_default_set_na"
.endc
.end
