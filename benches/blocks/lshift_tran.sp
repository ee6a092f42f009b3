lshift_tran: level shifter, 1 MHz square input, the corner's own supplies
* ============================================================================
* lshift_tran.sp - level shifter at the corner's vdd and dvdd
* ============================================================================
.param vhi = {vdd}
.param vlo = {dvdd}
.include benches/lib/lshift_swing.sp
.end
