* Test logic through d_cosim: clk, rst_n, test_en, test_neg and bit in; count, done, pass and shaped out
* The library path replaces TESTCOUNT_LIBRARY and must be absolute (natdsm/cosim.py builds it)

* Bridges switch at half the supply with set delays, since both default to 1 ns
.model testcount_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model testcount_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
.model testcount_logic d_cosim simulation="TESTCOUNT_LIBRARY" delay=10p

* One input and one output vector, MSB first
Atestcount_in [clk rst_n test_en test_neg bit] [clk_d rst_n_d test_en_d test_neg_d bit_d] testcount_in
Atestcount [clk_d rst_n_d test_en_d test_neg_d bit_d]
+ [count8_d count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d done_d pass_d shaped_d]
+ testcount_logic
Atestcount_out [count8_d count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d done_d pass_d
+ shaped_d] [count8 count7 count6 count5 count4 count3 count2 count1 count0 done pass shaped] testcount_out

* count as a voltage, one volt a count, for reading only
Btestcount count 0 v = (v(count0) + 2*v(count1) + 4*v(count2) + 8*v(count3) + 16*v(count4)
+ + 32*v(count5) + 64*v(count6) + 128*v(count7) + 256*v(count8)) / {vdd}
