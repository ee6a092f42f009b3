lshift_hilo: level shifter, 1 MHz square input, dvdd 1.32 V against vdd 3.0 V
* ============================================================================
* lshift_hilo.sp - level shifter at dvdd 1.32 V, vdd 3.0 V
* ============================================================================
.param vhi = 3.0
.param vlo = 1.32
.include benches/lib/lshift_swing.sp
.end
