* ============================================================================
* vref_load.sp - the trim DAC's replica and tail, the reference's load
* ============================================================================
* The replica quad and its tail are copied from cells/trimdac.sp. Its drains
* are held at the NMOS mirror's 1.14 V, and pbias comes from a stand-in, an
* ideal 10 uA into one pbias unit, as in benches/trimdac.sp.
.subckt vref_load vdd vss na nb

* ---- replica of M1, cross-quad ---------------------------------------------
XRA1      da    na    rt    rt    sg13_hv_pmos  w=92u l=16u ng=4
XRB1      db    nb    rt    rt    sg13_hv_pmos  w=92u l=16u ng=4
XRB2      db    nb    rt    rt    sg13_hv_pmos  w=92u l=16u ng=4
XRA2      da    na    rt    rt    sg13_hv_pmos  w=92u l=16u ng=4

* ---- replica tail: 3 x 3 stack of the pbias unit, 10 uA --------------------
XRT11     tt1_1 pbias vdd   vdd   sg13_hv_pmos  w=16u l=2u
XRT12     tt1_2 pbias tt1_1 vdd   sg13_hv_pmos  w=16u l=2u
XRT13     rt    pbias tt1_2 vdd   sg13_hv_pmos  w=16u l=2u
XRT21     tt2_1 pbias vdd   vdd   sg13_hv_pmos  w=16u l=2u
XRT22     tt2_2 pbias tt2_1 vdd   sg13_hv_pmos  w=16u l=2u
XRT23     rt    pbias tt2_2 vdd   sg13_hv_pmos  w=16u l=2u
XRT31     tt3_1 pbias vdd   vdd   sg13_hv_pmos  w=16u l=2u
XRT32     tt3_2 pbias tt3_1 vdd   sg13_hv_pmos  w=16u l=2u
XRT33     rt    pbias tt3_2 vdd   sg13_hv_pmos  w=16u l=2u

* ---- drains at the NMOS mirror's level, pbias stand-in ---------------------
Vda       da    vss   1.14
Vdb       db    vss   1.14
XMPB      pbias pbias vdd   vdd   sg13_hv_pmos  w=16u l=2u
Ipb       pbias vss   10u

.ends vref_load
