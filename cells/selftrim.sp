* ============================================================================
* selftrim.sp - the trim-search engine in ngspice, through d_cosim
* ============================================================================
* The engine is rtl/selftrim.sv, compiled by `make rtl` into
* build/rtl/selftrim_cosim (Icarus, run by d_cosim). Its outputs swing to
* the dvdd node through 1 kOhm with 5 ns edges, as a standard cell's output
* stage does, so they follow dvdd while it ramps or is absent.
.subckt selftrim dvdd vss clk rst_n mode cal t0 t1 t2 t3 t4 t5 t6 ready cmp_q
+ strobe code0 code1 code2 code3 code4 code5 code6
+ sw_in sw_short sw_x1 sw_out done
+ code_out0 code_out1 code_out2 code_out3 code_out4 code_out5 code_out6

* ---- inputs: dvdd levels to logic ------------------------------------------
* Node lists run from the vector's most significant bit down.
ain   [cmp_q ready t6 t5 t4 t3 t2 t1 t0 cal mode rst_n clk]
+     [dcmp dready dt6 dt5 dt4 dt3 dt2 dt1 dt0 dcal dmode drst dclk] selftrim_in
.model selftrim_in adc_bridge in_low=0.4 in_high=0.6

* ---- engine ----------------------------------------------------------------
aeng  [dcmp dready dt6 dt5 dt4 dt3 dt2 dt1 dt0 dcal dmode drst dclk]
+     [dco6 dco5 dco4 dco3 dco2 dco1 dco0 ddone dout dx1 dshort din
+      dc6 dc5 dc4 dc3 dc2 dc1 dc0 dstb] selftrim_vvp
.model selftrim_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/selftrim_cosim"]

* ---- outputs: logic to 0..1, then to the dvdd rail -------------------------
aout  [dco6 dco5 dco4 dco3 dco2 dco1 dco0 ddone dout dx1 dshort din
+      dc6 dc5 dc4 dc3 dc2 dc1 dc0 dstb]
+     [nco6 nco5 nco4 nco3 nco2 nco1 nco0 ndone nout nx1 nshort nin
+      nc6 nc5 nc4 nc3 nc2 nc1 nc0 nstb] selftrim_out
.model selftrim_out dac_bridge out_low=0 out_high=1 t_rise=5n t_fall=5n

bstb  sstb  vss v = v(dvdd,vss)*v(nstb)
bc0   sc0   vss v = v(dvdd,vss)*v(nc0)
bc1   sc1   vss v = v(dvdd,vss)*v(nc1)
bc2   sc2   vss v = v(dvdd,vss)*v(nc2)
bc3   sc3   vss v = v(dvdd,vss)*v(nc3)
bc4   sc4   vss v = v(dvdd,vss)*v(nc4)
bc5   sc5   vss v = v(dvdd,vss)*v(nc5)
bc6   sc6   vss v = v(dvdd,vss)*v(nc6)
bin   sin   vss v = v(dvdd,vss)*v(nin)
bsh   sshort vss v = v(dvdd,vss)*v(nshort)
bx1   sx1   vss v = v(dvdd,vss)*v(nx1)
bout  sout  vss v = v(dvdd,vss)*v(nout)
bdone sdone vss v = v(dvdd,vss)*v(ndone)
bco0  sco0  vss v = v(dvdd,vss)*v(nco0)
bco1  sco1  vss v = v(dvdd,vss)*v(nco1)
bco2  sco2  vss v = v(dvdd,vss)*v(nco2)
bco3  sco3  vss v = v(dvdd,vss)*v(nco3)
bco4  sco4  vss v = v(dvdd,vss)*v(nco4)
bco5  sco5  vss v = v(dvdd,vss)*v(nco5)
bco6  sco6  vss v = v(dvdd,vss)*v(nco6)

rstb  sstb   strobe    1k
rc0   sc0    code0     1k
rc1   sc1    code1     1k
rc2   sc2    code2     1k
rc3   sc3    code3     1k
rc4   sc4    code4     1k
rc5   sc5    code5     1k
rc6   sc6    code6     1k
rin   sin    sw_in     1k
rsh   sshort sw_short  1k
rx1   sx1    sw_x1     1k
rout  sout   sw_out    1k
rdone sdone  done      1k
rco0  sco0   code_out0 1k
rco1  sco1   code_out1 1k
rco2  sco2   code_out2 1k
rco3  sco3   code_out3 1k
rco4  sco4   code_out4 1k
rco5  sco5   code_out5 1k
rco6  sco6   code_out6 1k

.ends selftrim
