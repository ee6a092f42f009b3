* ============================================================================
* trimamp.sp - the whole macro: vdd domain and trim-search engine
* ============================================================================
* Decks include cells/trimamp_analog.sp and cells/selftrim.sp beside it.
.subckt trimamp vdd vss dvdd inp inn outp outn t0 t1 t2 t3 t4 t5 t6
+ clk rst_n mode cal done ready
+ code_out0 code_out1 code_out2 code_out3 code_out4 code_out5 code_out6
xana  vdd vss dvdd inp inn outp outn code0 code1 code2 code3 code4 code5 code6
+     sw_in sw_short sw_x1 sw_out strobe cmp_q ready trimamp_analog
xeng  dvdd vss clk rst_n mode cal t0 t1 t2 t3 t4 t5 t6 ready cmp_q
+     strobe code0 code1 code2 code3 code4 code5 code6
+     sw_in sw_short sw_x1 sw_out done
+     code_out0 code_out1 code_out2 code_out3 code_out4 code_out5 code_out6 selftrim
.ends trimamp
