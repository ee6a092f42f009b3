lshift_lohi: level shifter, 1 MHz square input, dvdd 1.08 V against vdd 3.6 V
* ============================================================================
* lshift_lohi.sp - level shifter at dvdd 1.08 V, vdd 3.6 V
* ============================================================================
.param vhi = 3.6
.param vlo = 1.08
.include benches/lib/lshift_swing.sp
.end
